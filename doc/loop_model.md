# Loop model

The loop model in model/ is a sampled model of MAYRO at the reference rate (T_ref = 20 ns). Phases
are held in TDC LSB, and one step is one reference cycle. It has a z-domain part for the bandwidth,
peaking, phase margin and the jitter estimate, and two time-domain parts that run the loop cycle by
cycle with the RTL's arithmetic in integers: a loop from preset codes (model/simulate.py), which the
loop bench runs beside its transistor settling run, and the whole chip from reset with the start-up
sequencer (model/sequencer.py), which the model bench runs. `make model` runs the first two at one
corner from a TOML file (the measured tt case by default, or `make model MODEL_CASE=...`), and
`doc/loop_noise.py` draws doc/loop_noise.png from the same file.

## Blocks

The DCO is a table of bands, each a cubic fit of f against fine (x = fine / 1023), as the loop bench
fits it. Its fine gain K is the slope of that cubic at the operating code. A band can also be given by K
alone, as a line through the code where the DCO runs at N f_ref. The divider N is 12 to 16 (16 in the
loop bench). One fine code moves the divider edge by

g_p = G_full K / f

LSB a cycle, the plant gain, with f = N f_ref.

The TDC is a tri-state PFD and a ring whose phase P advances B states a reference period, plus G_full
states a period while the window is open. The logic reads D(k) = floor P(k) - floor P(k-1), so

D = B + G_full |dt| / T_ref + q(k) - q(k-1),

and the quantisation is shaped to first order. The LSB is T_ref / G_full. The logic holds B in
sixteenths of a state and the set-point as G_full / 4 sixteenths (G_full / 64 LSB, 312.5 ps), exactly
as the loop bench loads them, and forms e = sgn (D - B) - set-point in sixteenths.

The PI filter is the RTL's (`mayro_pi_filter`): fine(k) = I(k-1) + kp e(k) and I(k) = I(k-1) + ki e(k),
with the clamps at 0 and 1023. One gain code sets both terms. kp is a 4-bit mantissa times
2^(shift - 10) codes an LSB, and ki is kp times (5/8) 2^-6 = 0.0098. The error is saturated at plus
or minus 256 LSB and shifted, the shifted error is taken in steps of 16 (which only matters below
shift 4, a kp under 1/8 code an LSB), and the mantissa multiplies it once. The integrator adds five
times that product at 2^-19 codes, so every integral step is kept whole. From shift 9 up (kp of 4
codes an LSB and more) an error whose e 2^shift reaches 2^20 is out of the product's reach, and then
fine goes to the end that the error's sign gives and the integrator holds. The proportional sum
takes the integrator to 14 fraction bits, and its fraction is fed back into the next sum as a
first-order dither of the fine code. The model's integer arithmetic is the RTL's, bit for bit, and
the logic bench compares the two at every cycle. The range check of the decode (B - 2 to
B + G_full + 2, and the read after a bad one) is kept, so a bad read holds fine.

## Timing

The window that opens at reference edge k closes at its divider edge and is in the sample at edge
k + 1. The logic captures that word on the falling edge, registers decode and error a cycle later and
the filter the cycle after, and fine changes at edge k + 4. A divider that leads closes its window at
the sampling edge, so that read comes a cycle sooner. The time-domain loop does not assume either case,
because it runs the PFD on the edges themselves.

The new code also runs for the set-point time (1/64 of a period) before the next divider edge, so that
edge already carries 1/64 of the drift. In the z-domain, with the phase x in LSB,

x(k+1) - x(k) = -g_p [(1 - a) c(k) + a c(k+1)], a = 1/64,

L(z) = g_p kp (1 + 0.0098 / (z - 1)) ((1 - a) + a z) z^-4 / (z - 1).

The transistor settling run at tt agrees with this timing: its first code step came at edge 6 from
the window of edge 2, and the divider edge after it moved by the whole period's drift.

## Parameters

| Key | Meaning |
|---|---|
| `dco.band`, `dco.fine` | operating band and preset fine code |
| `dco.fine_gain_hz` | K, Hz a code, for a band given as a line |
| `dco.lock_fine` | code of that line at N f_ref (default `dco.fine`) |
| `dco.points` | per band, `[[fine, MHz], ...]` for the cubic fit, in place of `fine_gain_hz` |
| `dco.divide` | N, 12 to 16 (default 16) |
| `tdc.slow_count`, `tdc.fast_gain` | B and G_full, counts a reference period |
| `filter.kp_mantissa`, `kp_shift` | the gain code as the KP register holds it, mantissa 0 to 15, shift 0 to 15 (a separate integral gain is refused) |
| `noise.dco_dbc_hz` | DCO phase noise at `noise.offset_hz`, flicker included (default -97 dBc/Hz at 1 MHz) |
| `noise.flicker_corner_hz` | 1/f^3 corner (default 300 kHz) |

The noise defaults are the jitter budget's targets and not a measurement. The model bench never uses
them (see below).

## Figures

| Figure | How it is found |
|---|---|
| `bandwidth_mhz` | -3 dB frequency of x over the reference phase |
| `peaking_db` | highest level of that transfer |
| `phase_margin_deg` | 180 degrees plus the phase of L at unity gain |
| `jitter_ps` | estimate, 10 kHz to 20 MHz at the 400 MHz ADC clock, with its parts below |
| `jitter_dco_ps` | DCO phase noise through 1 / (1 + L) |
| `jitter_tdc_ps` | q uniform over one LSB, first-differenced, through L / (1 + L) |
| `jitter_fine_ps` | the filter's residue r, uniform over one code, first-differenced, through g_p / ((z - 1) (1 + L)) |
| `jitter_fine_plain_ps` | the same step without the dither, fine truncated to a whole code, for comparison |
| `step_settle_ns` | the loop bench's judge on a 1 ns step from the set-point, over 200 cycles |
| `step_final_ps`, `step_undershoot_ps` | the step's final 16-cycle mean and its lowest point, from the set-point |

Division by two keeps the edges' time jitter, so the integral is the same at the DCO and the ADC clock.
The reference receiver, the PFD, the TDC ring's own noise and the dividers are not in the estimate yet.

The fine code's term needs a word. The filter adds the last residue r(k-1) to its proportional sum and
keeps the new sum's fraction as r(k), so the code it sends is the wanted code plus r(k-1) - r(k). The
DCO integrates that error into phase, and the difference cancels the integration, so the fine step
leaves white phase error of about one step's drift over the square root of 12 a cycle. At 139.8 kHz a
code this is 139.8 kHz x 20 ns / 800 MHz = 3.5 ps a cycle, or 1.0 ps rms. A plain truncation would
integrate white frequency error, which the loop only stops near its bandwidth, and gives about three
times as much. The estimate assumes the residue is white and uniform, which holds while the code
wanders over more than a code. A loop that sits still on a steady fraction gives tones instead.

## Results

The tt case is the loop bench's tt run on schematics before the DCO's second cut (B 19.50, G_full
334.5, band 22, fine 400, 143.2 kHz a code, gain code mantissa 15 and shift 7 with ki = kp (5/8) 2^-6),
with the DCO at the jitter budget's -97 dBc/Hz. Its two other columns scale K by 0.9 and 1.1, so that
the same code gives a calibration error of about 10% either way. The three corner cases take the DCO's second cut from the
loop bench's fits and its measured phase noise from the dco_noise bench, all on schematics.

<!-- begin tables written by doc/loop_model.py -->

These tables were written by doc/loop_model.py from `make model` at commit 02439836ac. Every figure is from the model.

Case tests/cases/budget_tt.toml, and the same case with the fine gain at 0.9 and 1.1 of its value:

| Figure | kp g_p 0.101 | kp g_p 0.112 | kp g_p 0.123 |
|---|---|---|---|
| bandwidth_mhz | 1.74 | 2.04 | 2.33 |
| peaking_db | 0.80 | 0.78 | 0.89 |
| phase_margin_deg | 58.5 | 56.2 | 53.8 |
| jitter_ps (estimate) | 7.9 | 7.7 | 7.5 |
| jitter_dco_ps | 7.7 | 7.4 | 7.2 |
| jitter_tdc_ps | 1.62 | 1.81 | 2.01 |
| jitter_fine_ps (dithered) | 0.87 | 0.97 | 1.08 |
| jitter_fine_plain_ps (truncated) | 2.67 | 2.90 | 3.13 |
| step_settle_ns | 2500 | 2300 | 2180 |
| step_undershoot_ps | -108 | -128 | -158 |

Cases tests/cases/measured_tt.toml, tests/cases/measured_ss.toml, tests/cases/measured_ff.toml, each with its own gain codes and DCO noise:

| Figure | tt, kp g_p 0.105 | ss, kp g_p 0.113 | ff, kp g_p 0.110 |
|---|---|---|---|
| bandwidth_mhz | 1.86 | 2.06 | 2.00 |
| peaking_db | 0.78 | 0.78 | 0.78 |
| phase_margin_deg | 57.6 | 56.1 | 56.6 |
| jitter_ps (estimate) | 4.3 | 3.6 | 5.3 |
| jitter_dco_ps | 3.8 | 2.5 | 5.1 |
| jitter_tdc_ps | 1.71 | 2.35 | 1.41 |
| jitter_fine_ps (dithered) | 0.86 | 0.79 | 0.95 |
| jitter_fine_plain_ps (truncated) | 2.61 | 2.35 | 2.84 |
| step_settle_ns | 2600 | 2620 | 2460 |
| step_undershoot_ps | -127 | -135 | -136 |

<!-- end tables written by doc/loop_model.py -->

## Against the plan

The plan's figures (2.0 MHz, 61 degrees and 0.65 dB at kp g_p = 0.12 and ki g_p = 0.0012) come back
when fine moves three cycles after the edge whose window it reads: the model then gives 1.96 MHz, 61.2
degrees and 0.66 dB, and 1.47 to 2.49 MHz with at most 0.74 dB over a 16% gain error. The small
difference from 1.99 MHz is the filter's form, since the RTL adds I(k-1) and not I(k).

The RTL takes one cycle more, because the window is sampled at the next edge. With that cycle the same
gains give 2.24 MHz, 54.4 degrees and 0.84 dB, and over a 16% gain error 1.74 to 2.67 MHz with up to
1.51 dB, so the high end misses both the 2.6 MHz and the 1.5 dB limits. Within 10% it stays inside
(1.93 to 2.52 MHz, at most 1.19 dB). The gains are therefore re-targeted for the four-cycle delay:
kp g_p = 0.11 with ki = 0.0098 kp gives 1.99 MHz, 56.7 degrees and 0.78 dB, and 1.51 to 2.42 MHz with
at most 1.01 dB over a 16% gain error.

The loop bench runs the model beside its settling run, with the run's fits, gain codes and preset
fine, from the run's own first divider edge and its first good read. In the last whole run of
2026-12-21 this gave 5.1, 8.0 and 3.0% at tt, ss and ff. Before the model started at the run's first
good read it printed 26.2% at ff, where the RTL's first good read came at edge 4, and before the
settling deck's d_cosim delay the tt run lost a reference edge, which gave 18.3% there (184 ps at cycle
79). On the circuits before the
DCO's and TDC's second cuts the settling run at tt stepped 998 ps from the set-point, undershot and
settled at 2.62 us, and the model followed it within 62 ps at every cycle (6.14%). The largest gap came at cycle 134, in the
tail, where the run sat 27.5 ps late and the model 33.8 ps early in its own small limit cycle. The
model's cubic DCO is the loop bench's fit, so the lock code is where that fit puts 800 MHz.

With the DCO at its budget target (the tt case), the DCO term is 7.2 ps against the budget's 6.5 ps,
because the transfer from the DCO to the output rises 4.5 dB above unity between 1 and 3 MHz. The
fine-code term is 1.0 ps with the dither, inside the budget's 1.5 ps although the step is 143 kHz and
not 100 kHz, where plain truncation would give 2.9 ps. The three parts add to 7.5 ps, and with the
budget's terms for the TDC ring, the reference path and the dividers (1.5, 2 and 2 ps) to about 8.2 ps,
against the 15 ps limit and the 11 ps stretch row.

For a 90 ps LSB in a 2 MHz loop, the review of the plan put the shaped TDC term at about 4 ps. The model
gives 2.9 ps, and a time-domain run of the same loop with random q gives the same variance, so the
review's figure is about the square root of two high.

## The limit cycle at ff

The transistor settling run at ff (B 20.83, G_full 426.2, 199.3 kHz a code, kp 9 shift 7, ki 12 shift
0) ended in a limit cycle of about 25 cycles, with fine walking between 443 and 446 and the error from
-72 to +7 ps. The model does not show it. With the DCO's lock code anywhere from 444.0 to 444.75, the noise-free
model settles with fine over three codes, the error within -21 to +18 ps and the 16-cycle mean within
12 ps, mostly in a cycle of about 5 reference periods. That ripple comes from the two quantisers
together, and the first-order shaping keeps it small. It grows with the fine step (-42 to +13 ps with
K doubled) and with the LSB (-31 to +8 ps with the LSB four times larger).

A TDC that loses its residue, so that each cycle is quantised alone, gives a cycle of 20 to 25
periods at the ff LSB, as in the transistor run, but only 30 to 45 ps peak to peak, and a 94 ps LSB
gives 85 ps. So the transistor loop most likely lacks part of the first-order shaping near its lock
point, or holds reads there, and the ff run's logs of words and reads should show which. The
unshaped TDC was a one-off change to the model's read and is not kept in it.

The same case shows how far the fine code's dither can be trusted to be white. In a one-off run of the
time-domain loop on tests/cases/ff_limit_cycle.toml (20,000 cycles from the set-point, the first 4,000
dropped, Hann window), the noise-free loop holds fine within 444 to 446, and its phase error of 1.9 ps
rms holds an idle tone of the two quantisers at 3.125 MHz, a 16-cycle pattern with about 40% of the
power between 10 kHz and 20 MHz. With the DCO's white frequency noise at the jitter budget's level
(`noise_seed` 1) the error is 6.4 ps rms and no bin holds more than 1% of it, so the residue is
scrambled as the estimate assumes. The measured DCO is noisier than the budget at every corner, which
scrambles it further.

## Start-up from reset

model/sequencer.py runs the plant, the decode, the PI filter, the frequency counter and the start-up
sequencer together, register by register on the reference's falling edge, as the RTL modules
mayro_tdc_decode, mayro_pi_filter, mayro_frequency_counter and mayro_sequencer do. It takes every cycle
count and limit (the step lengths, the calibration timers, the accepted ranges, the reset gain table,
the gain numerator and the lock rules) from the RTL's package rtl/mayro_pkg.sv through
model/constants.py, and keeps no copy of its own. The plant is the tri-state PFD and the switched ring
of the time-domain loop, with cal_slow holding the ring slow and cal_fast holding it fast from the
falling edge that sets them. The DCO must answer f(band, fine) for any band the sequencer reaches. The
logic bench's case `start_up_follows_model` compares the model with the RTL after every falling edge;
doc/logic.md describes the steps, their cycle counts and the registers.

The decode reads words that are read right, so it never misreads. It follows the RTL's bank choice: a
read is valid in bank A's states, where the bank offset is learned, or anywhere once the offset is
known, and an increment needs two valid reads in a row.

## Model bench

The model bench (`python3 benches/model.py`, bench `model` in signoff/mayro.toml) fits the model
to the transistor blocks at its corner through $SIGNOFF_HEADER and $SIGNOFF_NETLIST and runs it from
reset. It shares no result with the loop bench and writes no cache.

- The DCO is fed by the bias block and loaded by five kit inverters, as in the loop bench's fit. Each
  band is measured when the model first asks for it: fine 512 alone for a band the search only reads,
  and fine 0, 256, 512, 768 and 1023 with a cubic fit for a band where the loop closes. One point at
  band 16 and fine 512 with mmd and div2 as load (and the PFD and the logic's clock buffer on the
  divider) scales every point, and checks that the divider divides by 16.
- The TDC is the loop bench's calibration run: refrx, bias, pfd, tdc_core and tdc_count on
  transistors, twelve slow cycles and four fast, decoded by the product decode, for B and G_full.
- The model then runs 10,000 cycles from reset from 16 starts (model/reset.py): the divider's first
  edge at eight phases, 1/16 to 15/16 of its period, each with the ring starting at 0.37 and 0.87 of
  a state. The gains are those that the model's own gain calibration makes, never set from the fitted
  g_p.

| Figure | How it is found |
|---|---|
| `bandwidth_mhz` | the closed-loop transfer with the calibrated gain codes and g_p at the final band and lock code, the start farthest from 2 MHz |
| `peaking_db` | the same transfer, the largest over the starts |
| `settle_us` | from reset until every 16-cycle mean stays within 20 ps of the mean of the last 512 cycles, the latest start (the median is printed beside it) |
| `lock_us` | from reset until the lock detector asserts lock, the latest start |
| `jitter_tdc_ps`, `jitter_fine_ps` | estimate of the TDC and fine-code parts, as in the table above |
| `jitter_ps`, `jitter_dco_ps` | printed only with the DCO's device noise measured at the lock codes |
| `cal_fail` | 1 if any start ended with a failed calibration |

The final value of the settling judge is a mean over 512 cycles because the slow-count refresh moves
the lock point (see the failure notes), so the last 16-cycle mean alone is not a final value. Both
settle_us and lock_us count the two cycles of the reset synchroniser. A start that does not settle and
hold for the last 512 cycles leaves settle_us unprinted.

The DCO's device noise comes from the dco_noise function (benches/dco_noise.py) at the lock codes of
the first start, and goes into `jitter_ps` with the TDC and fine-code parts.

### Results

The model bench at each corner in the whole `signoff run` of 2026-12-21 on a clean clone (`.ci/run` on
the tree with the residue inside the proportional sum), on schematics with estimated wire loads:

| | tt | ss | ff |
|---|---|---|---|
| B, G_full (LSB) | 20.33, 332.2 (60.2 ps) | 17.17, 258.8 (77.3 ps) | 20.83, 421.7 (47.4 ps) |
| bands read by the search | 16, 24, 20, 22, 21 | 16, 24, 28, 26, 25 | 16, 8, 12, 14, 15 |
| final band, lock fine | 21, 482 (band 20, 734 from one start) | 25, 701 | 15, 562 |
| g_p, and as the gain calibration read it | 0.0583, 0.0583 to 0.0586 | 0.0207, 0.0205 to 0.0212 | 0.1098, 0.1096 to 0.1099 |
| gain codes, kp g_p and ki g_p | kp 2, ki 0.0215 (0.117, 0.00125) | kp 6, ki 0.0586 (0.124, 0.00121) | kp 1.125, ki 0.0107 (0.124, 0.00118) |
| bandwidth_mhz | 2.29 | 2.35 | 2.33 |
| peaking_db (phase margin) | 0.87 (54.1 deg) | 0.92 (53.6 deg) | 0.88 (53.9 deg) |
| lock_us, latest start | 24.7 | 30.5 | 24.4 |
| settle_us, each start | 19.3, 19.7, 20.7, 19.4 | 25.9, 25.6, 26.1, 26.1 | 19.1, 19.7, 19.6, 19.1 |
| jitter_dco_ps, jitter_tdc_ps, jitter_fine_ps (estimate) | 62.1, 2.00, 2.83 | 24.0, 2.62, 1.30 | 105.7, 1.60, 4.14 |
| divider's lowest level in its high phase | 0.83 of the supply | 0.78 | 0.87 |
| CPU minutes (DCO, divider, TDC, DCO noise, model) | 3.32 | 2.71 | 3.38 |

All four starts at a corner lock within about a microsecond of each other. The spread of the settle
times comes after lock, from the slow-count refresh. Each forced slow read is a whole count, and the refresh
moves B by a quarter of it, so the lock point wanders by about 11 ps rms at tt. Whether a start's
16-cycle mean then leaves 20 ps of its final mean depends on the start's path: the run before this one,
whose filter kept the clamped sum's fraction as the residue, gave 45.6 us for the start at phase 0.6 at
tt from the same fits, and an earlier fit gave 48.7 us. The settling row is met at every corner in this
run, but its margin at tt rests on that path. The sequencer now in rtl/ clips each forced read to one
state and adds it to B with a weight of 1/64, so one update moves the lock point by at most 1.4 ps at a
90 ps LSB; the figures above are from the refresh before it. The failure notes have the figures without
the refresh.

### Sixteen starts over 10,000 cycles

Four starts over 3,000 cycles hid how far the refresh walked the lock point, so the bench judges 16
starts (8 divider phases by 2 ring phases) over 10,000 cycles. `signoff sim signoff/mayro.toml model`
at each corner of commit b1cd705, on schematics with estimated wire loads, gave these figures with the
RTL's sequencer (refresh weight 1/64, each forced read clipped to one state).

| | tt | ss | ff |
|---|---|---|---|
| settle_us, latest start | 28.0 | 27.2 | 29.1 |
| settle from reset, median of the 16 starts | 25.7 | 26.3 | 28.5 |
| lock_us, latest start | 31.8 | 31.0 | 33.0 |
| bandwidth_mhz, peaking_db | 2.03, 0.78 | 1.81, 0.79 | 1.98, 0.78 |
| jitter_dco_ps, jitter_tdc_ps, jitter_fine_ps (estimate, fine code dithered) | 64.1, 1.82, 0.95 | 24.8, 2.38, 0.44 | 111.8, 1.40, 1.41 |
| jitter_ps (estimate) | 64.1 | 24.9 | 111.8 |
| CPU minutes | 2.98 | 2.47 | 3.14 |

With the refresh before it (a quarter of each whole-count read) the latest settle grew with the run, to
188, 185 and 183 us at tt, ss and ff, because some starts kept leaving the 20 ps band each time the
refresh moved B. With one update now worth at most 1.4 ps of lock point, 3,000 and 10,000 cycles give
the same latest settle within 1 us on each corner's case (tests/test_settle_length.py).

The 16 starts from reset take about 2 CPU seconds in all. A profile of one start puts 13 to 18 us in
each reference cycle, spread over the sequencer's registers (the copy of the old register values is
about a fifth of it), so the step was left as it is. The bench's time is in its transistor decks.

## What is not modelled

The PFD has no dead zone and the ring no switching lag or DNL, and the decode of the start-up model
never misreads. The time-domain DCO can carry white frequency noise from the thermal part of its phase
noise (`noise_seed`), but not its flicker, and the start-up model's DCO is noiseless. The register
bus and preset mode are not in the start-up model.
