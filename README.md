# MAYRO

MAYRO is an all-digital PLL on SKY130 that clocks our receiver's pipelined ADC at 300 to 400 MHz from a
50 MHz CMOS reference. A three-stage current-starved ring DCO runs at N times the reference (N = 12 to 16,
600 to 800 MHz). Its ring is starved from one side: pfet units on an RC-filtered gate feed the ring's rail,
and the fine DAC's units under the same gate are steered between the rail and a dummy, so the bias chain's
noise is filtered at 2 kHz while a code step reaches the ring at once. A TSPC divide-by-two gives the ADC
clock its 50% duty cycle, and a tapered buffer drives the ADC's clock tree. The phase detector is a switched-ring-oscillator TDC: a seven-stage ring that runs
fast through the window between the reference edge and the divider edge and slow outside it, so its phase
carries over from one reference cycle to the next and the quantisation error is shaped to first order.
The loop filter and control are synthesised SystemVerilog clocked by the reference.

```
ref_in --> refrx --ref--+--> pfd --win,sgn--> tdc_core --> tdc_count --TDC word--> logic (clk = ref)
                        |     ^ div                                               |  |
                        |     +---------------- mmd (12..16) <------+             |  | band[4:0] fine[9:0]
                        +--> sample clock, logic clock              |             |  | n[4:0] cal_fast cal_slow filt_fast
bias --ibias--> dco, tdc_core                                       +-- dco <-----+--+
                                                                          +--> div2 --> outbuf --> adc_clk
```

## Results

Every figure is on schematics with junction areas and estimated wire loads (no block is drawn yet, so
nothing is extracted), and the model rows come from the loop model fitted to those schematic blocks at
each corner. Every row comes from the whole `signoff run` of commit 38eb3a8 on 2026-12-22 (`.ci/run` on
a clean clone with an empty HOME), which ended SIGNOFF OPEN: two rows are missed and the TDC fault is not
counted as caught, and all three stand in signoff/pending. Rows not yet met stand there with their
reasons.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| DCO lowest frequency | at most 600 MHz | 377 / 483 MHz | 325 / 409 MHz | 430 / 552 MHz | dco bench, -40 / 125 C, schematic |
| DCO highest frequency | at least 800 MHz | 980 / 1170 MHz | 924 / 1080 MHz | 1024 / 1228 MHz | dco bench, -40 / 125 C, schematic |
| Band overlap | at least 25% | 82 / 83% | 78 / 79% | 86 / 87% | dco bench, -40 / 125 C, schematic |
| Fine span (own row) | at least 12% of f | 18.0 / 15.7% | 17.7 / 15.2% | 18.0 / 15.8% | dco bench, -40 / 125 C, schematic |
| DCO fine step, tail 20 ns after a 16-code step (own row) | at most 2% of the step | 0.87% | 1.64% | 0.28% | dco_step bench, schematic |
| DCO step when filt_fast falls (own row) | at most 1 fine code | 0.28 | 0.35 | 0.43 | dco_step bench, schematic |
| DCO start from a supply ramp, error at 1 us (own row) | at most 0.1% | 0.051% | 0.095% | | dco_start bench, ss at 125 C with high R, schematic |
| DAC 511 to 512 carry, 10 mismatch samples at tt (own row) | above 0 LSB | -1.06 to +1.74 LSB (sample 3 below 0, missed) | | | dco_dac bench, schematic |
| filt_fast high against low, 10 mismatch samples at tt (own row) | at most 1 fine code | at most 4e-5 codes | | | dco_dac bench, operating points, schematic |
| ADC clock duty cycle | 48 to 52% | | 50.1 to 50.9% (10 mismatch samples) | | clkout bench, schematic |
| div2 rise minus fall delay (own row) | at most 15 ps | | 11.3 / 12.0 ps, -40 / 125 C | | clkout bench, schematic |
| Reference receiver hysteresis (own row) | at least 100 mV | 601 mV | 524 mV | 645 mV | refrx bench, schematic |
| PFD reset pulse (own row) | at least 150 ps | 530 ps | 709 ps | 396 ps | pfd bench, schematic |
| Bias start-up from a ramp (own row) | starts | yes, -40 / 125 C | yes, -40 / 125 C | yes, -40 / 125 C | bias bench, schematic |
| Divider, N = 12 to 16 at 1.2 times the DCO's top (own rows) | divides | yes at 1.63 GHz, -40 / 125 C | yes at 1.36 GHz, -40 / 125 C | yes at 1.92 GHz, -40 / 125 C | mmd bench, schematic |
| DCO phase noise at 1 MHz near 800 MHz (estimate) | at most -97 dBc/Hz (jitter budget) | -108.5 dBc/Hz | -108.9 dBc/Hz | -107.3 dBc/Hz | dco_noise at the lock codes, inside the model bench, schematic |
| DCO flicker corner (estimate) | at most 300 kHz (jitter budget) | 157 kHz | 88 kHz | 189 kHz | dco_noise at the lock codes, inside the model bench, schematic |
| Static phase error from the set-point (divider edge T_ref / 64 = 312.5 ps after the reference edge at the PFD), nominal, 16 windows (spread) | within 50 ps | -32.7 ps (0.4 ps) | +9.2 ps (12.1 ps) | +5.1 ps (1.5 ps) | tdc bench, schematic |
| Static phase error from the set-point (divider edge T_ref / 64 = 312.5 ps after the reference edge at the PFD), 10 mismatch samples at tt | within 50 ps | -25.0 to +37.5 ps (spread 0.1 to 9.6 ps) | | | tdc bench, schematic |
| Static phase error spread, first against last eight windows | under 5 ps (plan) | 0.4 ps nominal, 0.1 to 9.6 ps in mismatch (over 5 in samples 6 and 8) | 12.1 ps | 1.5 ps (windows open in 2 ring states) | tdc bench, schematic |
| TDC LSB, T_ref / G_full (own row) | at most 90 ps | 60.0 ps | 77.3 ps | 47.2 ps | tdc bench, schematic |
| TDC sign, divider 67 to 117 ps ahead at the PFD (own row) | reads a lead | 1 | 1 | 1 | tdc bench, schematic |
| TDC at ff, 1.71 V and 125 C, bad reads (own row) | none | | | 0 (B 18.7, sign 1; -21.6 ps) | tdc bench at the fast-hot crossing, schematic |
| TDC DNL, fast states (stretch) | at most 0.3 LSB | 0.06 nominal, 0.15 to 0.34 in mismatch | 0.01 | 0.09 | tdc bench, schematic |
| TDC slow count B | | 20.7 | 17.3 | 20.7 | tdc bench, schematic |
| TDC slow states, widest / narrowest | | 995 / 969 ps nominal, up to 1348 / 728 ps in mismatch | 1249 / 1076 ps | 1053 / 869 ps | tdc bench, schematic |
| TDC bad reads, walked sample instants (own row) | none | 0 | 0 | 0 | tdc_walk bench, schematic |
| Ring states reached by the walk, slow / divider-lead (own rows) | 14 each | 14 / 14 | 14 / 13 | 14 / 12 | tdc_walk bench, schematic |
| Lock on transistors (both runs) | locked = 1 | 1 | 1 | 1 | loop bench, see below |
| Settling run, 1 ns step | settles within 20 ps and ends within 50 ps of the set-point | 2.22 us, ends -38.1 ps from it | 2.32 us, ends -23.1 ps from it | 2.04 us, ends -23.1 ps from it | loop bench, settling run (transistor front end, behavioural DCO) |
| Model against the transistor loop, 1 ns step | at most 20% | 4.56% | 3.69% | 3.99% | loop bench, settling run beside the model, schematic |
| Reference spur | at most -35 dBc | -72.3 dBc | -68.3 dBc | -66.7 dBc | loop bench, ten-cycle run (all transistors) |
| Supply power in lock | at most 22 mW in all | analog blocks 7.47 mW, logic 10.5 mW at the slow Liberty corner (1.60 V), which understates the typical corner; the total at the typical corner is not yet shown | analog blocks 7.22 mW | analog blocks 7.51 mW | loop bench, ten-cycle run (all transistors), for the analog blocks; the logic's power is the flow bench's estimate at the slow Liberty corner with OpenSTA's default activity |
| Loop bandwidth after gain calibration | 1.4 to 2.6 MHz | 1.86 MHz | 2.06 MHz | 2.00 MHz | model bench, model fitted to the schematic blocks |
| Peaking after gain calibration | at most 1.5 dB | 0.78 dB | 0.78 dB | 0.78 dB | model bench |
| Settling from reset, 16-cycle mean within 20 ps | at most 40 us | 27.4 us | 26.8 us | 28.6 us | model bench, latest of 16 starts over 10,000 cycles (medians 26.0, 26.4 and 27.8 us) |
| Reset to lock (own figure) | | 31.1 us | 30.4 us | 31.8 us | model bench, latest of 16 starts |
| Integrated jitter, 10 kHz to 20 MHz (estimate) | at most 15 ps (stretch 11 ps) | 4.30 ps | 3.56 ps | 5.33 ps | model bench with the DCO's measured device noise at its seven offsets |
| Parts of the jitter: DCO / TDC / fine code with its dither (estimate) | | 3.85 / 1.79 / 0.90 ps | 2.55 / 2.35 / 0.79 ps | 5.05 / 1.41 / 0.95 ps | model bench |
| Logic bench | no failure, at least 6 cases, no unknown output | 0 failures, 20 cases, 0 unknown | | | logic bench (cocotb and Icarus) |
| Logic flow: setup / hold slack, routing violations | at least 0 ns / 0 ns, none | +0.476 / +0.121 ns, 0 (5,346 cells, 10.5 mW) | | | flow bench, slow and fast Liberty with a 5% derate |

The loop locks with the divider edge T_ref / 64 (312.5 ps) after the reference edge at the PFD, by
design, and the static phase error is the lock point's deviation from that set-point. It is the mean
over sixteen set-point windows, each read from the ring's own edges. The windows come 20 ns apart after
one settling window, as in lock, so the ring's phase carries over from each to the next. The bench
prints the spread beside it, the size of the difference between the means of the first and the last
eight windows, and the number of ring states in which the windows open. At tt the windows' errors lie
within -38.2 to -30.0 ps and the halves agree within 0.4 ps, although the windows open in only 7 of the
14 states. At ss a window that opens at some ring phases reads 0.8 to 0.9 states more than the rest, so
the halves differ by 12.1 ps, and at ff the ring turns almost exactly twice a cycle, so the windows open
in only 2 of the 14 states (doc/failures.md, signoff/pending). The three-window figures of earlier runs
(-49.3 ps at tt) came from the default truncation tolerance, under which the windows at tt read 4.65 to
5.28 states above the slow count. The DCO tuning curves are in doc/dco_tuning.png and the lock transient
of the settling run at tt in doc/lock_transient.png, both from the clean-clone sign-off of commit
b70c810, whose circuits are those of this tree.

The model bench runs the loop model from reset through the sequencer's TDC calibration, band search,
first lock, gain calibration and settle, with the model fitted to the transistor DCO, divider and TDC at
its corner. doc/loop_model.md has its figures by corner and start, how the model compares with the
plan's figures, and doc/loop_noise.png shows the phase noise by source for the measured DCO at tt, from
the model case that the model bench wrote in that run (committed as tests/cases/measured_tt.toml).

The DCO's second cut moved the bias block to an n-diffusion resistor, which holds the bias current within
18 to 23 uA over every corner and temperature, and the TDC's second cut evened its slow states.

The DCO's phase noise is an estimate, because ngspice's devices are silent in transient. The dco_noise
bench kicks the running DCO with 10 fC charges (about 1% of q_max) at 12 phases on a ring node and at 5 on
the ring's current-fed rail, which gives each node's impulse sensitivity. It then runs `.noise` with the
ring nodes, the rail and the slow nodes held at 24 points of the cycle, which gives each device's noise
current into the ring node and the rail, thermal and flicker apart, and Hajimiri's sums give L(f). The output buffer and the tap inverters
are left out, because their noise moves the edges at dco_out without building up in the ring's phase.

The slow nodes (SLOW_NODES in the bench) take no kicks, because a node that recovers over many cycles
reads as a wrong sensitivity or none. Each is instead held by a source and stepped by 4 mV either way in
a short transient, which gives its frequency gain Kv in Hz/V. With the ring held, `.noise` of the sum of
Kv times each slow node gives their frequency noise S_f together, with their correlation, and
L(f) = S_f / (2 f^2). Each device keeps its own part through both paths. The body of the kit's poly
resistors is behavioural and silent in `.noise`, so where one shows only its heads on the slow path, the
bench reads its resistance from a copy of it at 1 mV and adds that resistance's thermal noise across the
body. With `--at kick_slow=1` the slow nodes take kicks as well and the bench prints both paths' figures
for them, which is a fair check only while those nodes recover within a few cycles. On the DCO before the gate filter, with pbias and
nbias as the slow nodes, at tt (band 21, fine 482, schematic) that run gave -78.66 dBc/Hz at 1 MHz from
the two lines by their kicks and -77.82 dBc/Hz by their frequency gain, about 0.85 dB apart.

The DCO's ring is fed from one side: pfet source units on a filtered gate (pgate) feed a shared rail
(vring), and the inverters sit between the rail and vss. pgate is the only slow node, and the bench
takes it by its frequency gain. The gate filter (1.3 MOhm of xhigh poly and about 60 pF at tt) puts its
corner near 2 kHz, and the fine DAC's units sit under the same gate and are steered between the rail and
a dummy. The table gives the dco_noise bench on schematics at codes near 800 MHz, with the filter
resistor's body noise added as above. The tree before the filter gave -78.7, -81.9 and -73.2 dBc/Hz.

| Corner | Codes | f | L(1 MHz) | Flicker corner | Through pgate | Kv of pgate | R1 |
|---|---|---|---|---|---|---|---|
| tt, 27 C | band 24, fine 628 | 800.0 MHz | -108.4 dBc/Hz | 146 kHz | -117.4 dBc/Hz | -4.29 GHz/V | 1.29 MOhm |
| ss, 125 C | band 25, fine 534 | 803.0 MHz | -109.0 dBc/Hz | 82 kHz | -120.8 dBc/Hz | -2.95 GHz/V | 1.48 MOhm |
| ff, -40 C | band 26, fine 553 | 801.3 MHz | -107.3 dBc/Hz | 190 kHz | -114.8 dBc/Hz | -5.93 GHz/V | 1.10 MOhm |

At every corner the largest part is the base source's own drain noise (MB, -111.2, -112.1 and -110.1
dBc/Hz thermal), then stage 1's pull-down and pull-up as the ring's share, then R1's body through pgate
(-119.7, -122.3 and -117.2). The flicker corners are lower than the kick path alone gives (318 kHz at
tt, with pgate left free), because the filtered path's thermal part rises as 1/f^4 below 1 MHz. The loop
model takes the bench's phase noise at its seven offsets (10 kHz to 10 MHz) and follows them, so that
slope is integrated.
doc/attempts/dco_phase_noise.md has the design, each attempt with its figures, the start step and the
fine step's tail.

The model cases in tests/cases/dco_cut2_*.toml hold the DCO's figures from before the gate filter, with
each corner's fine step and the gain code for kp g_p = 0.11. With the filter's first-order dither the
fine step leaves white phase error and costs 0.94, 0.87 and 1.63 ps at tt, ss and ff on those cases
(2.86, 2.59 and 4.92 ps if it were plainly truncated; doc/loop_model.md), and the model bench of the
clean-clone run gives 0.95, 0.44 and 1.41 ps on its own fits, inside the jitter budget's 1.5 ps.

## Using it

Two commands cover the daily work:

```
make loop CORNER=tt    # the closed loop on transistors at one corner, with its figures
make test              # unit tests, then `signoff run` on every configuration in signoff/
```

`make netlist` turns the xschem leaf cells into SPICE under build/netlist/, and the other targets call it.
The leaf schematics are the sources, and each device's note gives the reason for its size. `make logic` runs the
cocotb bench of the logic, `make flow` the OpenROAD flow, `make model` the loop model at one corner
(by default the measured tt case, tests/cases/measured_tt.toml, so it prints this tree's jitter;
`MODEL_CASE=tests/cases/budget_tt.toml` gives the jitter budget's DCO), `make model-doc` rewrites the loop model's result tables
from it, and `make plots` remakes the PNG plots in doc/.

The project needs these tools on the path: ngspice (with XSPICE and d_cosim), xschem, Icarus Verilog,
Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, the sky130A kit in `$PDK_ROOT`, Python 3 with
the packages in requirements.txt, and `signoff`, the sign-off tool that judges every row of the
specification. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A last line of
`SIGNOFF OPEN` means that everything that failed stands in signoff/pending, which lists every figure not
yet met and every part not yet built.

## Layout of the tree

| Folder | Holds |
|---|---|
| xschem/ | leaf cells, one a file |
| spice/ | hand SPICE above the leaves, one block a file |
| rtl/ | SystemVerilog of the logic |
| benches/ | ngspice decks and bench scripts |
| model/ | the sampled z-domain loop model |
| measure/ | phase error, duty cycle, spur and TDC measurement code |
| flow/ | OpenROAD configuration and constraints |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, the cocotb bench of the logic, model cases (cases/) and planted faults (faults/) |
| doc/ | datasheet, design review, failure notes and plots |

## Verification

`make test` runs the unit tests (the measurement code, the decode, the model and the benches' helpers) and then
`signoff run signoff/mayro.toml`. The configuration lists every leaf cell and the benches below; the
locked limits file holds the corners (tt 1.8 V 27 C, ss 1.71 V 125 C with high R and C, ff 1.89 V -40 C
with low R and C) and every row of the specification.

| Bench | What it runs |
|---|---|
| dco | the DCO fed by the bias block (its TDC output into the tdc_core bias leaf), with a kit-inverter load equal to mmd and div2, every band at fine 0 and 1023, at -40 and 125 C |
| dco_step | the DCO as in the dco bench at the band nearest 800 MHz: a 16-code fine step (512 to 528) and a fall of filt_fast, each compared window by window with a run that starts at the final code from its own operating point, with the filtered gate held until the ring runs |
| dco_start | the DCO and the bias block from a 100 ns supply ramp with filt_fast high at band 16, fine 512, against a run from the operating point read at the same time (1 us), at tt and ss |
| dco_dac | the fine DAC's current into the ring's rail, held at its mean running voltage, at fine 0, 511, 512 and 1023, in 10 mismatch samples at tt |
| tdc | the TDC front end (`tdc_front_end`: refrx, bias, pfd, tdc_core, tdc_count and the logic's clock-root buffer) with the logic's flop inputs and the DCO's bias input as load: slow and fast calibration, one settling and sixteen set-point windows 20 ns apart, and a sign copy with the divider first, at every corner, in 10 mismatch samples at tt, and at ff, 1.71 V and 125 C |
| tdc_walk | the same front end with the sample instant walked across all 14 ring states in slow and in divider-lead mode, each walk with a carry through bits 0 to 6 |
| clkout | div2 and outbuf into the ADC clock tree (0.2 pF, 100 ohm, 0.8 pF and a kit clkbuf_16) at 800 MHz |
| refrx, bias, pfd, mmd | one block each, for the project's own rows |
| tdc_repeat | the tdc bench's front end through four fast calibrations, each from a different ring phase, with cal_fast timed as the sequencer times it. No row reads it, so `signoff run` skips it |
| dco_noise | the DCO at given codes (`--at band=B --at fine=F`), fed by the bias block: impulse sensitivity, the bias lines' frequency gain and device noise, as above (`--at kick_slow=1` kicks the bias lines too, for the check of both paths). No row reads it, so `signoff run` skips it; the model bench calls the same function at its lock codes |
| model | the DCO, divider and TDC at the corner, then the loop model from reset (below) |
| loop | the block fits at the corner, the settling run and the ten-cycle run (below), and the model beside the settling run |
| logic | the cocotb bench of the RTL and the Icarus reset test |
| flow | the stock OpenROAD flow on sky130hd at the slow and fast Liberty corners with a 5% derate |

The tdc deck prints its own run time as the last line of its log, through ngspice's `rusage`, and the
post script prints it as `run_s`. This ngspice build has no getrusage, so the line gives the elapsed
time of the run, which is its CPU time on one thread. The deck reads 27 samples in 420 ns of simulated
time with about 12,400 time points at tt, where the three-window deck read 14 in 160 ns with 4,500 to
4,800. In CI the bench runs 14 times: 10 mismatch samples at tt, one run at each corner and one at ff,
1.71 V and 125 C. Its run times are given with the CPU time of the whole run below.

The tdc_repeat bench checks that G_full repeats when both end points are read with the ring slow. It
raises cal_fast on the falling reference edge after one sample and lowers it on the falling edge 32
cycles later, as the sequencer's flop does, and takes G_full as the sequencer does, from 33 reads less 33
B. Four such stretches are parted by 3, 4 and 5 slow cycles, so each starts at a different ring phase
(P of 1359, 884, 427 and 1780 in the first run below). On the schematic at ss (1.71 V, 125 C):

```
signoff sim signoff/mayro.toml tdc_repeat --corner ss --at slow_held=1
signoff sim signoff/mayro.toml tdc_repeat --corner ss
```

| cal_slow over the fast stretch | G_full, four calibrations | Spread | Window while fast | CPU |
|---|---|---|---|---|
| held high, as the first RTL sequencer held it | 22.38, 22.41, 22.41, 22.38 | 0.14% | 0.84 V | 627 s |
| lowered on the same edges as cal_fast, as the sequencer now does | 255.9 each | none | 1.71 V | 752 s |

Both runs agree within the 1% that the design review's test asks for. The four decoded spans of 33
reads differ by at most one state, and B is the mean of every read with no fast time in it (17.18
states in both runs).

The first row is not a working calibration. With cal_slow and cal_fast both high, pfd_window's
cal_slow pull-down fights its cal_fast pull-up, the window sits at 0.84 V, and the ring runs at about
2.3 times its slow rate instead of fast, so the sequencer would refuse the G_full and set `cal_fail`.
The loop model's plant let cal_fast override cal_slow, which the circuit does not, so neither the model
nor the logic bench saw it. The sequencer now drops cal_slow while cal_fast is high (the second row),
and G_full is then within 0.3% of the 256.7 that the tdc bench reads at ss (its 77.9 ps LSB above).
The second row was run as `--at slow_release=1` before that timing became the bench's default, and the
default run on commit f8b6188 gave 255.9 in all four calibrations again (904 s of CPU). With the one front end and its
step control (commit dc5c3a0) it gives 258.8 in all four, within 0.1% of the 258.7 that the tdc bench
reads at ss, in 1,600 CPU s. The resolution of either run is one state in 32 cycles, 0.012% of G_full.

A run with every analog block as transistors until settled would take far more than 30 minutes a corner,
so the loop bench makes the two runs that the specification allows. Before them it fits a behavioural DCO
to the transistor DCO at that corner (the band that puts 800 MHz nearest mid fine, f at five fine codes,
scaled by one point measured with the real mmd and div2 as load), measures B and G_full with the
transistor front end in a calibration run (twelve slow cycles, then four fast), and sets the PI filter's
one gain code from the plant gain g_p = G_full K / f that these give, for kp g_p = 0.11. The filter takes
ki as kp (5/8) 2^-6, so ki g_p is about 0.00108.

- The settling run has refrx, bias, pfd, tdc_core and tdc_count as transistors, the RTL in ngspice's
  d_cosim through Icarus, and the fitted DCO and divider in Verilog. The divider's first edge comes 1 ns
  after the set-point, and the run lasts 200 reference cycles. It passes when the mean phase error over 16
  cycles settles within 20 ps of its final value at least 32 cycles before the end, and that final value
  lies within 50 ps of the set-point, so a loop that never acts fails.
- The ten-cycle run has every analog block as transistors, the ADC clock tree as load and the RTL in
  d_cosim. A run of the transistor DCO with its dividers, output path and code buffers alone first
  finds the divider's steady period and edges at the fitted fine, and the preset fine is corrected to
  800 MHz. The operating point holds the preset codes, so the DCO runs at its steady rate from the
  start. The reference is then placed with the divider 200 ps late, and after three cycles (after reset
  the logic has no previous word and no bank offset, and its first valid read came at the third or
  fourth reference edge) ten cycles are judged. The count is right when every word
  is readable, the RTL's own reads (logged from the logic) equal the bench's decode within 3 counts, and
  each increment lies within 3 counts of B + G_full dt / T_ref for its window. The correction has the
  right sign when the divider's drift a cycle follows the drift that the fine codes should give (a
  fitted slope of at least one half) and, over the run, pushes the divider toward the set-point.

`locked` is 1 only when both pass. `settle_ns` comes from the settling run, and `power_mw` and `spur_dbc`
from the ten-cycle run. The two runs go to two ngspice processes at once, one core each, and the first
failure ends both. The bench prints the CPU time of every run it makes. The TDC calibration, settling
and ten-cycle decks take their time-step control (`trtol=1` and a 100 ps maximum step) from
benches/front_end_step.spice through the front end, as the tdc bench, the walk and tdc_repeat do, and
the DCO alignment deck states the same values for the DCO alone. Every loop deck adds a 1 Tohm shunt
on every node, and the runs without the transistor DCO also use device bypass (doc/failures.md says
why). What each part of the bench costs, and the time-step options that were tried
and not taken, are in doc/attempts/loop_bench_time.md. The loop bench then runs the loop model
(model/simulate.py) with the same fits, gain codes and preset codes, from the settling run's own first
divider edge, and `step_error_pct` is the largest cycle-by-cycle difference between the model's phase
error and the settling run's over the 200 cycles, as a percentage of the initial step. The model starts
reading at the run's own first good read, because the decode reads only once it has learned the bank
offset, which took until edge 4 at ff and edge 2 at tt and ss in the whole run. With the model
reading from edge 2 at ff as well, the whole run before printed 26.2% there.

Every deck of the loop and model benches is a plain deck in benches/: the DCO with its inverter load
(loop_dco.sp) and with mmd and div2 (loop_dco_dividers.sp), the TDC calibration
(loop_tdc_calibration.sp), the DCO alignment run (loop_dco_align.sp), the settling run
(loop_settling.sp) and the ten-cycle run (loop_ten_cycle.sp). They include the front end
(benches/loop_front_end.spice, the reference source and the loads around the `tdc_front_end`
subcircuit of spice/tdc_front_end.spice) and the DCO side of the ten-cycle run (benches/loop_dco_side.spice) where
they need them. The script writes a loop_fit.spice beside each deck with the kit and cell includes and
the fitted values as .param lines, and the DCO decks step through their codes in one run from .csparam
values. The ngspice runner, the corner's environment, the hand SPICE list and that include file come
from benches/shared.py. benches/loop.py compiles the logic with
its preset codes and reads figures, edges, words and settling through measure/ (run_values and
settling), so it keeps only the fitting, running and judging.

The model bench (benches/model.py) uses the loop bench's DCO and TDC decks. It measures the DCO, divider and
TDC through $SIGNOFF_HEADER and $SIGNOFF_NETLIST at its corner: the DCO band by band as the model's band
search reaches it (fine 512 for a band the search only reads, five fine codes and a cubic for a band
where the loop closes), one point with mmd and div2 as load that scales the DCO and checks that the
divider divides by 16, and B and G_full from a shorter run of the loop bench's calibration (six slow
reads and two fast, where the loop bench takes twelve and three). It then runs the model
from reset for 10,000 cycles from 16 starts (8 divider phases by 2 ring phases), through the steps of the
start-up sequencer, which follows the RTL module mayro_sequencer register by register: start, TDC calibration, band search from
64-cycle whole counts, coarse gain, first lock, gain calibration, settle and track (doc/logic.md). `bandwidth_mhz` and `peaking_db`
come from the closed-loop transfer with the gain codes that the model's own gain calibration made, and
`settle_us` is the time from reset until every 16-cycle mean phase error stays within 20 ps of its final
value (the mean of the last 512 cycles), the latest of the 16 starts, with their median printed beside it. `jitter_ps` is an estimate: the DCO's
device noise comes from the dco_noise function at the lock codes, and the TDC and fine-code parts from
the fitted LSB and step, the fine step shaped by the filter's first-order dither (doc/loop_model.md). Before the fine code's LSB was dithered, the model bench
gave the same bandwidth and peaking within 0.05 MHz and 0.03 dB, and the loop bench at tt gave
step_error_pct = 6.14 on the circuits before the DCO's and TDC's second cuts.

The clean-clone `.ci/run` of commit 38eb3a8 (2026-12-22, empty HOME, `env -i`) took 41.3 minutes on 8
cores and 243 CPU minutes (14,453 s user and 148 s system), against the 200 core-minute budget
(signoff/pending, ci_time), and its sign-off ended SIGNOFF OPEN. Its CPU time by bench, from the times
that each run prints (eight runs at a time, so each is slower than alone on an idle core):

| Bench | Runs | CPU minutes in all | Each run |
|---|---|---|---|
| loop | 3 | 105.6 | 35.5 at tt, 30.3 at ss, 39.8 at ff (settling run 17.8, 15.2 and 19.5; ten-cycle run 12.7, 10.5 and 14.5) |
| tdc | 14 (every corner, 10 mismatch samples at tt, and ff at 1.71 V and 125 C) | 50.7 | 193 to 247 s |
| model | 3 | 13.8 | 5.3, 3.8 and 4.7 |
| dco | 6 (every corner at -40 and 125 C) | 13.5 | 122 to 146 s |
| dco_step | 3 | 11.9 | 222 to 251 s |
| dco_start | 2 (tt, and ss at 125 C with high R) | 8.7 | 278 and 241 s |
| tdc_walk | 3 | 10.9 | 207, 179 and 266 s |
| mmd | 6 (each corner at its own top test frequency, at -40 and 125 C) | 3.4 | 26 to 42 s |
| clkout, dco_dac | 12, 10 | 2.0 | 4 to 9 s |
| flow | 1 | about 17 | the flow took 16.8 minutes |
| logic, bias, refrx, pfd, the faults and the unit tests | 1, 6, 3, 3, 2 | the rest | they print no CPU time |

This ngspice build reports `rusage totalcputime` as elapsed time, which matched the CPU time of
`/usr/bin/time` within 1% on an idle core. The sixteen set-point windows cost the tdc bench about four
times its old CPU time, because a 20 ns cycle costs about 14 s and looser time steps moved single windows
by up to 14 ps (doc/failures.md). dco_noise has no row of its own: the model bench calls it once a corner.

### Planted faults

Each [[fault]] in signoff/mayro.toml is a patch in tests/faults/ that signoff applies to a copy of the
tree, and the row that it names must fail there. Two of the four are built.

The circuit fault for the model, tdc_fast_switch_gate.patch, puts the gate of the pfet fast switch (MP2)
of the TDC ring stage on vdd, the label of its body pin, in place of fastb. Slow mode does not change,
but with the window open only the falling edges are fast, so the ring runs at about twice its slow rate
and G_full falls from 332, 259 and 422 to 21.7, 18.8 and 22.2 at tt, ss and ff (model bench on the
schematic with and without the patch, on the tree before the RTL sequencer was merged). The sequencer
refuses a G_full under 128, so it sets `cal_fail` and keeps its reset B, the decode's range check then
rejects every read, and the gain calibration reads nothing. The loop keeps its reset gain code on a
plant gain of a few thousandths of an LSB a code, and the bandwidth falls below 0.1 MHz against the
row's 1.4 MHz. This needs only the range checks of the calibrations, not their cycle counts. In the clean-clone run of commit 38eb3a8, with the one front end and its
step control, the patched model bench read 0.13 and 0.09 MHz at tt and ff, but at ss its TDC calibration
deck read no fast word and the bench stopped, so the row gave no value there and signoff did not count
the fault as caught (signoff/pending).

The logic fault, band_step_wrong_way.patch, takes the band step after first lock or a loss of lock away
from the middle. In the faults check of the clean-clone sign-off of commit 38eb3a8 it fails four cases
of the logic bench: start_up_follows_model, lock_lost_and_regained, fine_at_an_end_steps_the_band and
half_and_double_fine_gain.

What has not been run: the drawn TDC and its analog configuration, the second circuit fault and the
layout fault (not built), the tdc_walk bench under mismatch, and some crossings (signoff/pending,
crossings). The DCO misses its range at two crossings of R and C against the transistors. The loop was
not first closed with every block behavioural and then converted one block at a time: the transistor
front end went in from the first run, and the failures it met are in doc/failures.md.