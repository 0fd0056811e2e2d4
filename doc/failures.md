# Design failures

Each note gives what broke, why, and what we changed. They are kept so that the next cut of a block
does not meet the same problem twice.

## DCO

- **Bias current 36% low in the first bench.** The bench's stand-in resistor for the bias block was
  sized for 0.75 V across the DCO's pfet diode, but that diode needs 1.13 to 1.18 V at 20 uA because the
  pfet threshold is about 1 V at L = 1 um. Only 12.7 uA flowed. The resistor was made longer (31 um).
- **Fine span only 6.8 to 8% of f.** A lightly starved ring moves its frequency by only 0.3 to 0.5 of a
  relative change in its current, so a DAC of 14 to 30% of the base current was too small. The DAC's full
  scale is now 48% of the base current.
- **Band 0 at 610 MHz at ff and 125 C**, above the 600 MHz limit. A larger unit capacitor widened the low
  end, and the base current went from 280 to 240 uA, which also brought the power at tt from 5.9 to 4.5 mW.
- **Frequency read before the ring settled.** A 4 ns settle read 767.5 MHz for a 773.4 MHz band. The bench
  now settles for 6 ns and measures 7 periods.
- **Real dividers made the band sweep too slow** (9 min a corner). The sweep now loads dco_out with five
  kit inverters that draw the 20 fF that mmd and div2 draw, and the loop bench scales its fit by one point
  measured with the real dividers.

- **Fine span 9.7 to 10.1% of f at 125 C** against the 12% that the band search needs. The DAC's share
  of the current was about 48% at every temperature, but the ring's frequency moves with its current by
  about 0.45 when cold and only 0.26 when hot, because the bias current rises while the ring devices
  weaken. The DAC's full scale was raised to about 79% of the base current.
- **Fine DAC ran backwards at the 511 to 512 carry.** Every bit switch was the same width, so the 47 to
  78 uA of bit 9 dropped up to 110 mV across its switch and its mirror left saturation. The switches of
  bits 5 to 9 now scale with the bit weight, and the step at that carry is -0.03 LSB.

- **Fine span 11.3% at ss and 125 C once the bias block fed the DCO** (7.7 to 8.5% at the fast-hot
  crossing), where the kit resistor of the first bench had given 13.8%. The bias block's high-resistance
  poly resistor let its current rise from 15 to 28 uA between -40 and 125 C at tt, and from 12.6 to 37 uA
  over every corner and crossing. The hot ring then ran on its own devices rather than on its starve
  current, so the DAC moved it little. The bias resistor is now n-diffusion, whose positive temperature
  coefficient offsets the fall in mobility, and the bias current stays within 18 to 23 uA everywhere. The
  DAC's full scale also went from 79 to 107% of the base current. Two other fixes were tried and dropped:
  half-width starve devices took the top band at ss and -40 C below 800 MHz, and twice-wide ring inverters
  cost half as much power again.

- **Phase noise 15 to 24 dB over the jitter budget.** The dco_noise bench reads -78.7, -81.9 and
  -73.2 dBc/Hz at 1 MHz (tt, ss, ff) against -97, with flicker corners of 649, 433 and 927 kHz against
  300 kHz. The ring's own devices give only -107 dBc/Hz. The ring's frequency follows its bias current
  (about -9.6 MHz a uA at the DCO's ibias input), and the bias block drives 17 pA/sqrt(Hz) of noise into
  that input at 1 MHz, mostly from the beta multiplier's nfet (xcore.xmn1), which the DCO's mirrors
  multiply up to the ring current. The DCO's own nref and nfine diodes add -90 to -92 dBc/Hz. Not
  mended yet. A first low-pass, tried on a copy of the netlist, put 90 um of high-resistance poly into
  the nref and nfine gate lines with 1.8 and 0.8 pF of MIM. Its corner came out near 1 MHz rather than
  the 100 kHz we aimed at, and it gave only -83.0 dBc/Hz at tt. A corner well under 100 kHz ahead of
  the fine DAC's switches, which leaves the DAC's step response alone, and quieter, larger-area mirror
  diodes are the likely fix. The TDC ring takes its bias from the same block. Mended by the gate
  filter: the ring is now fed from one side by pfet units whose gate sits behind about 1.3 MOhm and
  60 pF, and the dco_noise bench reads -108.4, -109.0 and -107.3 dBc/Hz at tt, ss and ff near 800 MHz
  (doc/attempts/dco_phase_noise.md has each attempt).
- **Open band capacitors floated.** A capacitor switched out of the band bank left its bottom plate on
  nothing but the off switch's junction, so the plate came up at 0.54 V after a supply ramp and 0.27 V
  from an operating point, and the frequency was 0.3% off at the end of the 1 us start step and crept
  by several fine codes for hundreds of nanoseconds after any start. Each open plate is now held at vdd
  through an xhigh poly resistor and a pfet on the select line, which leaves 2 fF of an open unit at the
  ring node. The resistor's voltage-dependent model costs the dco bench about 70% more CPU time.

- **Filter switch leaked into the filtered gate at 125 C.** The n+ diffusions of R1's short (M6) and its
  charge dummy (M7) sit on pgate above a grounded p-well, and their 0.2 nA through R1's 1.3 MOhm moved
  the DCO by 5 to 6 fine codes between `filt_fast` high and low at ss, tt and ff. The two nfets now sit
  in a p-well over deep n-well that is tied to pbias, so their junctions on pgate have no voltage across
  them.
- **The replica set the filtered gate under mismatch.** The replica diode and its sink, which drive pbias
  while `filt_fast` is high, match the main diode and its sink only to a few percent, so pgate settled to
  the replica's voltage and moved the DCO by up to about 130 fine codes over 80 us after `filt_fast`
  fell. A one-shot from `filt_fast` inside the bias leaf now turns the replica off after its slew, while
  R1 is still shorted, and the main diode alone sets the gate before the start step ends. The replica's
  sink is turned off at its gate after its join switch has opened, because cutting its drain kicked nref.

## TDC

- **Ring ran fast while the window was low.** The window driver's output names were swapped.
- **Phase buffer latched at mid-rail.** Its keeper was as strong as its input inverter, so the counters
  stopped. The keeper was made long and weak and the input inverter stronger.
- **Buffer rise and fall delays differed by 13 to 27 ps**, giving 0.35 to 0.54 LSB of DNL at tt.
  Rebalancing the input pfet gave 0.08 LSB at tt, but the balance is lost at the cold corners.
- **Window read 80 to 200 ps too wide.** The ring stays fast for 210 to 250 ps after the window closes and
  speeds up only 150 to 300 ps after it opens, because the window driver carries about 100 fF of switch
  gates and the stages' header and footer nodes hold charge.
- **Ring far too slow to simulate** with a 2 ps maximum step (17 s a simulated ns). A 20 to 40 ps step,
  used alike in calibration and loop runs, keeps the period within a few percent.
- **The first cut was too big to simulate.** About 950 transistors made the loop and the tdc bench take
  2 s a simulated ns. The second cut uses 9-transistor TSPC flops and toggle flops, a single-inverter
  phase buffer and two-inverter delay taps, 453 transistors in all.
- **Bubbles in fast mode, 12 bad reads at tt** with the first TSPC phase flops, whose input stage rises
  through two series pfets and falls through one nfet. Wider input pfets, a longer input nfet and faster
  buffer edges removed them.
- **Ripple to bit 1 about 500 ps late** after the TSPC toggle flop's first stage was widened to 0.84 um.
  It went back to 0.42 um.
- **Ring stuck slow at start-up** for about 35 ns while the bias starts, with a 1x slow mirror giving about
  600 ps a stage. The slow mirror is now 3x and the bench samples from 45 ns on.
- **A set-point read 819 ps wide after a calibration segment**, because the PFD holds UP until the first
  divider edge. The post script drops the first two reads of each segment.
- **Counts wrong at ff, 125 C and 1.71 V** (33 bad reads, B read as 304). This is most likely leakage on
  the dynamic nodes of the TSPC counters or sample flops. With counter bits 1 to 6 static, the
  crossing reads B as 23.3 with no bad reads.
- **A divider edge 70 to 180 ps ahead of the reference read as a lag** (lead_sign 0 at tt, ss and ff).
  The sign flop sampled DN on the raw reference, while DN comes through a kit flop and a buffer. The
  sign flop is now a kit flop clocked through a replica of that path, a self-resetting kit flop on the
  reference and the same buffer, and a 100 ps lead reads as a lead.
- **The loop at ff locks its TDC residue instead of shaping it.** In the ff settling run the sample
  stays in one ring state for up to 13 reads in a row with D = 28, while the window asks for 27.2 to
  27.4, and D takes 26 and 28 for 87 of the last 100 reads and 27 for only 13. The slow ring's states
  alternated in width (next note). One cycle's map from the sampled phase to the next is then
  steep where the window starts in a narrow state and ends in a wide one, and flat the other way,
  so the phase settles where the map is flat and the first-order shaping is lost.
- **Slow states alternated in width**, 1.44 and 0.61 ns at tt, 1.54 and 0.38 ns at ff and 2.61 and
  0.48 ns at ss and -40 C. A slow ring node takes about two states to cross the rails, so where each
  stage and each phase buffer switch on that ramp decides how the states share a period. A stage
  switches where its pfet switch MP3 passes the current that MN4 sinks, which is well above mid-rail
  when hot, and the buffer flipped a cold falling node only near vss, because its nfet keeper held mid
  against a weak pfet. MN4 now sinks about twice what MP4 sources, the buffer's nfet keeper is
  longer (1.1 um) and its output nfet narrower (0.59 um, to keep the fast states even). The tdc bench
  now prints the widest and narrowest slow state. Moving the buffer's threshold up with a wider input
  pfet evened the slow states further but put the fast states 4 to 18 times apart, so it was dropped.
  Under mismatch at tt the widest and narrowest slow states still reach 1376 and 701 ps in one of ten
  samples, because MN4 and MP4 are small (0.92 by 1 um). Larger devices at the same ratio would narrow
  that, at the cost of more load on vbn and ibias.

  | Condition | Widest / narrowest slow state before | After |
  |---|---|---|
  | tt, 27 C | 1440 / 607 ps | 1007 / 994 ps |
  | ss, 125 C, 1.71 V | 1438 / 870 ps | 1263 / 1090 ps |
  | ff, -40 C, 1.89 V | 1536 / 376 ps | 983 / 814 ps |
  | ff, 125 C, 1.71 V | 1048 / 668 ps | 1010 / 765 ps |
  | ss, -40 C, 1.71 V (ring alone) | 2612 / 481 ps | 1646 / 1196 ps |
  | tt, -40 C and 125 C (ring alone) | 2001 / 424, 1126 / 730 ps | 1263 / 982, 1087 / 819 ps |

- **Start-up word not a thermometer code.** The first slow increment was unreadable, so the benches now
  have lead-in cycles before the calibration windows.

- **The slow mode made the loop's settling run too costly to simulate** at B about 78: 200 cycles took
  about 25 CPU minutes. The slow mirrors now run at 0.65 of the bias diode (B about 20 at tt), and the
  counter's bits 1 to 6 became static C2MOS toggle flops with clocked keepers, so they hold through the
  longer clock-low halves at 125 C. The larger circuit ate most of the saving, and device bypass in the
  front-end runs brought the settling run to about 21 CPU minutes at tt.
- **The walk's slow reads reached only 13 of the 14 states at ff** with reads at least 4 ns apart, and the
  bench stopped. Reads 3.5 ns apart reach all 14 at tt, ss and ff.
- **The divider-lead walk reads only 8 of the 14 states at ff**, against 14 at tt and ss. The sample
  flops returned odd codes only (once a 0), one or two states behind the ring, when the window closed
  at the sample edge. With the slow states evened it reads 11, and every read decodes to the ring's
  own state, so the flops do not misread. The walk sets one window length for every cycle from a ring
  model with a constant switching lag, but at ff the ring's step from one read to the next runs from
  0.46 to 1.79 states with the phase at which the window switches (0.90 to 1.10 at tt and ss), and
  the reads land mostly in odd states. A trial walk with half-state steps and 30 reads landed in odd
  states 27 times of 31 and read only 10 states, so it was not kept. The likely cause is the edge in
  flight as the ring drops back to slow, which finishes at the slow current of its direction, so
  rising and falling outputs finish at different speeds. It is open in signoff/pending.
- **A set-point window reads 0.8 to 0.9 states more when it opens at some ring phases at ss.** Of
  sixteen windows 20 ns apart, three read 3.72 to 3.90 states above the slow count and the rest 2.86
  to 3.30, so their static phase errors run from -53.4 to +31.2 ps (tdc bench at ss on the schematic,
  signoff sim of commit dc5c3a0). It looks like the walk's step at ff that depends on the phase at
  which the window switches. The ring moves on about 20.1 states a cycle at ss, so sixteen windows
  open in only 9 of the 14 states and the means of their halves differ by 12.1 ps. Not mended.
- **The ring turns exactly twice a cycle at ff.** The slow count (20.67) and the set-point's window
  (7.3 states) add up to 28.0, and from the fourth set-point window on the ring moves on 28.00 states a
  cycle within 0.05, so every window opens at the same phase (6.3 states) and the quantisation error
  stops moving (tdc bench at ff on the schematic, signoff sim of commit dc5c3a0). In lock the static
  phase error then depends on the phase at which the ring sits, which one run does not show. Not
  mended.
- **A walk that held the window open read 14 states at ff.** Its fast reads were taken with cal_fast
  holding the ring fast, so no read saw the window close, and it counted the ring's states at the sample
  edges rather than the codes read. The walk went back to divider-lead reads counted by code.
- **The slow walk reached only 13 states at ss** after the bias block moved to its n-diffusion resistor
  (slow states near 1.16 ns). The earliest-first pick had taken reads 3.5 ns apart that left one state
  no chance clear of them. The bench now places the states with the fewest chances first and backs up
  from a dead end, and reads all 14 at ss.

## Reference receiver, bias and PFD

- **PFD windows under 100 ps disappeared** in the first window logic (NOR, compound gate, NAND), with an
  error of -42 ps at 0.1 ns. Series pfet stacks and a fan-out of three on weak pfets made slow edges. The
  PFD now uses kit flops, one XNOR stage with twin order-swapped pull-up stacks and a plain inverter taper,
  with the calibration forcing in the output stage.
- **Up-first and down-first windows differed by up to 42 ps** because of the stack order in the XNOR.
  Twin stacks with swapped order removed it.
- **A matching delay on the opening path overshot** to -30 to -50 ps and widened the dead zone. It was
  dropped, and the offset is balanced by the width of the opening nfets.
- **Bias stuck at 0.17 uA at ss and -40 C.** The start-up kick joined the mirror gate to the nfet diode,
  which put a pfet diode and an nfet diode in series. That fits inside 1.71 V when cold and forms a second
  stable state. The kick now pulls the pfet gates to vss.
- **Bias bench failed its start check under mismatch**, because two instances drew two mismatch samples.
  One instance is now ramped twice.

## Dividers and output buffer

- **div high for only 1.94 DCO periods** with two retiming flops and a 2-input NAND, because the gate's rise
  and fall delays differ. A third retiming flop and a 3-input NAND give 2.95 to 2.97 periods.
- **ADC clock duty 50.99% at ss** in the first output buffer, because the falling edge goes through a
  slower path in the chain. The third stage's pfet went from 38 to 54 um and the last from 134 to 150 um,
  giving 50.09%.
- **mmd bench took 7.5 min** with two divider instances. One instance now takes the top-frequency test and
  then the 800 MHz part from a second source.
- **div2 rise and fall delays 15.9 ps apart at ss and 125 C** once 2 fF of wire went on clk2, against
  3.6 ps without it. The weak output pull-down that balances the edges moves about 6 ps for each fF, and
  the difference swings by 23 ps between -40 and 125 C. The pull-down went from 0.60 to 0.62 um, giving
  11.3 and 12.0 ps at the two temperatures.
- **mmd bench found no third 800 MHz edge at ss and 125 C** once the wire loads went in. The edges moved
  about 5 ns later and the third fell at 321 ns, after the run's end at 320 ns. The run now lasts 330 ns.
- **mmd stops dividing at 1.92 GHz at ss**, which is 1.2 times the DCO's top at ff. At ss the DCO tops out
  at 1131 MHz, so each corner's row tests 1.2 times its own top (1.36 GHz at ss, 1.63 GHz at tt and
  1.92 GHz at ff).

- **mmd bench cost twice as much** once each corner's row ran at its own top frequency and at both
  temperatures: six runs of 63 to 75 s against three of about 70 s. Every modulus had a fixed 50 ns
  segment, where six top-frequency periods for the code and three divider periods are enough, and the
  maximum step was 10 ps. Segments are now sized in top-frequency periods, the 800 MHz part takes 70 ns,
  and the maximum step is 25 ps, half the 50 ps source edge, which moved the 800 MHz delay by 2 ps and the
  power by 0.3%. A run takes 27 to 30 s, and at ss the deck still fails at 1.92 GHz, where the divider
  stops.

## Logic

- **The half-cycle datapath missed by about 45 ns at ss** with ripple adders and a serial decode, error,
  multiply and add. Fast adders, a Booth multiply and a registered set-point term brought it to about
  -3 ns in each half, which is still open.
- **A second restructuring met the decode half but grew to 15,500 cells**, and its kept adder wires
  stalled the flow's generic ABC pass. The third version folds everything known a cycle ahead into one
  constant per bank choice, keeps each half-cycle datapath as its own synthesis block and narrows every
  sum. It has 4,800 cells and met both halves before routing, but routed wires cost up to 0.8 ns and
  left -0.26 ns at the slow corner.
- **The flow's adder mapping undid the fast adders.** ORFS's full-adder extraction rebuilds ripple chains,
  so the flow leaves ADDER_MAP_FILE empty.
- **The first whole-cycle cut missed setup by 2.08 ns at the slow corner** with 2,875 cells and a 13-minute
  flow. The filter clamped each product before adding it to the integrator, and the error register waited
  for the range check. The gain terms are now shifted first and summed with the integrator in one sum with
  the clamp flag alongside, the ring state comes from a table, and the error loads every cycle.
- **Yosys's Brent-Kung adders became ripple chains** under the flow's full-adder extraction, about 0.9 ns a
  bit at the slow corner and -5.8 ns in the filter. The flow's default mapping is kept. It meets timing at
  2,431 cells, above the 1,500 to 2,000 that the plan expected for ripple adders.
- **Detailed routing took about 7.5 minutes**, repeating the pin-access search of global routing and then
  clearing metal-1 shorts. Detailed routing now skips pin access, global routing derates metal 1 to 0.8 and
  placement density is 0.40.
- **The closed-loop logic case missed 20 ps at cycle 100** after the move to three cycles of loop delay.
  With that delay even the plan's calibrated gains keep a 1 ns step's error within 20 ps only from about
  cycle 150, so the case now checks from cycle 200. The reset gains that finding 6 of the review of the
  first landing asks for come with the sequencer.
- **The bad-read case did not test the rule for the read after a bad one**, because its corrupted read was
  448 states off and the following read failed the range on its own. It is now 56 states low.
- **The transistor loop at tt sat 23 ps off its final value for 60 cycles** once the TDC's slow states
  were evened and the bias block moved to its n-diffusion resistor. The filter dropped the fraction of
  its proportional sum, so fine moved in whole codes of 140 kHz, and the integrator's fraction changed
  nothing until it carried into a whole code. The loop then held a frequency error of part of a code
  with a phase offset of up to a quarter of an LSB (about 15 ps at kp = 2 codes an LSB), and the
  integrator took 60 cycles to carry. The settling run's 16-cycle mean settled at cycle 171, three
  cycles too late to hold for 32, so locked was 0. The filter now carries the dropped fraction into the
  next good cycle (first-order error feedback), so the mean fine code follows the filter between whole
  codes, and the model does the same.
- **The closed-loop case's worst single cycle reached 22.5 ps** after 200 cycles with that dither (16-cycle
  mean 7.0 ps, mean 0.0 ps). With the reset gains (kp 6 codes an LSB) one cycle carries the TDC's
  quantisation and the dither, so a single cycle was never the lock rule. The case now holds the
  16-cycle mean within 20 ps, as the model and loop benches do, and a single cycle within one LSB.
- **Detailed routing stopped on an antenna diode (DRT-0218)** in the whole run after the filter gained its
  dither register. The first detailed route reuses global routing's pin access, and so did the reroute
  after detailed routing's antenna repair, which had inserted two diodes with no access points. Letting
  every detailed route find its own pin access ran past the flow bench's fifteen minutes (pin access
  takes about three CPU minutes and ran three times). The first detailed route now reuses global
  routing's pin access and a hook (flow/pre_drt.tcl) makes only the reroutes after the antenna repair
  find their own: 9.1 minutes with one diode and its reroute (flow bench alone, benches/flow.py, on
  the tree of this note). A second antenna repair by jumpers after global routing, with a 20% margin on
  the ratio, found nothing to repair in two runs, so it was not kept.
- **The filter missed setup by 2.73 ns at the slow corner** once the dither's adder followed the
  proportional sum and its clamp (ss, 100 C, 1.60 V Liberty, routed; flow bench alone). The residue
  then became one more operand of the proportional sum: -0.56 ns, the adder's ripple and the clamp
  still in one cycle. The proportional sum is now registered before its clamp, which runs in the half
  cycle to the output register, and its fraction is the residue, clamped or not (the model follows):
  +0.25 ns, the worst path now the integrator's.
- **The one-product filter missed setup by 7.41 ns at the slow corner** (flow bench alone, 2,591 cells).
  The mantissa product was summed into a binary number and then scaled by five and added into a
  35-bit integrator, so two carry chains ran in series. The four partial products of the shifted
  error now go straight into both sums, as the two-product filter's did, the integrator keeps 19
  fraction bits with the shifted error taken in steps of 16, and its top five bits only step by one,
  chosen by the carry of the low 26-bit sum. A saturation bound that followed the shift put its
  decode in front of the barrel shift, so the bound is fixed at 256 LSB and, from shift 9 up, an error
  out of the product's reach is found beside the product and pins fine at an end with the integrator
  held. The flow bench then gave +0.300 ns setup and +0.113 ns hold slack, no routing violation and
  2,502 cells.
- **Lock came only after the 1,500-cycle track limit at twice ff's fine gain** on the reset gain code
  (the gain override holding it), at cycle 3,252 against the closed-loop case's 2,600. First lock
  started from fine 896, where the coarse gain left it, and was still pulling in when track began with
  the phase about -1.5 ns off. The narrow track range then rejected almost every read, fine held its
  code, and four rejected reads in a row count as a loss of lock only once lock is declared, so nothing
  left track until its limit. Fine now goes back to 512 while the coarse product is formed, and the
  same start enters track within 10 ps of its lock point and locks at cycle 1,343 (logic bench, RTL
  around the model's plant). Four rejected reads in a row now also end track before lock, so a loop
  that enters track off its lock point no longer waits for the track limit.

- **The RTL's TDC calibration held cal_slow high through the fast stretch**, as the model's sequencer
  did, and the model's plant let cal_fast override it. pfd_window gives neither line priority: its
  cal_slow pull-down fights the cal_fast pull-up, the window sat at 0.84 V, and four calibrations at ss
  read G_full 22.4 against about 257 (tdc_repeat bench, schematic), which the sequencer would refuse
  with `cal_fail` at every start. No transistor bench had held both lines high before. The sequencer now
  drops cal_slow while cal_fast is high, which read 255.9 in all four calibrations on the same deck, and
  a model test holds the two lines apart.

## Loop bench

- **The logic in d_cosim lost a reference edge now and then.** ngspice printed 'time reversal in Icarus
  Shim VPI' and 'XSPICE time is behind vtime' about 590 times in every settling run, and in some runs
  the word log skipped a reference edge, so one increment spanned two periods and kicked the loop by
  150 to 220 ps (tt at 1456 ns in every whole run of this tree, and ss at 3196 ns with a DCO bias change
  that is on a branch, where the loop then did not hold for its last 32 cycles). d_cosim cannot step
  back. With a 1 ps output delay every divider edge from the Verilog DCO model cut ngspice's step short,
  and when that cut failed the Verilog ran ahead of ngspice. The settling deck now gives d_cosim an
  output delay of 100 ps, the run's largest step, so every output waits for the end of its step, and
  the script moves the first divider edge 100 ps earlier to keep the 1 ns step. In the whole runs with
  this change (this tree, and the branch with the DCO bias change) no settling run printed either
  message or lost an edge.
- **The model led the ff settling run by two cycles**, so step_error_pct read 26.2% at ff (largest gap at
  cycle 9: run 768.5 ps, model 513.4 ps from the set-point). The model took the first good read at edge 2,
  as the RTL's came at tt and ss, but at ff the decode learned its bank offset only at edge 4, where the
  ring then stood. The bench now starts the model at the run's own first good read: 3.5% at ff from the
  same run's logs.
- **The behavioural divider's first edge came 1 ns late.** XSPICE code models default to a 1 ns output
  delay, d_cosim included. Every bridge and the d_cosim model now set their delays.
- **A behavioural DCO that toggles every half period made the settling run twice as slow**, because each
  Verilog event is a breakpoint for ngspice. The model now integrates the DCO's phase between code
  changes and divider edges, so it wakes only a few times a reference cycle.
- **The settling run overshot by up to 800 ps and rang for 30 cycles** at tt. The first three windows
  after the step were not read (the bank offset was not yet learned), windows under about 100 ps read as
  none (the PFD's dead zone and the ring's switching lag), and the PI gains leave about 45 degrees of
  phase margin with the two-cycle loop delay.

- **The logic stayed unknown in the ten-cycle run.** Its reset source was low from time zero, so the
  logic saw no falling edge, and a source that starts high left the codes unknown at the operating point,
  where they reached the DCO at mid-rail and the run stopped with "timestep too small". The Verilog bench
  top now asserts reset itself at time zero, and the DCO's kick `.ic` moved above `.control`, where
  ngspice had ignored it.
- **The loop's TDC calibration failed at ss.** The bank offset was learned only at S' = 3 or 10, and with B
  about 58 the slow-mode samples never landed there. It is now learned at S' = 2 to 5 and 9 to 12.
- **B rounded to a whole state moved the lock point** by up to half an LSB (about 30 ps). The logic now
  holds B in sixteenths of a state.
- **The fast ring read 5% slow with a 40 ps maximum step** against a 10 ps one (G_full 345 against 365 at
  tt), and 11% slow with 50 ps. With `trtol=1` a 200 ps maximum step reads within 0.5% of the 10 ps run at
  1.6 times the CPU of the 40 ps one. Every loop deck now uses `trtol=1`.
- **The ten-cycle run drifted 35 ps a cycle.** The DCO takes about four reference periods to settle from
  the operating point, and it runs about 0.2% slower once the reference and the TDC are running than in a
  run with the reference held low. The bench now measures the steady period before the run and corrects
  the preset fine, and judges the correction from how the drift follows the fine codes rather than from the
  error alone.

- **The ten-cycle run's DCO started 1.4% fast and drifted for about 100 ns.** The bridges from the
  logic give half supply at the operating point, so the DCO's operating point had every code bit at half
  supply, and the fine DAC's reference diode (0.42 um wide, a few uA) took about 100 ns to come back once
  the codes reached their levels. Three warm cycles and a whole-deck alignment run were spent on it. The
  operating point now holds each code buffer's output at its preset level.
- **The loop's operating point failed at ff.** Gmin and source stepping both failed on the whole loop
  (each half alone converged), and the transient fallback started the bias block near zero current, so
  the DCO ran 12% slow for the first 100 ns and the alignment run ended early. A 1 Tohm shunt on every
  node (`rshunt`, under 2 pA) gives the dynamic flops' floating nodes a DC path, and the operating
  point now converges by gmin stepping.
- **The divider started half a division apart in two decks.** The divider's flops have more than one
  state at the operating point, and the solver found a different one in the alignment run than in the
  ten-cycle run, so the reference was placed 10 ns off. Each flop now starts with its q low in both.
- **At ff the settling run never holds within 20 ps.** The loop ends in a limit cycle of about 25
  reference cycles, with fine walking between 443 and 446 and the error between -72 and +7 ps, so the
  16-cycle mean swings from -4 to -47 ps. The TDC's LSB is 47 ps there and each fine code moves the
  divider 5 ps a cycle (199 kHz a code, twice the plan's 100 kHz), and the simulation has no noise to
  dither the TDC's quantiser. The cause was the slow ring's alternating states (TDC notes). With
  them evened the ff settling run settles in 2.34 us and ends -23.1 ps from the set-point, with the
  error between -32.5 and -2.5 ps over the last 48 cycles and fine at 444 to 445.
- **The reference was placed 100 ps late.** The runs placed the reference edge from the receiver's delay
  measured at the pad, but the 50 ohm source into the 2 pF pad adds about 100 ps before it. The
  calibration run now measures the delay from the source as well, and both runs place edges with it.
- **At ss every window read the divider 18.7 ns early** in the settling run after the DCO's and the
  TDC's second cuts, so the loop drove fine to 0 and slipped cycles. The PFD left its operating point
  one divider edge ahead: the first reference edge cleared both flops, the divider edge 1.3 ns later set
  DN, and DN then stayed up until the next reference edge in every cycle. The loop decks now start both
  PFD flops cleared (`.ic` on up and dn), and the first reads at ss are 34 to 35 states, as the window
  asks.
- **The model bench at ff did not finish within its ten minutes** in the whole run of 2026-12-21 on the
  last tree, with the eight sign-off jobs and a helper's flow sharing the eight cores. Alone it takes 5.7
  CPU minutes there, of which the DCO noise runs are about 1.5, against the plan's 5. Not mended: the
  bench needs to be shorter by count, not a longer time-out.

## Loop model

- **The plan's loop gains counted one cycle of delay too few.** The figures of 2.0 MHz, 61 degrees and
  0.65 dB at kp g_p = 0.12 assume that fine moves three cycles after the edge whose phase it reads. The
  window of edge k is sampled at edge k + 1, so the RTL moves fine at edge k + 4, and the same gains
  give 2.24 MHz, 54 degrees and 0.84 dB, and 2.67 MHz with 1.51 dB at a 16% gain error, over both
  limits. The transistor settling run at tt shows the four cycles. Not mended yet: the loop bench's
  targets are unchanged, and kp g_p = 0.11 with ki g_p = 0.0011 would give 1.99 MHz and at most
  2.42 MHz and 1.03 dB over a 16% gain error (doc/loop_model.md).
- **The model does not show the ff limit cycle.** At the ff codes the noise-free model settles with a
  ripple of about 20 ps from the two quantisers, where the transistor run cycled from -72 to +7 ps
  over about 25 cycles. A TDC quantiser without its residue gives the same period in the model, so
  the TDC's shaping near the lock point is the first suspect. Open until the ff run's reads are looked
  at.

- **The slow-count refresh moves the lock point by about 20 ps.** In track the sequencer reads one
  forced slow cycle every 256 and moves B by a quarter of its difference from that read. The read is a
  whole count (19 or 20 states for B = 19.5 at tt), so B wanders by about 0.2 state rms and the lock
  point by about 11 ps rms. In the model bench at tt the 16-cycle mean then swings over 24 to 43 ps
  after lock, and settle_us reaches 44 to 49 us for one of four starting phases, against 40 us. A one-off run
  of the same model without the refresh settled in 19.1 to 20.4 us from twelve starting phases, with a
  spread of 6 to 7 ps, and with a weight of 1/16 in 19.2 to 30.9 us with a spread of 14 to 28 ps. Not
  mended, since the refresh is the logic's. A smaller weight, or an average of several forced reads
  before each update, is the likely fix, and the model (model/sequencer.py, REFRESH_SHIFT) can try one
  before the RTL changes.

## Benches

- **A failed `meas` kept its old value** and would have printed a stale figure. Every measure is set to a
  sentinel first and checked before anything is printed.
- **`meas ... fall=k td=t` counts only the falls after td**, so it ran past the end of the run. It is now
  `fall=1 td=t`.
- **ngspice stopped with "timestep too small"** at a source breakpoint with a 5 ps step and the default
  maximum step. The maximum step is now set explicitly.
- **Loop decks took 30 s to read their models.** A deck run outside the sign-off folder had no
  .spiceinit, so ngspice checked every model. The loop bench writes the same settings next to its decks.
- **Kicks with no charge read an ISF of up to 2.7.** The DCO's period still drifts by about 0.1% over
  the first few hundred nanoseconds after start-up, most likely while the fine DAC's reference node
  (about 3.5 pF of mirror gates on a few uA) settles, and a fit with a fixed period turned that drift
  into a shift at every kick. The fit now carries a tenth-order polynomial drift, pinned down by the
  crossings between kicks, and kicks with no charge read at most 0.04.
- **Kicks into the DCO's ibias input read -35 to -52**, against a flat ISF on pbias and nbias, with a
  wide spread from kick to kick. That node also drives the DAC's reference mirror, whose recovery we
  estimate at about 50 ns, far longer than the fit's window. Only pbias and nbias take kicks now, and
  the noise of the bias block and the DCO's mirrors reaches them through `.noise` at each offset, with
  the slow node's filtering in it.
- **The divider check saw a runt on an unloaded divider.** The model bench's first divider run at ss
  left mmd's output unloaded, and 1.8 ns after each rising edge the output dipped to 0.83 V, below half
  the 1.71 V supply, so the second edge counted was the runt and the ratio read 0.98. With the PFD and
  the logic's clock buffer as load, as in the loop, the dip stays at 0.63 of the supply. The bench now
  loads the divider so, takes its edges at a quarter of the supply and prints the lowest level of the
  high phase.
- **The loop bench counted only the last DCO deck's CPU.** Each deck of the same name overwrote the
  time of the one before, so the seven DCO decks of the fit were printed as one. The times now add up.
- **The tdc bench took 139 to 178 CPU s** against its 2 minutes, nearly all at the 40 ps maximum step
  (about 28 points a ns). The lead-in lost its fifth read (the bank offset was learned at the first or
  second read at every corner), the slow and fast calibration reads came 10 ns apart, and one of the
  set-point's two settling windows went (in the old deck the first window after the slow calibration
  read 0.2 to 0.4 states more than the rest at tt and ff, and the second no more than the rest differ
  among themselves). The sign copy's lead moved to the second fast read, so the main chain no longer
  reads a divider-first window, which the tdc_walk bench covers. The deck is now 160 ns long. Set-point
  windows 10 ns apart were tried and dropped: a window reads about 0.8 states more after 20 ns of slow
  running than after 10 ns at ff, which moved the static phase error by 37 ps.
- **The bias bench kept the old DCO bias ports.** The bias bench loads the bias block with the DCO's own
  bias leaf, and that instance still had the port list from before the gate filter, so every run of the
  clean-clone sign-off of commit b70c810 stopped with "Too many parameters for subcircuit type dco_bias"
  and bias_start gave no value. The load now takes the leaf's new ports with filt_fast low, and
  bias_start is met at tt, ss and ff at -40 and 125 C (signoff sim of each corner).
- **The dco_noise bench stopped on the band bank's resistors.** The kit's xhigh poly body is silent in
  `.noise`, so the bench adds each body's noise and refused a resistor whose added noise read zero. The
  plate-hold resistors sit between vdd and a plate whose far side is a held ring node, so neither their
  heads nor their body reach the output. A resistor whose heads give no noise at the output is now
  accepted as reaching nothing, and one whose heads do still needs its body's noise.
- **The spread of the set-point windows came from the time step.** With the default truncation
  tolerance and a 40 ps maximum step the windows at tt read 4.65 to 5.28 states above the slow count,
  and three of them gave -49.3 ps. With `trtol=1` and a 100 ps maximum step, the loop's control,
  sixteen windows at tt read 5.53 to 5.63 states above it, their errors run from -38.2 to -30.0 ps
  (mean -32.7 ps, halves 0.4 ps apart) and G_full reads 333.4 against 325.4. On the same deck at tt,
  `trtol=3` took 58% of the CPU but moved the window at the PFD by 14 ps and the mean to -21.8 ps,
  with windows from -34.3 to -10.1 ps, and device bypass took 73% of the CPU but moved three windows
  by 6.6 to 9.3 ps and parted the halves by 4.9 ps. Every deck that holds the front end now takes its
  step control from benches/front_end_step.spice. Set-point cycles of 10 and 20 ns in turn at ff, with
  `trtol=1`, read 14.8 ps apart, so the windows keep the whole reference period.
