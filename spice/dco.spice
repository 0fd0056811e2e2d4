* MAYRO digitally controlled oscillator

.subckt dco band4 band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 filt_fast ibias dco_out vdd vss

* bias and gate filter
xbias ibias filt_fast pbias pgate vdd vss dco_bias

* ring current and fine DAC
xsource pgate fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vring vdd vss dco_source

* three-stage current-fed ring
xstage1 ring3 ring1 tap1 vring vdd vss dco_stage
xstage2 ring1 ring2 tap2 vring vdd vss dco_stage
xstage3 ring2 ring3 tap3 vring vdd vss dco_stage

* band capacitors
* A set band bit opens its switches, so the frequency rises with the band code.
xdecode band4 band3 band2 band1 band0 sel4 sel3 sel2 sel1 sel0 vdd vss dco_decode
xbank1 ring1 sel4 sel3 sel2 sel1 sel0 vdd vss dco_bank
xbank2 ring2 sel4 sel3 sel2 sel1 sel0 vdd vss dco_bank
xbank3 ring3 sel4 sel3 sel2 sel1 sel0 vdd vss dco_bank

* output
* Only tap3 is buffered. The other taps keep the three ring nodes equally loaded.
xbuf tap3 dco_out vdd vss dco_buf

* estimated wire loads, about 0.1 fF a micrometre
Cpbias pbias vss 6f
Cpgate pgate vss 20f
Cvring vring vss 20f
Cring1 ring1 vss 4f
Cring2 ring2 vss 4f
Cring3 ring3 vss 4f
Ctap1 tap1 vss 1f
Ctap2 tap2 vss 1f
Ctap3 tap3 vss 1f
Csel4 sel4 vss 8f
Csel3 sel3 vss 8f
Csel2 sel2 vss 8f
Csel1 sel1 vss 8f
Csel0 sel0 vss 8f
Cdco_out dco_out vss 5f

.ends
