DCO tuning range, every band at fine 0 and 1023
.param vdd=1.8

.include spice/bias.spice
.include spice/dco.spice

vsupply vdd 0 {vdd}
vload vddl 0 {vdd}
vbias vddb 0 {vdd}

* bias block, with its TDC output into the tdc_core bias leaf
* The bias block has its own source so that power_mw stays the DCO's.
xbiasgen ibias ibias_tdc vddb 0 bias
xtdcbias ibias_tdc vbn_tdc vddb 0 tdc_bias

* static codes through 1 kohm
vband4 band4s 0 0
vband3 band3s 0 0
vband2 band2s 0 0
vband1 band1s 0 0
vband0 band0s 0 0
vfine fines 0 0
rband4 band4s band4 1k
rband3 band3s band3 1k
rband2 band2s band2 1k
rband1 band1s band1 1k
rband0 band0s band0 1k
rfine9 fines fine9 1k
rfine8 fines fine8 1k
rfine7 fines fine7 1k
rfine6 fines fine6 1k
rfine5 fines fine5 1k
rfine4 fines fine4 1k
rfine3 fines fine3 1k
rfine2 fines fine2 1k
rfine1 fines fine1 1k
rfine0 fines fine0 1k
vfilt filts 0 0
rfilt filts filt_fast 1k

xdco band4 band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 filt_fast ibias dco_out vdd 0 dco

* load: stand-in for the mmd and div2 clock inputs
* Five inv_2 inputs take the 20 fF that mmd (N = 16) and div2 draw from
* dco_out at tt. The real dividers make the 64-run sweep take 9 min, so
* they are replaced here to keep the run within 3 min.
xload1 dco_out 0 0 vddl vddl load1 sky130_fd_sc_hd__inv_2
xload2 dco_out 0 0 vddl vddl load2 sky130_fd_sc_hd__inv_2
xload3 dco_out 0 0 vddl vddl load3 sky130_fd_sc_hd__inv_2
xload4 dco_out 0 0 vddl vddl load4 sky130_fd_sc_hd__inv_2
xload5 dco_out 0 0 vddl vddl load5 sky130_fd_sc_hd__inv_2

* kick the ring off its balance point
.ic v(xdco.ring1)=0

.control
set num_threads=1
option method=trap
let vsup = @vsupply[dc]
let half = vsup/2
let nbands = 32
let f0 = vector(nbands)*0
let f1 = vector(nbands)*0
let p0 = vector(nbands)*0
let p1 = vector(nbands)*0
let ok = 1
let settle = 6e-9
let periods = 8
let tguess = 4.5e-9
let b = 0
while b < nbands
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
  let k = 0
  while k < 2
    let v = k*vsup
    alter vfine dc = $&v
    let tstop = settle + (periods + 1.5)*tguess
    let tmax = tguess/60
    if tguess > 1.6e-9
      let tmax = 1.6e-9/60
    end
    tran $&tmax $&tstop 0 $&tmax
    let tper = 0
    let iavg = 0
    let vmax = 0
    let vmin = 0
    meas tran tper trig v(dco_out) val=$&half td=$&settle rise=1 targ v(dco_out) val=$&half td=$&settle rise=$&periods
    meas tran iavg avg i(vsupply) from=$&settle to=$&tstop
    meas tran vmax max v(dco_out) from=$&settle to=$&tstop
    meas tran vmin min v(dco_out) from=$&settle to=$&tstop
    let swing = vmax - vmin
    if tper <= 0 or swing < 0.8*vsup
      echo "no oscillation at band $&b fine $&k"
      let ok = 0
      let f = 0
    else
      let f = (periods - 1)/tper
    end
    let pw = -iavg*vsup
    if k = 0
      let f0[b] = f
      let p0[b] = pw
      if f > 0
        let tguess = 1/f
      end
    else
      let f1[b] = f
      let p1[b] = pw
    end
    destroy
    let k = k + 1
  end
  let b = b + 1
end

* tuning table
let b = 0
while b < nbands
  let a = f0[b]/1e6
  let c = f1[b]/1e6
  echo "band $&b f_fine0_mhz $&a f_fine1023_mhz $&c"
  let b = b + 1
end

if ok = 1
  let f_low_mhz = f0[0]/1e6
  let f_high_mhz = f1[31]/1e6

  * adjacent bands near the range
  let overlap = 1000
  let b = 0
  while b < nbands - 1
    let lo = f0[b+1]
    let hi = f1[b]
    let near = 0
    if f1[b] >= 600e6 and f0[b] <= 800e6
      let near = 1
    end
    if f1[b+1] >= 600e6 and f0[b+1] <= 800e6
      let near = 1
    end
    if near = 1
      let span = f1[b] - f0[b]
      let span2 = f1[b+1] - f0[b+1]
      if span2 < span
        let span = span2
      end
      let pct = 100*(hi - lo)/span
      if pct < overlap
        let overlap = pct
      end
    end
    let b = b + 1
  end

  * fine span of bands that reach into the range
  let spanmin = 1000
  let best = 0
  let bestdist = 1e12
  let b = 0
  while b < nbands
    if f1[b] >= 600e6 and f0[b] <= 800e6
      let pct = 200*(f1[b] - f0[b])/(f1[b] + f0[b])
      if pct < spanmin
        let spanmin = pct
      end
    end
    let dist = abs((f0[b] + f1[b])/2 - 800e6)
    if dist < bestdist
      let bestdist = dist
      let best = b
    end
    let b = b + 1
  end

  * power and fine step at the band nearest 800 MHz
  if abs(f0[best] - 800e6) < abs(f1[best] - 800e6)
    let power_mw = p0[best]*1e3
  else
    let power_mw = p1[best]*1e3
  end
  let fine_khz_per_code = (f1[best] - f0[best])/1023/1e3

  echo "f_low_mhz = $&f_low_mhz"
  echo "f_high_mhz = $&f_high_mhz"
  echo "overlap_pct = $&overlap"
  echo "fine_span_min_pct = $&spanmin"
  echo "power_mw = $&power_mw"
  echo "fine_khz_per_code = $&fine_khz_per_code"
  echo "power_band = $&best"
else
  echo "dco failed to start at one or more codes"
end

* CPU time of the whole run
rusage totalcputime
.endc

.end
