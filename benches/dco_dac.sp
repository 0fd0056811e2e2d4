DCO fine DAC at the 511 to 512 carry and the filter switch, into the ring's current node held at its operating voltage
.param vdd=1.8

.include spice/bias.spice
.include spice/dco.spice

vsupply vdd 0 {vdd}
vload vddl 0 {vdd}
vbias vddb 0 {vdd}

* bias block, with its TDC output into the tdc_core bias leaf
xbiasgen ibias ibias_tdc vddb 0 bias
xtdcbias ibias_tdc vbn_tdc vddb 0 tdc_bias

* codes and filt_fast through 1 kohm, band 16
vband4 band4s 0 {vdd}
vfine9 fine9s 0 0
vfine8 fine8s 0 0
vfine7 fine7s 0 0
vfine6 fine6s 0 0
vfine5 fine5s 0 0
vfine4 fine4s 0 0
vfine3 fine3s 0 0
vfine2 fine2s 0 0
vfine1 fine1s 0 0
vfine0 fine0s 0 0
vfilt filts 0 0
rband4 band4s band4 1k
rband3 0 band3 1k
rband2 0 band2 1k
rband1 0 band1 1k
rband0 0 band0 1k
rfine9 fine9s fine9 1k
rfine8 fine8s fine8 1k
rfine7 fine7s fine7 1k
rfine6 fine6s fine6 1k
rfine5 fine5s fine5 1k
rfine4 fine4s fine4 1k
rfine3 fine3s fine3 1k
rfine2 fine2s fine2 1k
rfine1 fine1s fine1 1k
rfine0 fine0s fine0 1k
rfilt filts filt_fast 1k

xdco band4 band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 filt_fast ibias dco_out vdd 0 dco

* load: stand-in for the mmd and div2 clock inputs, as in the dco bench
xload1 dco_out 0 0 vddl vddl load1 sky130_fd_sc_hd__inv_2
xload2 dco_out 0 0 vddl vddl load2 sky130_fd_sc_hd__inv_2
xload3 dco_out 0 0 vddl vddl load3 sky130_fd_sc_hd__inv_2
xload4 dco_out 0 0 vddl vddl load4 sky130_fd_sc_hd__inv_2
xload5 dco_out 0 0 vddl vddl load5 sky130_fd_sc_hd__inv_2

* current node hold
* The switch is open for the transient that finds the node's mean voltage, and closed for the
* operating points, where the source's current changes with the code by the DAC's own current.
vnode node 0 0
snode node xdco.vring hold 0 nodehold
vhold hold 0 0
.model nodehold sw vt=0.5 vh=0.1 ron=0.01 roff=1e15

.ic v(xdco.ring1)=0

.control
set num_threads=1
option method=trap
let vsup = @vsupply[dc]
let fail = -1e30
let vmean = fail
let current = vector(4)*0
let filt = vector(2)*0
let codes = vector(4)
let codes[0] = 0
let codes[1] = 511
let codes[2] = 512
let codes[3] = 1023

* mean voltage of the current node with the ring running, fine 512
alter vfine9 dc = $&vsup
tran 20p 30n 0 20p
let vavg = fail
let tper = fail
meas tran vavg avg v(xdco.vring) from=15n to=30n
meas tran tper trig v(dco_out) val=0.9 rise=2 td=15n targ v(dco_out) val=0.9 rise=6 td=15n
if tper > 0
  let vmean = vavg
end
destroy

* DAC current at four codes, node held
let ok = 0
if vmean > 0
  let ok = 1
  alter vnode dc = $&vmean
  alter vhold dc = 1
  let k = 0
  while k < 4
    let code = codes[k]
    let bit = 9
    while bit >= 0
      let v = vsup*(floor(code/2^bit) % 2)
      alter vfine$&bit dc = $&v
      let bit = bit - 1
    end
    op
    let current[k] = i(vnode)
    destroy
    let k = k + 1
  end

  * filt_fast high and low at fine 512
  * With filt_fast high at an operating point, the replica's one-shot has fired, so R1 is
  * shorted and the main diode alone sets the gate.
  let code = 512
  let bit = 9
  while bit >= 0
    let v = vsup*(floor(code/2^bit) % 2)
    alter vfine$&bit dc = $&v
    let bit = bit - 1
  end
  op
  let filt[0] = i(vnode)
  destroy
  alter vfilt dc = $&vsup
  op
  let filt[1] = i(vnode)
  destroy
  alter vfilt dc = 0
end

if ok = 1
  let lsb = (current[3] - current[0])/1023
  if abs(lsb) > 0
    let carry_lsb = (current[2] - current[1])/lsb
    let carry_dnl_lsb = carry_lsb - 1
    let lsb_na = abs(lsb)*1e9
    let full_ua = abs(current[3] - current[0])*1e6
    let node_v = vmean
    echo "node_v = $&node_v"
    echo "lsb_na = $&lsb_na"
    echo "full_scale_ua = $&full_ua"
    echo "carry_dnl_lsb = $&carry_dnl_lsb"
    echo "carry_lsb = $&carry_lsb"
    let filt_codes = (filt[1] - filt[0])/lsb
    let filt_mismatch_codes = abs(filt_codes)
    echo "filt_codes = $&filt_codes"
    echo "filt_mismatch_codes = $&filt_mismatch_codes"
  else
    echo "error: the DAC's full scale is zero"
  end
else
  echo "error: the ring does not run, or the node's mean voltage was not measured"
end

* CPU time of the whole run
rusage totalcputime
.endc

.end
