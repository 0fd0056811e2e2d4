* Behavioural stand-ins for the DCO benches: bias block, TDC bias leaf, load inverter and a DCO
* whose frequency and DAC current follow the codes, with a filtered gate of known kicks

.param f_base=500e6 f_band=12e6 f_code=140e3 gate_gain=100e6 swing=1
.param c_filter=35p c_code_kick=1e-18 c_switch_kick=1e-18 replica_offset=0 r_fast=1k
.param dac_lsb=250n dac_carry=0

.subckt bias ibias_dco ibias_tdc vdd vss
r1 ibias_dco vss 10k
r2 ibias_tdc vss 10k
.ends

.subckt tdc_bias ibias vbn vdd vss
r1 vbn vss 10k
.ends

.subckt sky130_fd_sc_hd__inv_2 a vgnd vnb vpb vpwr y
c1 a vgnd 4f
r1 y vgnd 1meg
.ends

.subckt dco band4 band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ filt_fast ibias dco_out vdd vss

* codes
bband band vss v = 16*u(v(band4)-0.5*v(vdd)) + 8*u(v(band3)-0.5*v(vdd)) + 4*u(v(band2)-0.5*v(vdd))
+ + 2*u(v(band1)-0.5*v(vdd)) + u(v(band0)-0.5*v(vdd))
bcode code vss v = 512*u(v(fine9)-0.5*v(vdd)) + 256*u(v(fine8)-0.5*v(vdd)) + 128*u(v(fine7)-0.5*v(vdd))
+ + 64*u(v(fine6)-0.5*v(vdd)) + 32*u(v(fine5)-0.5*v(vdd)) + 16*u(v(fine4)-0.5*v(vdd))
+ + 8*u(v(fine3)-0.5*v(vdd)) + 4*u(v(fine2)-0.5*v(vdd)) + 2*u(v(fine1)-0.5*v(vdd)) + u(v(fine0)-0.5*v(vdd))

* filtered gate: 1 Mohm from the diode, shorted to an offset replica while filt_fast is high
bdiode diode vss v = 0.5*v(vdd)
breplica replica vss v = 0.5*v(vdd) + replica_offset
rfilter diode pgate 1meg
cfilter pgate vss {c_filter}
sfast replica pgate filt_fast vss fastswitch
.model fastswitch sw vt=0.9 vh=0.1 ron={r_fast} roff=1e15
ckick fine4 pgate {c_code_kick}
cinject filt_fast pgate {c_switch_kick}

* oscillator: phase in cycles on a 1 F integrator, which starts at 0 at the operating point
bfrequency frequency vss v = f_base + f_band*v(band) + f_code*v(code) + gate_gain*(v(pgate) - v(diode))
bphase vss phase i = time > 0 ? v(frequency) : 0
cphase phase vss 1
rphase phase vss 1e9
bout dco_out vss v = 0.5*v(vdd)*(1 + swing*tanh(5*sin(2*pi*v(phase))))
rring1 ring1 vss 1k

* DAC current into the ring's current node, with an error at the carry
bdac vss vring i = dac_lsb*v(code) - dac_carry*u(v(code) - 511.5)
rring vring vss 2k
.ends
