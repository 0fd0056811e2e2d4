# Logic size

The plan puts the whole logic, sequencer included, at about 1,500 to 2,000 cells on sky130hd with
ripple adders, and budgets 1 mW for it. The figures below are the flow bench's own, after placement and
routing with buffers, and its power is OpenSTA's estimate at the slow Liberty corner with the default
activity (0.1 transitions a reference cycle on every input). The specification's limit is on the total
power in lock at the typical corner: the analog blocks' power at tt (loop bench) plus the logic's.

| Attempt | What changed | Cells | Setup / hold slack | Power | Run |
|---|---|---|---|---|---|
| 0 | Half-cycle datapath of the first landing, parallel-prefix adders | 4,800 | did not route | | first landing |
| 1 | Whole-cycle pipeline, ripple adders and the flow's default adder mapping, no sequencer | 2,492, then 2,713 with the fine code's dither | +0.249 / +0.159 ns | 4.95 mW | clean-clone runs of 2026-12-21 before the sequencer |
| 2 | One gain product: the error saturated at 256 LSB, one barrel shift and one set of partial products for both terms, ki = kp (5/8) 2^-6, no sequencer | 2,502 (a first cut of 2,591 missed setup by 7.41 ns) | +0.300 / +0.113 ns | 5.36 mW | flow bench on the filter's branch |
| 3 | The sequencer built for size: one shared adder for every sum, serial restoring division over 13 cycles, one step timer for every count, narrow counters | 5,289 (4,906 in synthesis, 599 of them flops), and 5,346 after the calibration lines were kept apart | +0.396 / +0.106 ns, then +0.476 / +0.121 ns | 10.6, then 10.5 mW | clean-clone runs of commits 87d2fe7 and f8b6188 |

## Where the cells are

Of the 4,906 cells that synthesis gives on commit 87d2fe7, 599 are flops: 425 falling-edge flops with
reset (dfrtn), 116 rising-edge ones and 58 with set. The sequencer holds about 250 of them (the 21-bit
sum, B with its ten fraction bits, the 11-bit timer, the division's remainder and quotient, G_full,
the set-point, the gain codes and the lock detector's counts), and the rest sit in the decode, the
filter, the register block and the falling-edge copies of its registers. At roughly one flop and one to two gates of next-state logic for each bit
held, the flops alone use most of a 2,000-cell budget, so the plan's figure cannot be met by trimming
adders. It needs fewer bits held: the falling-edge copies of the registers shared with the sequencer's
own codes, the division's operands read from the registers that already hold them, and the sum narrowed
to what each step needs.

With the last estimate, the analog blocks at tt and the logic at the slow Liberty corner came to 18.8 mW,
which is not the total at the typical corner (signoff/pending, power_typical). The row stays in
signoff/pending as logic_size.
