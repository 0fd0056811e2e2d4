* MAYRO digitally controlled oscillator

.subckt dco band4 band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 ibias dco_out vdd vss

* bias and fine DAC
xbias ibias fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 pbias nbias vdd vss dco_bias

* three-stage ring
xstage1 ring3 ring1 tap1 pbias nbias vdd vss dco_stage
xstage2 ring1 ring2 tap2 pbias nbias vdd vss dco_stage
xstage3 ring2 ring3 tap3 pbias nbias vdd vss dco_stage

* band capacitors
* A set band bit opens its switches, so the frequency rises with the band code.
xdecode band4 band3 band2 band1 band0 sel4 sel3 sel2 sel1 sel0 vdd vss dco_decode
xbank1 ring1 sel4 sel3 sel2 sel1 sel0 vss dco_bank
xbank2 ring2 sel4 sel3 sel2 sel1 sel0 vss dco_bank
xbank3 ring3 sel4 sel3 sel2 sel1 sel0 vss dco_bank

* output
* Only tap3 is buffered. The other taps keep the three ring nodes equally loaded.
xbuf tap3 dco_out vdd vss dco_buf

.ends
