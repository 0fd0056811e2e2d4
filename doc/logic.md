# Loop logic

The loop logic (rtl/) is synthesised SystemVerilog clocked by the 50 MHz reference. It decodes the TDC
word into the phase increment D and the error, runs the PI filter that sets the DCO's fine code, and
brings the loop up from reset with a sequencer that calibrates the TDC, picks a band, sets the loop gain
and watches lock. Only the frequency counter runs on the divider clock.

| Module | Does |
|---|---|
| mayro_logic | top level, reset synchroniser, preset-mode selection, output flops |
| mayro_tdc_decode | word capture, bank choice, D, range checks, error against the set-point |
| mayro_pi_filter | proportional and integral terms, dither of the fine code's fraction |
| mayro_sequencer | start-up steps, lock detection, refresh of B |
| mayro_frequency_counter | 8-bit Gray counter on `clk_div`, two-flop synchroniser |
| mayro_registers | register bus |
| mayro_pkg | every constant of the logic |

## Timing

The TDC's transistors sample the word at reference rising edge k, and we capture it on the falling edge
after. From there every path has a whole cycle: the decode registers D and the error on the next falling
edge, the filter registers its terms on the falling edge after that, and band and fine go out on the
rising edge k + 3. The window measured at edge k is sampled at edge k + 1, so the DCO answers four cycles
after the edge whose phase error it corrects. The sequencer's registers are on the falling edge too and
read the decode's and the filter's registers a whole cycle after they change. The register bus and the
output flops are on the rising edge.

The frequency counter's Gray code changes one bit per divider edge, so the falling-edge synchroniser
reads either the old or the new count, never a mixture. A count is the difference of two synchronised
samples taken a fixed number of cycles apart, modulo 256.

## Constants

rtl/mayro_pkg.sv holds the reset codes, the reset gain table, the set-point rule, the range limits, the
step lengths, the cycle limits and the refresh period and weight. The Python model reads the same file
through model/constants.py, which accepts only `localparam int NAME = value;` lines with a decimal or a
sized literal and stops on any other `localparam` line, so an expression in the package fails the model
instead of being misread.

## Ports

| Port | Width | Direction | Meaning |
|---|---|---|---|
| clk_ref | 1 | in | reference clock, 50 MHz |
| clk_div | 1 | in | divider output, clocks the frequency counter only |
| rst_n | 1 | in | asynchronous reset, released through a two-flop synchroniser |
| tdc_cnta, tdc_cntb | 7, 7 | in | counter banks A and B |
| tdc_ph | 7 | in | sampled ring phases |
| tdc_sgn | 1 | in | 1 when the divider edge came first |
| band | 5 | out | DCO capacitor band |
| fine | 10 | out | DCO fine code |
| n | 5 | out | divider modulus |
| cal_fast, cal_slow | 1, 1 | out | hold the TDC ring fast or slow |
| filt_fast | 1 | out | shorts the DCO's gate filter and drives it hard, high through the start step |
| lock | 1 | out | loop locked |
| cal_fail | 1 | out | a calibration failed or ran out of cycles |
| psel, penable, pwrite | 1 | in | bus control |
| paddr | 4 | in | register address |
| pwdata, prdata | 16, 16 | in, out | bus data, read data from a flop |

## Registers

Writes land in the access phase. While preset mode is off, the sequencer runs and BAND, SLOW, FAST and
KP read back the codes it is using. While it is on, the sequencer is held in its start state and the
loop runs from the register codes, as the transistor loop benches need (they start near lock).

| Address | Name | Bits | Reset | Meaning |
|---|---|---|---|---|
| 0x0 | CONTROL | 0 | PRESET_MODE | preset mode |
| | | 1 | 1 | loop enable |
| | | 2 | 0 | write 1 to load FINE_SET into the filter (preset mode) |
| | | 3 | 0 | band override: the sequencer skips the search and takes BAND |
| | | 4 | 0 | gain override: the sequencer skips the gain calibration and takes KP |
| 0x1 | DIVIDER | 4:0 | 16 | n |
| 0x2 | BAND | 4:0 | 16 | preset band; reads the band in use while the sequencer runs |
| 0x3 | FINE_SET | 9:0 | 512 | preset fine code |
| 0x4 | SLOW | 10:0 | 2000 | B in sixteenths of a state; reads the calibrated B while the sequencer runs |
| 0x5 | FAST | 10:0 | 375 | G_full in states; reads the calibrated G_full while the sequencer runs |
| 0x6 | KP | 7:0 | 0x9C | gain code, shift in 7:4 and mantissa in 3:0; reads the code in use while the sequencer runs |
| 0x8 | SETPOINT | 15:0 | 93 | set-point in sixteenths of an LSB, preset mode only |
| 0x9 | STATUS | 0 | | lock |
| | | 1 | | cal_fail |
| | | 2 | | bank offset learned |
| | | 5:3 | | sequencer state (table below) |
| | | 15:8 | | bad reads since the first good one, saturating; any write clears it |
| 0xA | FINE_NOW | 9:0 | | fine code at the output |
| 0xB | INCREMENT | 10:0 | | D of the last valid read |
| 0xC | ERROR | 15:0 | | error of the last good read, saturated |

The reset values of the preset registers are parameters of mayro_logic. One gain code sets both terms
of the filter: kp is mantissa x 2^(shift - 10) codes per LSB and ki is kp x (5/8) x 2^-6. The filter
takes the code from a falling-edge register, so a code that the sequencer sets reaches it a cycle later.

## Start-up

The sequencer's timer counts the cycles of each step and restarts at every step change. One 21-bit
adder serves every sum (the TDC calibration, the coarse gain's product, the gain measurements and the
lock windows), so each step uses the adder in its own way.

| State | Step | What happens | Cycles | Limit, and what follows |
|---|---|---|---|---|
| 0 | start | band 16, fine 512, `filt_fast` high; a divider count every 32 cycles | 64 at the least, 64 to 96 in the corner runs | ends when two counts in a row agree within one; 1023 cycles, then `cal_fail` and on |
| 1 | TDC calibration | `cal_slow` for cycles 0 to 70, `cal_fast` for 35 to 66; B from 32 slow reads, G_full from 33 reads less 33 B | 105 | a bad read repeats it, twice at most; a B under 2 states or G_full under 128 or over 1023 sets `cal_fail` and keeps the reset B and G_full |
| 2 | band search | five decisions, each from a 64-cycle count 8 cycles after the band is set, at fine 512 | 365 | fixed |
| 3 | coarse gain | 128-cycle counts at fine 128 and 896, then P = G_full x their difference by repeated addition while fine returns to 512 | 273 plus the difference (at most 127) | a difference of zero or less sets `cal_fail` and takes reset code 1 |
| 4 | first lock | loop closed on the reset gain code | 257 | fine within an eighth of an end, or at an end for 16 cycles (here, in the gain calibration or in settle), steps the band; a third step, or a step past band 0 or 31, restarts the search |
| 5 | gain calibration | waits for a still window, then fine down 32 and up 32 with the loop open for 16 cycles each; divides; checks with a second measurement | about 100 to 600 | three tries of at most 512 cycles each, four refusals; then `cal_fail` and the last good code |
| 6 | settle | loop on the calibrated code | 151 | fixed |
| 7 | track | lock detection, narrow range, refresh of B | | 1500 cycles without lock, four rejected reads in a row, or a loss of lock, returns to first lock (with a band step when fine is near an end) |

The start step ends on a 32-cycle boundary once two counts in a row differ by at most one (about 3% of
the frequency), so the DCO's filtered gate has stopped slewing before the TDC calibration and the band
search read anything.

In the TDC calibration, `cal_slow` and `cal_fast` each come from one falling-edge flop. `cal_slow` holds
the ring slow through the whole step, so every end point is read with the ring slow, and `cal_fast`
lies high for exactly 32 cycles inside it. The slow sum accumulates 32 D << 5 straight into B's
register, which holds B with six fraction bits below a sixteenth (B in 2^-10 states). The fast sum
starts at 256 for rounding, adds 33 x 16 D and then subtracts the new B in sixteenths 33 times, which
leaves 512 G_full. The set-point follows as (G_full + 2) >> 2 sixteenths, which is G_full / 64 LSB.

The band search starts at band 16 and decides one bit per step from the top: a count over 64 clears the
bit. The coarse gain then measures the fine DAC's own slope, because the search's counts measure the
capacitor step. P = G_full x (count at 896 - count at 128) is 98304 g_p, and it picks the reset gain code:

| Entry | P | g_p | Reset code | kp | kp g_p over the part |
|---|---|---|---|---|---|
| 0 | under 2949 | under 0.03 | 0x99 | 4.5 | 0.092 at 0.0205, 0.135 at 0.03 |
| 1 | 2949 to 5897 | 0.03 to 0.06 | 0x89 | 2.25 | 0.068 to 0.135 |
| 2 | 5898 to 11795 | 0.06 to 0.12 | 0x79 | 1.125 | 0.068 to 0.135 |
| 3 | 11796 and over | 0.12 and over | 0x68 | 0.5 | 0.06 at 0.12, 0.123 at 0.246 |

Each code holds at least 45 degrees of phase margin with the four-cycle delay over its part from half the
lowest corner's g_p (0.0205) to twice the highest's (0.246), and 10% past each limit for the coarse
count's error (tests/test_sequencer.py checks this with model/transfer.py). Fine goes back to 512 while
the product is formed, so first lock starts from the middle of the range and not from 896. The still test
of the gain calibration is scaled by the same table: its limit on the change between windows is
64 << (3 - entry) sixteenths, 512 for the weakest plants and 64 for the strongest, close to 1/g_p.

The gain calibration measures S = 65536 g_p from the error over 32 reads, subtracting the first 8,
adding the middle 16 and subtracting the last 8, so a constant error and a straight drift cancel. It
waits for a window whose sum is within 2 LSB of zero on average and whose change from the last window
passes the still test, and centres its steps on the integrator's code, which is then the mean fine code. S of zero or less is refused and does not count as a try. S outside 918 to
16384 (g_p 0.014 to 0.25) sets `cal_fail`. Otherwise a restoring division gives the 13-bit quotient
7381975 / S (kp = 0.11 / g_p in 1/1024 codes) one bit a cycle, and left shifts round it to a 4-bit
mantissa and a shift. The loop then runs on the new code, and a second measurement must come within
3/32 of the first, or the try is repeated from the reset code.

## Lock and track

Lock detection runs in track only. The settle step before it lasts 151 cycles on the calibrated code,
longer than the 128-cycle blank that every deliberate step needs, and every path into track passes
through it. Lock is declared when four 16-cycle windows in a row have a mean error within 2 LSB. It is
lost when a window's mean exceeds T_ref / 16 (G_full / 16 LSB), when fine sits at an end for 16 cycles,
or when four reads in a row are rejected. In track the decode accepts D only within B + set-point plus
or minus 8 states, so any misread (at least 14 states off) is rejected at once.

While locked, the sequencer forces one slow cycle every 256 cycles. Its `cal_slow` is raised on the
falling edge half a cycle before the sample edge that opens the cycle and lowered on the falling edge
half a cycle after it, so none of that cycle's window runs fast. The decode marks the read of that cycle
as forced, the filter and the lock detector skip it, and the sequencer averages it into B if it lies
within 8 states of B: the difference in 2^-10 states is clipped to plus or minus one state and added
with a weight of 1/64. One update then moves B by at most 1/64 of a state, and the lock point by at most
1.4 ps at a 90 ps LSB. The same limit sets how fast B can follow a change of the slow rate: at most
1/64 of a state every 256 cycles, or about 3 states a millisecond. In the model at tt, a 20% step of
the slow rate after lock (3.9 states) moves the lock point from 315 ps to 93 ps after the divider edge
within 4,000 cycles while lock holds, and B needs about 250 refreshes (1.3 ms) to close the step. The
decode works in sixteenths, so B's six lower fraction bits are dithered into
it by a first-order accumulator, and the mean B that the decode sees is the full-precision value.

## Model and verification

model/sequencer.py follows mayro_sequencer, mayro_tdc_decode, mayro_pi_filter and
mayro_frequency_counter register by register, with every constant from the package. The logic bench's
case `start_up_follows_model` runs both from reset to track at the three corners of the DCO's second cut
(tests/cases/dco_cut2_ss.toml, _tt, _ff), with the model's plant giving the ring phase and the divider
edges to both, and compares state, band, fine, gain code, lock, cal_fail, cal_fast, cal_slow and
filt_fast after every falling edge for 2,500 cycles.

In that case (model and RTL, bands 4% apart, a straight fine line through each corner's lock point):

| | ss | tt | ff |
|---|---|---|---|
| TDC calibration entered, cycle | 64 | 96 | 96 |
| track entered, cycle | 1391 | 1425 | 1532 |
| lock, cycle | 1457 | 1491 | 1598 |
| final band, gain code | 25, 0x8B | 21, 0x88 | 15, 0x6F |

A fourth start in the same case has half the fine gain at tt and a G_full of 130, so g_p is 0.0114, below
what the gain calibration accepts. It steps the band once in first lock, sets `cal_fail`, keeps reset
code 0x99 and locks at cycle 1636, and the RTL again agrees with the model on every cycle.

In a run of the model alone on this tree, from 16 starts a case (8 divider phases by 2 ring phases) at half, once and twice each
corner's fine gain, with the same bands and fine lines, gives the following (reset synchroniser's two
cycles included, settling as the model bench judges it). Runs of 3,000 and 10,000 cycles give the same
figures within 0.2 us, so the refresh no longer moves the settled mean. No start ends with `cal_fail`.

| | ss | tt | ff |
|---|---|---|---|
| settle_us, latest start at half, once and twice the fine gain | 26.9, 27.1, 28.3 | 31.1, 28.9, 29.7 | 28.9, 28.7, 30.5 |
| lock, latest start, us | 30.6, 30.2, 30.7 | 34.8, 31.8, 31.8 | 32.7, 32.0, 31.6 |

The model bench on this tree (`signoff sim signoff/mayro.toml model` at each corner, the model fitted
to the schematic DCO, divider and TDC, four starts of 3,000 cycles) gives:

| | tt | ss | ff |
|---|---|---|---|
| settle_us, latest start | 28.0 | 27.2 | 29.1 |
| lock, latest start, us | 31.8 | 31.0 | 33.0 |
| bandwidth, peaking | 2.03 MHz, 0.78 dB | 1.81 MHz, 0.79 dB | 1.98 MHz, 0.78 dB |
| cal_fail | 0 | 0 | 0 |

tests/test_sequencer.py runs the model alone: lock and calibration at every corner, at half and twice
the fine gain, the band step, a weak plant that must fail calibration, a narrow ring that must fail the
TDC calibration, and settling at 3,000 and 10,000 cycles, which must agree within 1 us.

### Closed-loop cases

tests/logic/test_loop.py closes the loop around the RTL from reset, in a build with the sequencer on.
The harness (tests/logic/closed_loop.py) drives clk_ref and clk_div itself and steps the model's plant
(model.sequencer.Plant) one reference cycle at a time. The DCO has bands in equal ratios (1.053, 1.040
and 1.031 at ss, tt and ff) and a straight fine line through each corner's lock point, with the fine
gain, B and G_full of tests/cases/dco_cut2_*.toml. cal_fast and cal_slow reach the ring 350 ps after
the clock edge that changed them, as a flop and a buffer would, so a forced slow cycle raised on the
wrong edge lets a window run fast. Each case prints what it measured and the bench prints its simulated
cycles.

| Case | What it runs | What must hold |
|---|---|---|
| start_up_locks_at_each_corner | reset to lock at tt, ss and ff | lock held once asserted, cal_fail low, fine within 12 codes of the band's lock code and not in an outer eighth, kp equal to the model's code within 15% and kp g_p within 15% of 0.11, 16-cycle mean settled within 20 ps by cycle 2,000, lock point within half an LSB of T_ref / 64 |
| calibration_that_cannot_succeed | G_full of 100, and separately g_p of 0.0097 and of 0.310 | cal_fail set and held, the gain code after it equal to the one before |
| lock_lost_and_regained | in lock at tt, every band stepped down until fine would need code 1103, then back | lock drops within 400 cycles, comes back through exactly one band step up, and returns after the step back |
| slow_rate_drift_in_lock | B rises 20% over 2,000 cycles after lock and holds for 2,000 more | lock held throughout, the refreshed B moves up, lock point printed before and after |
| fine_at_an_end_steps_the_band | target 3.5% above band 21's centre, band 22 at 1.002 of it, 72 kHz a code, four divider phases | every start locks in band 22, a first lock in band 21 steps up to 22, at least one start takes that step |
| misreads_in_lock | one word 224 states low, later one 224 states high | fine moves no more than the largest move of the 200 cycles before, lock held |
| largest_plant_gain_on_reset_gains | ff's fine gain and twice it, the reset gain code kept by the gain override, then a 300 ps step | lock held, the step settles within 250 cycles with at most 50% undershoot |
| gain_check_catches_a_changed_plant | the plant gain doubled, and in a second run halved, after the first gain measurement | at least four measurements, cal_fail low, the final code the model's for the new plant |
| half_and_double_fine_gain | 0.5 and 2 times each corner's fine gain, 8 starting phases each | cal_fail low and lock held within 4,000 cycles |

The Icarus reset test (tests/logic/reset_tb.sv) counts every output bit that is unknown in a reset from
time zero with no clock edge, after release with the inputs unknown until then, and in a reset applied
while the clock is stopped.

Results of `make logic` on this tree (RTL around the model's plant):

| Case | Result | Simulated cycles |
|---|---|---|
| start_up_locks_at_each_corner | pass: lock at cycles 1591, 1478 and 1570 (tt, ss, ff), settled at 1436, 1311 and 1413, kp g_p 0.110, 0.107 and 0.112 | 7,808 |
| calibration_that_cannot_succeed | pass: cal_fail at cycles 206, 1177 and 1213 | 3,495 |
| lock_lost_and_regained | pass: lock dropped 10 cycles after the step and came back in band 21 | 3,308 |
| slow_rate_drift_in_lock | pass: lock point 314.7 ps before and 85.4 ps after, B 19.69 to 19.88 states for a ring at 19.70 to 23.64 | 5,847 |
| fine_at_an_end_steps_the_band | pass: three of four starts stepped from band 21 to 22 | 6,925 |
| misreads_in_lock | pass: at most 3 codes a cycle in lock and after either misread | 1,967 |
| largest_plant_gain_on_reset_gains | pass: lock at cycles 1346 and 1343 at once and twice ff's fine gain (codes 0x79 and 0x68), the step settles in 38 and 44 cycles with 19% and 14% undershoot | 3,800 |
| gain_check_catches_a_changed_plant | pass: four measurements in each run | 4,269 |
| half_and_double_fine_gain | pass: all 48 starts, the latest at cycle 1,839 (ss at half its fine gain) | 79,085 |

The whole bench took 40.1 s of CPU, with no failure in its 20 cases and no unknown output in the
reset test. The refresh follows B by 0.19 of a state in 4,000 cycles while the ring's B moved by 3.9
states, so the lock point moved from 315 to 85 ps. Lock holds, with the lock point 227 ps below the
set-point at the end of the run.

At twice ff's fine gain on its reset code, the loop of the tree on which the closed-loop cases were
written entered track with the phase still about -1.5 ns off. In track the decode rejects every read
outside B + set-point plus or minus 8 states, fine holds its code through rejected reads, and four
rejected reads in a row count as a loss of lock only once lock has been declared, so the loop sat frozen
until the 1,500-cycle track limit and locked at cycle 3,252. The cause was first lock starting from fine
896, where the coarse gain left it. Now that fine goes back to 512 before first lock, the same start
enters track 321 ps after the reference edge, within 10 ps of its lock point. In a one-off run of the
closed-loop harness from nine starting phases at once and twice ff's fine gain, every start entered
track by cycle 1,311 and had no rejected read in its first 200 cycles there. Four rejected reads in a
row now end track whether or not lock has been declared, so a loop that enters track more than 8 states
from its lock point goes back to first lock at once instead of waiting for the track limit
(tests/test_sequencer.py, test_rejected_reads_leave_track_before_lock, on the model that the lockstep
case holds to the RTL).

The logic fault, tests/faults/band_step_wrong_way.patch, takes the band step the wrong way. Applied by
hand to a copy of this tree, it raised the bench's failures from 0 to 4. start_up_follows_model fails
because the model keeps the right step (band 19 in the RTL against 21 in the model from cycle 1,074 at
tt), lock_lost_and_regained and fine_at_an_end_steps_the_band step the band down and get back to it
only through a new search, and half_and_double_fine_gain misses all eight starts at half ss's fine gain.

## Size and timing

The flow's synthesis (Yosys with slang and ABC on sky130hd) gave 4,857 cells for the whole logic on
the sequencer's branch before the merge, against 2,232 for the tree before it, which is the same RTL without the sequencer. The sequencer and
what it adds to the decode, the registers and the top level come to about 2,625 cells, most of them the
sequencer's 250 flops and the next-state logic of its wide registers. The plan's figure for the whole
logic is 2,000 cells.

| Flow bench run | Setup slack | Hold slack | Route violations | Cells | Area | Power, slow corner |
|---|---|---|---|---|---|---|
| the sequencer's branch before the merge | +0.468 ns | +0.110 ns | 0 | 5,340 | 52,126 um2 | 10.3 mW |
| clean-clone sign-off run of commit 87d2fe7 | +0.396 ns | +0.106 ns | 0 | 5,289 | 52,223 um2 | 10.6 mW |
| clean-clone sign-off run of commit f8b6188 | +0.476 ns | +0.121 ns | 0 | 5,346 | 52,305 um2 | 10.5 mW |

The cells and the power are the flow's own figures after placement and routing, buffers included, and
the power is its estimate with OpenSTA's default activity.
