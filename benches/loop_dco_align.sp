* DCO and its loads at the preset codes, as the ten-cycle run holds them
vdd vdd 0 {vdd}
vss vss 0 0

* The front end is left out. Its only tie to the DCO is the bias block's mirror gate.
xbias ibias_dco ibias_tdc vdd vss bias
xtdcload ibias_tdc ibias_tdc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5

* the preset codes, as the logic drives them
vband4 band4_b 0 {level_band4}
vband3 band3_b 0 {level_band3}
vband2 band2_b 0 {level_band2}
vband1 band1_b 0 {level_band1}
vband0 band0_b 0 {level_band0}
vfine9 fine9_b 0 {level_fine9}
vfine8 fine8_b 0 {level_fine8}
vfine7 fine7_b 0 {level_fine7}
vfine6 fine6_b 0 {level_fine6}
vfine5 fine5_b 0 {level_fine5}
vfine4 fine4_b 0 {level_fine4}
vfine3 fine3_b 0 {level_fine3}
vfine2 fine2_b 0 {level_fine2}
vfine1 fine1_b 0 {level_fine1}
vfine0 fine0_b 0 {level_fine0}
vn4 n4_b 0 {level_n4}
vn3 n3_b 0 {level_n3}
vn2 n2_b 0 {level_n2}
vn1 n1_b 0 {level_n1}
vn0 n0_b 0 {level_n0}

* loop_fit.spice is written by the bench script beside this deck: the kit and cell includes, the
* run's .param values (the code levels, stop and edges) and the DCO side. It comes after the code
* sources because the element order sets ngspice's matrix order and so its rounding. With the DCO
* side first, these edges moved by up to 0.3 ps, and they place the ten-cycle run's reference.
.include loop_fit.spice

* the ten-cycle run's time-step control, without device bypass, which slowed the DCO by about 9%
.option method=trap klu trtol=1 rshunt=1e12
.csparam stop={stop}
.csparam edges={edges}

.control
set num_threads=1
optran 1 1 1 100p 2n 0
tran 2p $&stop 0 100p

* divider edges. A failed measure keeps the -1 set before it, so it prints nothing.
let k = 1
while k <= edges
  let td = -1
  meas tran td when v(div_a)={vdd/2} rise=$&k
  if td >= 0
    echo "td$&k = $&td"
  end
  let k = k + 1
end
.endc
.end
