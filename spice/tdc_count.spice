* tdc_count: counter bits 1 to 6 of both banks, their sample flops and the sign flop

.subckt tdc_count qa0 qb0 sample sgn_raw cnta6 cnta5 cnta4 cnta3 cnta2 cnta1 cnta0
+ cntb6 cntb5 cntb4 cntb3 cntb2 cntb1 cntb0 sgn vdd vss

* ripple counters; each stage holds the complement of its count bit, so it clocks the next as the bit falls
Xa1 qa0 qa1 vdd vss tdc_tff
Xa2 qa1 qa2 vdd vss tdc_tff
Xa3 qa2 qa3 vdd vss tdc_tff
Xa4 qa3 qa4 vdd vss tdc_tff
Xa5 qa4 qa5 vdd vss tdc_tff
Xa6 qa5 qa6 vdd vss tdc_tff
Xb1 qb0 qb1 vdd vss tdc_tff
Xb2 qb1 qb2 vdd vss tdc_tff
Xb3 qb2 qb3 vdd vss tdc_tff
Xb4 qb3 qb4 vdd vss tdc_tff
Xb5 qb4 qb5 vdd vss tdc_tff
Xb6 qb5 qb6 vdd vss tdc_tff

* Bit i is sampled later by the ripple delay of bits 0 to i, so a carry still rippling
* at the sample instant is read after it has settled.
Xd0 sample tap0 vdd vss tdc_dly
Xd1 tap0 tap1 vdd vss tdc_dly
Xd2 tap1 tap2 vdd vss tdc_dly
Xd3 tap2 tap3 vdd vss tdc_dly
Xd4 tap3 tap4 vdd vss tdc_dly
Xd5 tap4 tap5 vdd vss tdc_dly
Xd6 tap5 tap6 vdd vss tdc_dly

* count sample flops, which invert back to the count
Xsa0 qa0 tap0 cnta0 vdd vss tdc_dff
Xsa1 qa1 tap1 cnta1 vdd vss tdc_dff
Xsa2 qa2 tap2 cnta2 vdd vss tdc_dff
Xsa3 qa3 tap3 cnta3 vdd vss tdc_dff
Xsa4 qa4 tap4 cnta4 vdd vss tdc_dff
Xsa5 qa5 tap5 cnta5 vdd vss tdc_dff
Xsa6 qa6 tap6 cnta6 vdd vss tdc_dff
Xsb0 qb0 tap0 cntb0 vdd vss tdc_dff
Xsb1 qb1 tap1 cntb1 vdd vss tdc_dff
Xsb2 qb2 tap2 cntb2 vdd vss tdc_dff
Xsb3 qb3 tap3 cntb3 vdd vss tdc_dff
Xsb4 qb4 tap4 cntb4 vdd vss tdc_dff
Xsb5 qb5 tap5 cntb5 vdd vss tdc_dff
Xsb6 qb6 tap6 cntb6 vdd vss tdc_dff

* sign
Xsi sgn_raw sgn_b vdd vss tdc_inv
Xsg sgn_b sample sgn vdd vss tdc_dff

.ends tdc_count
