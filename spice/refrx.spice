* MAYRO reference receiver

.subckt refrx ref_in ref vdd vss
Xschmitt ref_in ref_b vdd vss refrx_schmitt
Xdriver ref_b ref vdd vss refrx_driver
.ends refrx
