# Loop bench time

The first loop issue asks for at most 23 minutes of one core for a loop bench run, and the plan's budget
table gives the loop 30 minutes a run (fits 5, a 200-cycle settling run 20 at about 6 s a cycle, the
ten-cycle run 5). The whole sign-off run must stay within 200 core-minutes. All figures are CPU minutes
that the loop bench printed for its own ngspice runs, at tt unless named, on schematics. Attempt 1 is
the last landed sign-off run before this one, with eight benches sharing eight cores. Attempt 3 was run
twice: by `signoff sim` of the loop bench alone at tt and at ss, two runs at once, with one warm cycle,
and in the whole sign-off run, with three warm cycles (at ss the logic's first valid read came at the
fourth edge) and the node shunt that the ff operating point needs.

| Attempt | What changed | Fits | TDC calibration | Settling run | Ten-cycle path | Whole bench |
|---|---|---|---|---|---|---|
| 1 | The two runs of the first landing: a full-deck alignment run with the reference held low, then three warm and ten judged cycles | 0.5 | 2.8 | 24.2 | 20.0 (alignment 6.5, run 13.5) | 47.5 (ss 42.5) |
| 2 | The settling run's time-step control (below) | | | no option taken | | |
| 3 | The ten-cycle path rebuilt: codes held at the operating point, the alignment on the DCO and its loads alone, one warm cycle, run alone | 0.5 | 1.6 (ss 1.2) | 18.2 (ss 15.3) | 10.2 (alignment 0.8, run 9.4; ss 0.7 and 8.1) | 30.4 (ss 25.6) |
| 3, in the sign-off run | As 3, with three warm cycles and a node shunt, every bench sharing eight cores | 0.5 | 1.8 (ss 1.4, ff 2.1) | 22.3 (ss 17.8, ff 26.6) | 14.2 (ss 11.6, ff 15.8) | 38.7 (ss 31.3, ff 45.0) |
| 3, in a later sign-off run | The same tree, with other simulations on the machine as well | | | | | 45.3 (ss 39.5, ff 51.2) |

## Attempt 2: the settling run's time-step control

Each option was tried on the tt settling deck of the last landed run, cut to 10.5 reference cycles, one
ngspice process on one core. The error column is the reference receiver's delay on the first three edges
against a run at a 10 ps maximum step, reltol 1e-4 and chgtol 1e-16 (1098.9, 1100.0 and 1100.4 ps),
which is the nearest to the true waveform that we ran. The source is periodic and the receiver has an
ideal supply, so any spread is the simulator's.

| Option | CPU s | Time points (rejected) | Receiver delay error, first three edges |
|---|---|---|---|
| as landed: trap, KLU, trtol 1, bypass, 100 ps maximum step | 69.9 | 7565 (1990) | -7.3, -8.1, -1.5 ps |
| only the two measured nodes saved | 68.1 | 7565 (1990) | (the measures found no vector) |
| trtol 7 | 77.3 | 7565 (1990) | unchanged (the same points as trtol 1: the option has no effect in this deck) |
| itl4 40 | 71.7 | 7565 (1990) | unchanged |
| newtrunc | 78.8 | 7565 (1990) | unchanged (the same points) |
| abstol 1e-10, vntol 1e-5 | 73.1 | 7536 (1967) | -7.4, -8.1, +0.1 ps |
| 50 ps maximum step (run later, with other simulations on the machine) | 84.1 | 8180 (1611) | -7.0, -5.8, -5.4 ps |
| 70 ps maximum step (the same) | 86.1 | 7772 (1824) | -7.8, -6.5, -7.6 ps |
| 200 ps maximum step | 83.5 | 7577 (2177) | -10.4, -9.6, -1.8 ps |
| 500 ps maximum step | 89.6 | 7660 (2269) | -10.4, -4.5, -8.6 ps |
| Gear, order 2 | 100.3 | 11356 (3312) | -11.2, -7.9, -9.0 ps |
| no device bypass | 94.1 | 7566 (1977) | |
| reltol 2e-3 (with itl4 40) | 55.8 | 5347 (1196) | -17.7, -28.1, -13.3 ps |
| reltol 3e-3 | 52.3 | 4364 (809) | -40.7, -45.1, -45.5 ps |
| chgtol 3e-14 | 52.1 | 4508 (849) | -22.3, -14.6, -5.9 ps |
| chgtol 1e-13 | 39.0 | 3071 (289) | -33.4, -18.4, -19.2 ps |
| the divider from a pulse source, no d_cosim or bridges | 73.4 | 7304 (1873) | -7.3, -17.4, -2.1 ps |

The logic in d_cosim costs nothing measurable; the time goes to about 850 transistors evaluated at 550
accepted points a cycle. Only looser tolerances cut the time, and each one that cut it by more than a
fifth moved the receiver's edges by 6 to 46 ps. The 200-cycle settling run with chgtol 1e-13 took 9.0
CPU minutes against 24.2, but with the same calibration its first error moved by 42 ps (938.5 against
896.8 ps), its final error from +2.5 to +7.5 ps and its settling time from 1.72 to 2.68 us. No option was
taken: a bench that reads a 50 ps lock band should not carry 20 to 40 ps of numerical error on its
reference edge.

## Attempt 3: the ten-cycle path

The full deck costs about 42 s a reference cycle at tt, because the 850 front-end transistors are
evaluated at every point that the 800 MHz DCO and its dividers need (108 points a ns). The DCO, its
dividers and its loads alone cost about 8.8 s a cycle. Two things made the first landing's path long:

- The bridges from the logic give half supply at the operating point, so the DCO's operating point was
  found with every code bit at half supply, and its fine DAC bias node took about 100 ns to settle after
  the codes went to their levels. The DCO ran 1.4% fast in the first cycle, and three warm cycles and a
  full-deck alignment run were spent on it. The operating point is now found with each code buffer's
  output held at its preset level.
- The alignment needs only the DCO and what it drives. It now runs on those alone, with the same code
  buffers, loads and time-step control, and the divider's flops start from one chosen state in both
  decks, because the solver found a different divider state in each.

## Analysis

The settling run's 200 cycles cost 22 to 24 minutes on their own at every corner measured (6.5 to 7.3 s
a cycle), which the plan's own estimate (20 minutes at about 6 s a cycle) also puts close to the issue's 23
minutes for the whole bench. With the fits and calibration (3.3 minutes) and a ten-cycle run of at least
13 full-deck cycles (about 9 minutes at 42 s a cycle), the bench cannot come within 23 minutes without
looser tolerances, which attempt 2 shows to move the reference edge by more than the numerical error we
accept. The row stays in signoff/pending with its best figure: 30.4 CPU minutes at tt and 25.6 at ss run
alone, 38.7, 31.3 and 45.0 at tt, ss and ff in the whole sign-off run (157 CPU minutes for the whole run).
