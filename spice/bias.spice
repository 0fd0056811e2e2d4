* MAYRO bias generator

.subckt bias ibias_dco ibias_tdc vdd vss
Xcore vn vdd vss bias_core
Xdco ibias_dco vn vss bias_sink
Xtdc ibias_tdc vn vss bias_sink
.ends bias
