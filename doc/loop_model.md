# Loop model

The loop model in model/ is a sampled model of MAYRO at the reference rate (T_ref = 20 ns). Phases
are held in TDC LSB, and one step is one reference cycle. It has two halves that share their inputs: a
z-domain half for the bandwidth, peaking, phase margin and the jitter estimate, and a time-domain half
that runs the loop cycle by cycle with the RTL's decode and filter in integers. `make model` runs both at
one corner from a TOML file (tests/cases/tt.toml by default, or `make model MODEL_CASE=...`), and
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
with a 24-bit integrator of 14 fraction bits, fine taken as its top 10 bits, and the clamps at 0 and
1023. Each gain is a 4-bit mantissa times 2^(shift - 10) codes an LSB. The range check of the decode
(B - 2 to B + G_full + 2, and the read after a bad one) is kept, so a bad read holds fine.

## Timing

The window that opens at reference edge k closes at its divider edge and is in the sample at edge
k + 1. The logic captures that word on the falling edge, registers decode and error a cycle later and
the filter the cycle after, and fine changes at edge k + 4. A divider that leads closes its window at
the sampling edge, so that read comes a cycle sooner. The time-domain loop does not assume either case,
because it runs the PFD on the edges themselves.

The new code also runs for the set-point time (1/64 of a period) before the next divider edge, so that
edge already carries 1/64 of the drift. In the z-domain, with the phase x in LSB,

x(k+1) - x(k) = -g_p [(1 - a) c(k) + a c(k+1)], a = 1/64,

L(z) = g_p (kp + ki / (z - 1)) ((1 - a) + a z) z^-4 / (z - 1).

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
| `filter.kp_mantissa`, `kp_shift`, `ki_mantissa`, `ki_shift` | register codes, mantissa 0 to 15, shift 0 to 15 |
| `noise.dco_dbc_hz` | DCO phase noise at `noise.offset_hz`, flicker included (default -97 dBc/Hz at 1 MHz) |
| `noise.flicker_corner_hz` | 1/f^3 corner (default 300 kHz) |

The noise defaults are the jitter budget's targets and not a measurement. The model bench will give
the measured figures.

## Figures

| Figure | How it is found |
|---|---|
| `bandwidth_mhz` | -3 dB frequency of x over the reference phase |
| `peaking_db` | highest level of that transfer |
| `phase_margin_deg` | 180 degrees plus the phase of L at unity gain |
| `jitter_ps` | estimate, 10 kHz to 20 MHz at the 400 MHz ADC clock, with its parts below |
| `jitter_dco_ps` | DCO phase noise through 1 / (1 + L) |
| `jitter_tdc_ps` | q uniform over one LSB, first-differenced, through L / (1 + L) |
| `jitter_fine_ps` | fine truncated to a whole code, uniform over one code, through g_p / ((z - 1) (1 + L)) |
| `step_settle_ns` | the loop bench's judge on a 1 ns step from the set-point, over 200 cycles |
| `step_final_ps`, `step_undershoot_ps` | the step's final 16-cycle mean and its lowest point, from the set-point |

Division by two keeps the edges' time jitter, so the integral is the same at the DCO and the ADC clock.
The reference receiver, the PFD, the TDC ring's own noise and the dividers are not in the estimate yet.

## Results at tt

The tt case is the loop bench's last tt run on schematics (B 19.50, G_full 334.5, band 22, fine 400,
143.2 kHz a code, kp 8 shift 8, ki 10 shift 1). The two other columns scale K so that the same codes
give kp g_p of 0.108 and 0.132, a calibration error of about 10% either way. All figures are from the
model.

| Figure | kp g_p 0.108 | tt, kp g_p 0.120 | kp g_p 0.132 |
|---|---|---|---|
| bandwidth_mhz | 1.93 | 2.24 | 2.52 |
| peaking_db | 0.78 | 0.82 | 1.17 |
| phase_margin_deg | 57.1 | 54.6 | 51.9 |
| jitter_ps (estimate) | 8.1 | 8.0 | 8.0 |
| jitter_dco_ps | 7.5 | 7.2 | 7.0 |
| jitter_tdc_ps | 1.7 | 1.9 | 2.2 |
| jitter_fine_ps | 2.6 | 2.9 | 3.1 |
| step_settle_ns | 2520 | 2260 | 2020 |
| step_undershoot_ps | -101 | -131 | -172 |

## Against the plan

The plan's figures (2.0 MHz, 61 degrees and 0.65 dB at kp g_p = 0.12 and ki g_p = 0.0012) come back
when fine moves three cycles after the edge whose window it reads: the model then gives 1.96 MHz, 61.2
degrees and 0.66 dB, and 1.47 to 2.49 MHz with at most 0.74 dB over a 16% gain error. The small
difference from 1.99 MHz is the filter's form, since the RTL adds I(k-1) and not I(k).

The RTL takes one cycle more, because the window is sampled at the next edge. With that cycle the same
gains give 2.24 MHz, 54.4 degrees and 0.84 dB, and over a 16% gain error 1.74 to 2.67 MHz with up to
1.51 dB, so the high end misses both the 2.6 MHz and the 1.5 dB limits. Within 10% it stays inside
(1.93 to 2.52 MHz, at most 1.19 dB). kp g_p = 0.11 and ki g_p = 0.0011 would give 1.99 MHz, 56.5 degrees
and 0.80 dB, and 1.51 to 2.42 MHz with at most 1.03 dB over 16%.

In the transistor settling run at tt the 1 ns step undershot by 135 ps. The model at the tt codes,
with the lock code at the preset fine, undershoots by 131 ps, and a linear model with the plan's timing
by 82 ps. The undershoot depends on where the lock code lies. With the lock code estimated from the
run's first five cycles (404.5, against its preset 403) the model undershoots by 88 ps, and the largest
cycle-by-cycle difference from the run is 62 ps, 6.2% of the step. This is a check against one run's
log, because the model bench and its `step_error_pct` are not built yet.

With the DCO at its budget target, the DCO term is 7.2 ps against the budget's 6.5 ps, because the
transfer from the DCO to the output rises 4.5 dB above unity between 1 and 3 MHz. The fine-code term is
2.9 ps against 1.5 ps, because the step is 143 kHz and not 100 kHz. The three parts add to 8.0 ps, and
with the budget's terms for the TDC ring, the reference path and the dividers (1.5, 2 and 2 ps) to about
8.6 ps, against the 15 ps limit and the 11 ps stretch row.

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

## What is not modelled

The PFD has no dead zone and the ring no switching lag or DNL. The time-domain DCO can carry white
frequency noise from the thermal part of its phase noise (`noise_seed`), but not its flicker. The
sequencer, band search and calibrations are not modelled yet. The time-domain loop can be opened
(`Loop.open`), and band and fine loaded at any edge (`Loop.load`), as they will need.
