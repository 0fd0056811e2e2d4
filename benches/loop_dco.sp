* DCO frequency at chosen codes, loaded by five kit inverters
* loop_fit.spice is written by the bench script beside this deck: the kit and cell includes and the
* codes (count, and band_k and fine_k for k from 0 to count - 1).
.include loop_fit.spice
vdd vdd 0 {vdd}
vss vss 0 0

* The five inverters draw what mmd and div2 draw. The dividers make each point about four times
* slower, so one point with them scales the fit.
xbias ibias_dco ibias_tdc vdd vss bias
xtdcload ibias_tdc ibias_tdc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
xdco b4 b3 b2 b1 b0 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 vss ibias_dco dco_out vdd vss dco
xload0 dco_out vss vss vdd vdd load0 sky130_fd_sc_hd__inv_2
xload1 dco_out vss vss vdd vdd load1 sky130_fd_sc_hd__inv_2
xload2 dco_out vss vss vdd vdd load2 sky130_fd_sc_hd__inv_2
xload3 dco_out vss vss vdd vdd load3 sky130_fd_sc_hd__inv_2
xload4 dco_out vss vss vdd vdd load4 sky130_fd_sc_hd__inv_2

* codes, set for each point below
vb0 b0s 0 0
rb0 b0s b0 1k
vb1 b1s 0 0
rb1 b1s b1 1k
vb2 b2s 0 0
rb2 b2s b2 1k
vb3 b3s 0 0
rb3 b3s b3 1k
vb4 b4s 0 0
rb4 b4s b4 1k
vf0 f0s 0 0
rf0 f0s f0 1k
vf1 f1s 0 0
rf1 f1s f1 1k
vf2 f2s 0 0
rf2 f2s f2 1k
vf3 f3s 0 0
rf3 f3s f3 1k
vf4 f4s 0 0
rf4 f4s f4 1k
vf5 f5s 0 0
rf5 f5s f5 1k
vf6 f6s 0 0
rf6 f6s f6 1k
vf7 f7s 0 0
rf7 f7s f7 1k
vf8 f8s 0 0
rf8 f8s f8 1k
vf9 f9s 0 0
rf9 f9s f9 1k

* kick the ring off its balance point
.ic v(xdco.ring1)=0

.option method=trap klu
.csparam count={count}
.csparam supply={vdd}

.control
set num_threads=1
let k = 0
while k < count
  let band = band_$&k
  let fine = fine_$&k
  let i = 0
  while i < 5
    let level = supply * (floor(band / 2^i) % 2)
    alter vb$&i dc=$&level
    let i = i + 1
  end
  let i = 0
  while i < 10
    let level = supply * (floor(fine / 2^i) % 2)
    alter vf$&i dc=$&level
    let i = i + 1
  end
  tran 10p 40n 0 10p

  * A failed measure keeps the -1 set before it, so it prints nothing.
  let t_last = -1
  meas tran t_first when v(dco_out)={vdd/2} rise=10
  meas tran t_last when v(dco_out)={vdd/2} rise=20
  if t_last > 0
    let f = 10 / (t_last - t_first) / 1e6
    echo "f_$&k = $&f"
  end
  let k = k + 1
end
.endc
.end
