* DCO frequency at chosen codes, loaded by mmd and div2
* loop_fit.spice is written by the bench script beside this deck: the kit and cell includes, the
* codes (count, and band_k and fine_k for k from 0 to count - 1) and ratio, which is 1 for the
* divider's ratio and the level of its high phase.
.include loop_fit.spice
vdd vdd 0 {vdd}
vss vss 0 0

xbias ibias_dco ibias_tdc vdd vss bias
xtdcload ibias_tdc ibias_tdc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
xdco b4 b3 b2 b1 b0 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 vss ibias_dco dco_out vdd vss dco
xmmd dco_out n4 n3 n2 n1 n0 div vdd vss mmd
xdiv2 dco_out clk2 vdd vss div2
cclk2 clk2 vss 20f

* the divider drives the PFD and the logic's clock buffer, as in the loop
xpfd vss div vss vss win sgn_raw vdd vss pfd
xbuf_clk_div_a div vss vss vdd vdd clk_div_a sky130_fd_sc_hd__buf_2

* divide by 16
rn4 n4 vdd 1k
rn3 n3 vss 1k
rn2 n2 vss 1k
rn1 n1 vss 1k
rn0 n0 vss 1k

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
.csparam ratio={ratio}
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
  if ratio > 0
    tran 10p 80n 0 10p
  else
    tran 10p 40n 0 10p
  end

  * A failed measure keeps the -1 set before it, so it prints nothing.
  let t_last = -1
  meas tran t_first when v(dco_out)={vdd/2} rise=10
  meas tran t_last when v(dco_out)={vdd/2} rise=20
  if t_last > 0
    let f = 10 / (t_last - t_first) / 1e6
    echo "f_$&k = $&f"
  end

  * The divider's period against the DCO's, from its first two edges. The edges are taken at a
  * quarter of the supply and the lowest level of the second high phase is printed beside them,
  * so a runt on the high phase shows without moving the count.
  if ratio > 0
    let t_div2 = -1
    let t_fall2 = -1
    let t_dco2 = -1
    meas tran t_div1 when v(div)={vdd/4} rise=1
    meas tran t_div2 when v(div)={vdd/4} rise=2
    meas tran t_fall2 when v(div)={vdd/4} fall=2
    meas tran t_dco1 when v(dco_out)={vdd/2} rise=10
    meas tran t_dco2 when v(dco_out)={vdd/2} rise=26
    if t_div2 > 0
      if t_dco2 > 0
        let divided = 16 * (t_div2 - t_div1) / (t_dco2 - t_dco1)
        echo "ratio_$&k = $&divided"
      end
    end
    if t_fall2 > t_div2
      let high_from = t_div2 + 300e-12
      let high_to = t_fall2 - 300e-12
      meas tran high_low min v(div) from=$&high_from to=$&high_to
      let high_low_supply = high_low / supply
      echo "high_low_$&k = $&high_low_supply"
    end
  end
  let k = k + 1
end
.endc
.end
