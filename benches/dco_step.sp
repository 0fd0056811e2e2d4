DCO fine-code step and filter switch at the band nearest 800 MHz
.param vdd=1.8

.include spice/bias.spice
.include spice/dco.spice

vsupply vdd 0 {vdd}
vload vddl 0 {vdd}
vbias vddb 0 {vdd}

* bias block, with its TDC output into the tdc_core bias leaf
xbiasgen ibias ibias_tdc vddb 0 bias
xtdcbias ibias_tdc vbn_tdc vddb 0 tdc_bias

* codes and filt_fast through 1 kohm, 100 ps edges
* fine is 512 with fine4 stepping, so the step to 528 moves one bit.
vband4 band4s 0 0
vband3 band3s 0 0
vband2 band2s 0 0
vband1 band1s 0 0
vband0 band0s 0 0
vfine9 fine9s 0 {vdd}
vfinelow finelows 0 0
vfine4 fine4s 0 pulse(0 0 1 100p 100p 1 2)
vfilt filts 0 pulse(0 0 1 100p 100p 1 2)
rband4 band4s band4 1k
rband3 band3s band3 1k
rband2 band2s band2 1k
rband1 band1s band1 1k
rband0 band0s band0 1k
rfine9 fine9s fine9 1k
rfine8 finelows fine8 1k
rfine7 finelows fine7 1k
rfine6 finelows fine6 1k
rfine5 finelows fine5 1k
rfine4 fine4s fine4 1k
rfine3 finelows fine3 1k
rfine2 finelows fine2 1k
rfine1 finelows fine1 1k
rfine0 finelows fine0 1k
rfilt filts filt_fast 1k

xdco band4 band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 filt_fast ibias dco_out vdd 0 dco

* load: stand-in for the mmd and div2 clock inputs, as in the dco bench
xload1 dco_out 0 0 vddl vddl load1 sky130_fd_sc_hd__inv_2
xload2 dco_out 0 0 vddl vddl load2 sky130_fd_sc_hd__inv_2
xload3 dco_out 0 0 vddl vddl load3 sky130_fd_sc_hd__inv_2
xload4 dco_out 0 0 vddl vddl load4 sky130_fd_sc_hd__inv_2
xload5 dco_out 0 0 vddl vddl load5 sky130_fd_sc_hd__inv_2

* gate hold while the ring starts
* The ring's start moves the mean voltage under the current devices, and their gate overlap
* would carry that step onto the filtered gate, where it would last for the filter's time
* constant. The gate is therefore held at its own operating point until the ring runs, and
* then released by an ideal switch, so the run starts from the settled state.
vgate held 0 0
vhold hold 0 pulse(0 0 1 100p 100p 1 2)
shold held xdco.pgate hold 0 gatehold
.model gatehold sw vt=0.5 vh=0.1 ron=100 roff=1e15

* kick the ring off its balance point
.ic v(xdco.ring1)=0

.control
set num_threads=1
option method=trap
let vsup = @vsupply[dc]
let half = vsup/2
let fail = -1e30

* run timing
let release = 10n
let tstep = 55n
let after = 20n
let observe = 140n
let crossings = 16
* A window starts at the second rising crossing after its start time, because ngspice can
* misplace a crossing that falls within the first time step after td.
let last = crossings + 1
let spacing = 20n
let tmax = 10p

* band nearest 800 MHz at fine 512, by bisection
let target = 800e6
let lo = 0
let hi = 31
let fprobe = vector(32)*0 - 1
let searching = 1
while searching = 1
  if hi - lo > 1
    let b = floor((lo + hi)/2)
  else
    if fprobe[lo] < 0
      let b = lo
    else
      let b = hi
    end
  end
  let bit = floor(b/16) % 2
  let v = bit*vsup
  alter vband4 dc = $&v
  let bit = floor(b/8) % 2
  let v = bit*vsup
  alter vband3 dc = $&v
  let bit = floor(b/4) % 2
  let v = bit*vsup
  alter vband2 dc = $&v
  let bit = floor(b/2) % 2
  let v = bit*vsup
  alter vband1 dc = $&v
  let bit = b % 2
  let v = bit*vsup
  alter vband0 dc = $&v
  tran $&tmax 35n 0 $&tmax
  let tprobe = fail
  meas tran tprobe trig v(dco_out) val=$&half rise=2 td=12n targ v(dco_out) val=$&half rise=5 td=12n
  if tprobe > 0
    let fprobe[b] = 3/tprobe
  else
    let fprobe[b] = 0
  end
  destroy
  if hi - lo > 1
    if fprobe[b] < target
      let lo = b
    else
      let hi = b
    end
  end
  if hi - lo <= 1 and fprobe[lo] >= 0 and fprobe[hi] >= 0
    let searching = 0
  end
end
if abs(fprobe[lo] - target) <= abs(fprobe[hi] - target)
  let band = lo
else
  let band = hi
end
if fprobe[band] <= 0
  let band = -1
end
echo "step_band = $&band"

* the chosen band
let b = band
if b < 0
  let b = 0
end
let bit = floor(b/16) % 2
let v = bit*vsup
alter vband4 dc = $&v
let bit = floor(b/8) % 2
let v = bit*vsup
alter vband3 dc = $&v
let bit = floor(b/4) % 2
let v = bit*vsup
alter vband2 dc = $&v
let bit = floor(b/2) % 2
let v = bit*vsup
alter vband1 dc = $&v
let bit = b % 2
let v = bit*vsup
alter vband0 dc = $&v

* operating points for the gate hold, at fine 512 and 528 with filt_fast low and high
let gate = vector(3)
let run = 0
while run < 3
  let f4 = vsup
  let ff = 0
  if run = 0
    let f4 = 0
  end
  if run = 2
    let ff = vsup
  end
  alter @vfine4[pulse] = [ $&f4 $&f4 1 100p 100p 1 2 ]
  alter @vfilt[pulse] = [ $&ff $&ff 1 100p 100p 1 2 ]
  op
  let gate[run] = v(xdco.pgate)
  destroy
  let run = run + 1
end

* frequency in windows on a fixed time grid, from each run
* The period of a window is the slope of a straight line through its crossing times, which
* averages the interpolation error of each crossing.
* run 0: fine 512 from its own operating point, stepped to 528 at tstep
* run 1: fine 528 from its own operating point
* run 2: fine 528 with filt_fast high from its own operating point, falling at tstep
* Every run starts its ring from the operating point, and the ring's frequency then creeps by
* several fine codes over a few hundred nanoseconds while the floating plates of the open band
* capacitors charge. The runs are therefore compared window by window at equal times, which
* cancels the creep.
let nwin = floor((tstep + after + observe - release - 5n)/spacing)
let fwin = vector(3*nwin)*0
let tstop = tstep + after + observe + spacing
let run = 0
while run < 3
  let vp = gate[run]
  alter vgate dc = $&vp
  alter @vhold[pulse] = [ 1 0 $&release 100p 100p 1 2 ]
  if run = 0
    alter @vfine4[pulse] = [ 0 $&vsup $&tstep 100p 100p 1 2 ]
  else
    alter @vfine4[pulse] = [ $&vsup $&vsup 1 100p 100p 1 2 ]
  end
  if run = 2
    alter @vfilt[pulse] = [ $&vsup 0 $&tstep 100p 100p 1 2 ]
  else
    alter @vfilt[pulse] = [ 0 0 1 100p 100p 1 2 ]
  end
  tran $&tmax $&tstop 0 $&tmax
  let k = 0
  while k < nwin
    let t0 = release + 5n + k*spacing
    let n = 0
    let sum_j = 0
    let sum_t = 0
    let sum_jj = 0
    let sum_jt = 0
    let j = 2
    while j <= last
      let tcross = fail
      meas tran tcross when v(dco_out)=$&half rise=$&j td=$&t0
      if tcross > t0
        let n = n + 1
        let sum_j = sum_j + j
        let sum_t = sum_t + tcross - t0
        let sum_jj = sum_jj + j*j
        let sum_jt = sum_jt + j*(tcross - t0)
      end
      let j = j + 1
    end
    if n = crossings
      let i = run*nwin + k
      let fwin[i] = (n*sum_jj - sum_j*sum_j)/(n*sum_jt - sum_j*sum_t)
    end
    let k = k + 1
  end
  destroy
  let run = run + 1
end

* differences from run 1 before and after tstep
* A window is before tstep when it ends before it, and after when it starts at least 20 ns after.
let ok = 1
if band < 0
  let ok = 0
end
let k = 0
while k < 3*nwin
  if fwin[k] <= 0
    let ok = 0
  end
  let k = k + 1
end
if ok = 1
  let f528 = 0
  let before = vector(3)*0
  let nbefore = 0
  let k = 0
  while k < nwin
    let t0 = release + 5n + k*spacing
    if t0 + (crossings + 1)/fwin[nwin + k] <= tstep
      let f528 = f528 + fwin[nwin + k]
      let before[0] = before[0] + fwin[k] - fwin[nwin + k]
      let before[2] = before[2] + fwin[2*nwin + k] - fwin[nwin + k]
      let nbefore = nbefore + 1
    end
    let k = k + 1
  end
  let tail = 0
  let nafter = 0
  let fall = 0
  let nfall = 0
  let k = 0
  while k < nwin
    let t0 = release + 5n + k*spacing
    if nbefore > 0 and t0 >= tstep + after
      let dev = abs(fwin[k] - fwin[nwin + k])/abs(before[0]/nbefore)
      if dev > tail
        let tail = dev
      end
      let nafter = nafter + 1
      if t0 + (crossings + 1)/fwin[nwin + k] <= tstep + after + 40n
        let fall = fall + fwin[2*nwin + k] - fwin[nwin + k]
        let nfall = nfall + 1
      end
    end
    let k = k + 1
  end

  if nbefore < 1 or nafter < 4 or nfall < 1 or before[0] >= 0
    echo "error: too few windows before or after the step, or the step has the wrong sign"
  else
    let f528 = f528/nbefore
    let step = -before[0]/nbefore
    let code_hz = step/16
    let tail_pct = 100*tail
    let static_codes = before[2]/nbefore/code_hz
    let fall_codes = fall/nfall/code_hz - static_codes
    let filt_fall = abs(fall_codes)
    if abs(static_codes) > filt_fall
      let filt_fall = abs(static_codes)
    end
    let f528_mhz = f528/1e6
    let code_khz = code_hz/1e3
    let gate_mv = 1e3*(gate[2] - gate[1])
    echo "f528_mhz = $&f528_mhz"
    echo "code_khz = $&code_khz"
    echo "fall_step_codes = $&fall_codes"
    echo "filt_static_codes = $&static_codes"
    echo "gate_filt_mv = $&gate_mv"
    echo "tail_pct = $&tail_pct"
    echo "filt_fall_codes = $&filt_fall"
  end
else
  echo "error: no band near 800 MHz, or a window without oscillation"
end

* window table
let k = 0
while k < nwin
  let t0 = release + 5n + k*spacing
  let a = fwin[k]/1e6
  let c = fwin[nwin + k]/1e6
  let d = fwin[2*nwin + k]/1e6
  echo "window $&t0 $&a $&c $&d"
  let k = k + 1
end

* CPU time of the whole run
rusage totalcputime
.endc

.end
