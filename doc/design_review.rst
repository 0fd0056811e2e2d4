Design review
=============

The plan was reviewed before any circuit was designed, by reading and by hand
calculation with a small sampled loop model, and nothing was simulated then.
Each finding below carries the case that fails, its severity, what we changed,
and the run or test that now covers it. A finding whose part is not built yet
is marked "not covered yet" and stands in ``signoff/pending`` under the name of
that part.

.. list-table:: Findings on the plan
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The ripple counter and the ring phase were sampled on one edge. A
       sample inside a carry reads the count up to half its modulus wrong,
       which moves the static phase error by about 93 ps and kicks the ADC
       clock in lock.
     - serious
     - Two counter banks, clocked on the rising and the falling edge of p0,
       half a ring period apart. The decode takes the bank whose edge is
       farther from the sampled phase, and learns the banks' offset. The
       count samples are coherent with the phase sample. The logic rejects an
       increment outside B - 2 to B + G_full + 2, and the increment after it.
     - ``tdc`` bench row ``tdc_bad_reads`` at every corner, with sample
       instants walked in slow and in fast mode (the walk reaches 4 to 9 of
       the 14 ring states so far, so it does not yet cover every state);
       decode tests in ``tests/test_tdc.py`` with the count lagging the
       phase; the logic bench's lagging-count and bad-read cases.
   * - 2
     - Loss of lock fires on the sequencer's own band steps and calibration
       steps, so start-up repeats without end.
     - serious
     - Lock detection runs only in track, after settling with calibrated
       gains, and every deliberate step blanks it for 128 cycles.
     - The sequencer in ``rtl/mayro_sequencer.sv``. The logic bench's
       ``start_up_follows_model`` runs the RTL beside the model's sequencer
       from reset to track and compares every cycle, and
       ``lock_lost_and_regained`` and ``fine_at_an_end_steps_the_band``
       take band steps without a false loss of lock.
   * - 3
     - A 64-cycle count can pick a band whose fine range can't reach the
       target, and a restarted search picks it again.
     - serious
     - A fine span of at least 12% of f in every band, and a band step with
       fine preset when fine sits at an end.
     - The fine span is in the ``dco`` bench (``fine_span_min_pct``). The
       logic bench's ``fine_at_an_end_steps_the_band`` puts the target 3.5%
       above a band centre with the next band at 1.002 of it.
   * - 4
     - 32 equal capacitor steps put the top bands about 5% apart, so a 6%
       fine span leaves 16% overlap at ss against the 25% row.
     - serious
     - The 12% fine span of finding 3.
     - ``dco`` bench at ss, -40 and 125 C, row ``dco_band_overlap``.
   * - 5
     - A nine-transistor TSPC divide-by-two falls through one clocked stage
       and rises through two, so the duty cycle at ss is 52.0 to 53.6%.
     - serious (estimate)
     - div2 is built for equal rise and fall clock-to-output delays, within
       15 ps at ss, and outbuf is balanced at ss.
     - ``clkout`` bench at ss with 10 mismatch samples, row
       ``adc_clock_duty``, which prints div2's rise and fall delays beside
       the duty cycle.
   * - 6
     - Above the loop bandwidth the shaped TDC noise is flat to 20 MHz, so
       the jitter budget was several picoseconds low.
     - serious
     - The DCO must reach -97 dBc/Hz at 1 MHz with a flicker corner at or
       below 300 kHz, and the TDC term is budgeted at 4.5 ps.
     - ``make model`` gives the jitter estimate with its parts by source, and
       ``tests/test_model.py`` checks the shaped TDC term against a
       time-domain run. The ``dco_noise`` bench measures the DCO's noise:
       -78.7, -81.9 and -73.2 dBc/Hz at 1 MHz with flicker corners of 649,
       433 and 927 kHz at tt, ss and ff, 15 to 24 dB over the DCO's share,
       mostly from the bias block's current noise. With it the model
       estimates 63, 41 and 116 ps (``tests/cases/dco_cut2_*.toml``), so the
       case still fails (``jitter`` in ``signoff/pending``).
   * - 7
     - The loop delay is two reference cycles, not one and a half, which
       moves the bandwidth by about 16% in a model that assumes 1.5.
     - minor
     - The logic captures the word on the falling reference edge and
       changes the codes on the next rising edge, and the model will use
       exactly this timing.
     - The RTL timing is in the logic bench's closed-loop case, and the loop
       model runs the PFD on the edges with fine moving four cycles after
       the window's reference edge (``tests/test_model.py``). The
       model-against-transistor comparison is row ``model_agreement``.
   * - 8
     - The CI time budget left out the faults and the drawn block.
     - minor
     - Every run is budgeted on one core, against 220 core-minutes.
     - The summed bench times of a whole sign-off run, and each block
       bench's time a run, in the README. The mmd bench's per-corner rows
       cost 2.8 CPU minutes in six runs, against 3.5 for the single row
       before them.
   * - 9
     - An open-loop gain calibration step of +64 codes drives the window
       through zero and reads the plant gain 7% high.
     - minor
     - The fine code steps down by 32 and then up by 32.
     - The gain calibration in ``rtl/mayro_sequencer.sv`` steps down 32 and
       then up 32. The logic bench's ``gain_check_catches_a_changed_plant``
       and ``start_up_locks_at_each_corner`` hold the calibrated code to
       the model's.

Cases from the second review
----------------------------

.. list-table:: Cases on the plan, second reading
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - B is measured only at start-up. A drift of the slow ring rate after
       calibration moves the lock point by 67 ps for each 1%, and beyond 4.7%
       the set-point is used up and the loop chatters.
     - serious
     - In track, the sequencer will force single slow cycles at intervals
       with the error held, and average their D into B. The lock detector
       will use the refreshed B, and a logic case will drift the slow rate
       by 20% after lock.
     - The logic bench's ``slow_rate_drift_in_lock`` (B rises 20% after
       lock, 4,000 cycles, lock point printed) and
       ``tests/test_sequencer.py``. The refresh follows B by at most 1/64
       of a state every 256 cycles, so a 20% step moves the lock point by
       about 220 ps for about a millisecond (``slow_count_tracking`` in
       ``signoff/pending``).
   * - 2
     - A ripple counter that settles late is read wrong, and the increment
       after a rejected one passes the range check as a 12 ns error.
     - serious
     - The count samples are clocked through delay taps matched to the
       ripple, and the logic rejects both increments that use a bad sample.
       The ``tdc`` bench walks the sample instant in slow and in fast mode.
     - ``tdc_walk`` bench, rows ``tdc_bad_reads`` and
       ``tdc_walk_states_*``, and the logic bench's bad-read case. The walk
       reads all 14 states in slow mode at tt, ss and ff and in
       divider-lead mode at tt and ss, each walk with a carry through bits 0
       to 6, but only 11 divider-lead states at ff (``signoff/pending``).
   * - 3
     - A normal starting phase can pin fine at an end during first lock, and
       the rule "fine at an end steps the band" then leaves the right band.
     - serious
     - Band steps will be decided on the integrator code alone, after the
       phase has been acquired, and the settling row will be run over
       starting phases across the whole reference period.
     - The band step is decided on the integrator code after first lock.
       The model bench judges settling over 16 starts (8 divider phases by
       2 ring phases), and the logic bench's ``half_and_double_fine_gain``
       starts from 8 divider phases.

Review of the first landing
---------------------------

The first landing was read again as a design review, with the block benches
also run at the crossings and the loop gains worked through a z-domain model.
Findings whose part is not built yet are marked "not covered yet" and stand in
``signoff/pending``.

.. list-table:: Findings on the first landing
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ff, 1.71 V and 125 C the TSPC counter bits float for 2^(i-1) slow
       ring periods and lose their state, so B reads 304 instead of 80.
     - serious
     - Static flops for counter bits 1 to 6 of both banks.
     - Row ``tdc_hot_low_supply``, the ``tdc`` bench at ff, 1.71 V and
       125 C, met with no bad reads (B 22.7, lead sign 1), and the ``tdc``
       and ``tdc_walk`` benches at ss (125 C).
   * - 2
     - With the bias block feeding the DCO instead of a kit resistor, the
       least fine span is 7.5 to 10.1% against the 12% the band plan needs.
     - serious
     - The DCO is benched from the bias block. Lowering the starve ratio
       alone pulled the top band at ss and -40 C below 800 MHz, so the bias
       resistor became n-diffusion, which holds the bias current within 18
       to 23 uA over every corner and temperature, and the fine DAC's full
       scale went to 107% of the base current.
     - ``dco`` bench fed by the bias block at every corner and both
       temperatures, row ``dco_fine_span`` (least 12.4% at ss and 125 C,
       and 25.2 and 15.4% at tt, -40 and 125 C, after the rebase onto the
       loop model). The fast-hot crossing (ff, 1.71 V, 125 C) was met once
       outside CI.
   * - 3
     - The sign flop is clocked by the raw reference while DN arrives a flop
       and two buffers later, so leads under 0.35 to 0.6 ns read as lags.
     - serious
     - The sign flop is clocked through a replica of DN's path.
     - The ``tdc`` bench's sign copy, whose divider leads by 89 to 98 ps at
       the PFD at the second fast read, and the row ``tdc_lead_sign``, met at
       tt, ss, ff and the fast-hot crossing.
   * - 4
     - The decode took bank A three states after its edge and learned the
       bank offset at two states only, so at ss (B about 58) it never
       learned it, and a read 14 x 2^i states high passed the range check.
     - serious
     - The farthest-edge rule (bank A for S' = 4 to 10), the offset learned
       at every state where both banks have settled (S' = 2 to 5 and 9 to
       12), and a read outside the range rejected with the read after it.
     - Decode tests in ``tests/test_tdc.py`` (B = 58.3, late counter bits,
       reads 14 x 2^i states high and low), the logic bench's stream case
       against the reference decode, the ``tdc_walk`` bench over all 14
       states, and the loop bench's TDC calibration at ss, which now learns
       the offset.
   * - 5
     - The static phase error misses at every corner (-49.6 ps at tt, -56.9
       ps at ss, -67.7 ps at ff).
     - serious
     - Third attempt, the TDC's second cut (a slow mode near B = 20,
       regenerating phase buffers, static upper counter bits, wire loads).
       The review's fix, fast and fastb through paths of equal depth, was
       not made as such. doc/attempts/static_phase_error.md has the three
       attempts.
     - Rows ``static_phase_error`` and ``static_phase_error_corners``, met
       in the whole run of 2026-12-21: -49.3, +24.6 and -7.0 ps at tt, ss
       and ff, and -31.6 to +3.7 ps in the 10 mismatch samples at tt. The
       crossing at ss, 1.71 V and -40 C reads +66.5 ps (``crossings`` in
       ``signoff/pending``).
   * - 6
     - The RTL's fixed reset gains leave 31 degrees of margin at tt and are
       unstable at ff.
     - serious
     - The loop bench presets gains from the plant gain it measures at the
       corner (kp g_p = 0.12, ki g_p = 0.0012). The reset gain code for
       start-up and ``cal_fail`` comes with the sequencer.
     - The loop bench at each corner for the preset gains. The reset gain
       code is picked from a table of four by the coarse plant gain
       (``tests/test_sequencer.py`` holds 45 degrees over each code's part,
       and the logic bench's ``largest_plant_gain_on_reset_gains`` runs the
       largest plant gain on it).
   * - 7
     - The lock verdict passed a loop that never acted, skipped unreadable
       words and passed a wrong-sign correction.
     - serious
     - The settling run must end within 50 ps of the set-point, every word
       of the ten-cycle run must be readable, the RTL's reads must agree
       with the bench's decode, and fine must move the right way while the
       error shrinks.
     - ``tests/test_loop_bench.py``: a dead loop, a lock point 58 ps off, an
       unreadable word, an RTL read apart from the bench's, a wrong count
       and a wrong-sign correction each give no lock.
   * - 8
     - The half-cycle datapath grew to 4,800 cells and did not route.
     - serious
     - A whole-cycle pipeline (three-cycle loop delay) with plain adders.
     - The ``flow`` bench's rows, with its cell count printed, and the
       loop bench's ten-cycle run, where the RTL's reads must agree with the
       bench's decode. The rows are met, but the logic without the
       sequencer is 2,502 cells and 5.36 mW by the flow's estimate against
       1,500 to 2,000 cells and 1 mW (``logic_size`` in
       ``signoff/pending``).
   * - 9
     - The ten-cycle run's ``.ic`` sat inside ``.control`` and was ignored,
       and its reset source left the logic unknown at the operating point.
     - serious
     - The ``.ic`` is above ``.control``, the Verilog bench top asserts
       reset at time zero, and the operating point holds the preset codes
       on the code buffers' outputs, because the bridges give half supply
       there.
     - Row ``lock_typical`` (loop bench at tt).
   * - 10
     - Wire loads were nearly absent, and an extracted ring runs at 0.45 to
       0.8 of its bare schematic.
     - serious
     - An estimated wire load on every net.
     - Done for tdc_core, tdc_count, dco, bias, mmd and div2 (outbuf has no
       net of its own above its leaf). The ``tdc`` bench's ``lsb_ps`` row
       covers the TDC, and the ``dco``, ``mmd`` and ``clkout`` benches the
       rest, each at -40 and 125 C. The ``dco_noise`` bench runs the DCO
       with the same loads. pfd and refrx are not covered yet.
   * - 11
     - A 100-cycle settling run is too short for the lock check with the
       calibrated gains and three cycles of delay.
     - serious
     - The settling run has 200 reference cycles.
     - Rows ``lock_typical`` and ``lock_corners``, met at tt, ss and ff in
       the whole run of 2026-12-21 (the 16-cycle mean settles at 1.84, 2.04
       and 1.50 us and holds).
   * - 12
     - A read 224 states low is rejected, but the read after it, 224 states
       high, passes the wide range.
     - serious
     - In track, D is accepted only within B + set-point plus or minus 8
       states, and four rejected reads in a row count as loss of lock.
     - The logic bench's ``misreads_in_lock``, with a read 224 states low
       and one 224 states high in lock.
   * - 13
     - With ``cal_fast`` held across both end samples, each is read with the
       ring fast, and one carry error moves G_full by 21%.
     - serious
     - ``cal_fast`` and ``cal_slow`` switch from one flop each, so both end
       points are read with the ring slow.
     - The TDC calibration in ``rtl/mayro_sequencer.sv`` raises and lowers
       each line from one falling-edge flop, and the lockstep case
       ``start_up_follows_model`` compares cal_fast and cal_slow with the
       model's every cycle. The tdc_repeat bench (signoff sim at ss,
       schematic) runs four fast calibrations from different ring phases
       with cal_fast timed as the sequencer times it. They agree within
       0.14% (22.38 to 22.41), but with cal_slow held high through the fast
       stretch, as the sequencer holds it, pfd_window leaves the window at
       0.84 V and G_full reads 22.4, under the sequencer's floor of 128.
       With cal_slow lowered on the same edges as cal_fast, all four read
       255.9, and the sequencer now lowers it so (model test
       ``test_calibration_lines_never_high_together``).
   * - 14
     - kp g_p = 0.13 puts the bandwidth at the top of its row, and a 10%
       gain error over it.
     - serious
     - kp g_p = 0.12 and ki g_p = 0.0012.
     - The loop bench's preset gains, and ``tests/test_model.py`` at plus and
       minus 10% gain error. With the RTL's timing the targets give 2.24
       MHz, and 2.67 MHz at a 16% gain error (doc/failures.md).

Minor findings of the same reading are kept below under the numbers that
follow the table above.

.. list-table:: Minor findings on the first landing
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The fine step is 104 to 176 kHz a code against the 100 kHz of the
       jitter budget.
     - minor
     - A dithered LSB: the filter adds the fraction it drops into the next
       good cycle's proportional sum (first-order error feedback), so the
       mean fine code follows the filter between whole codes. Without it the transistor
       loop at tt held a phase offset for 60 cycles and failed its lock
       check. The DCO's ports stay as they are.
     - The logic bench's ``filter_matches_model`` case against the model's
       filter with the dither, and rows ``lock_typical`` and
       ``lock_corners``. The model bench gives 2.8, 1.3 and 4.1 ps of
       fine-code jitter at tt, ss and ff against 1.5 ps, still counting the
       step as white truncation. Open in ``signoff/pending`` as
       ``fine_step``.
   * - 16
     - Only the dco bench reached both ends of the temperature range, the
       bias bench's load was not the DCO's diode, the tdc bench drives div
       from a kit buffer, and the mmd was tested at 1.4 GHz, below the
       DCO's top at ff.
     - minor
     - Every bench at both temperatures with its next stage as load.
     - The ``dco``, ``bias``, ``mmd`` and ``clkout`` benches at -40 and
       125 C, the bias bench into the DCO's and the TDC's own bias leaves,
       and the mmd at 1.2 times each corner's top DCO frequency (1.63, 1.36
       and 1.92 GHz). The tdc bench's div driver is not covered yet.
   * - 17
     - The leaf schematics are written by a Python schematic writer and
       carry a "generated" banner, and many size reasons only name the
       device's role.
     - minor (style)
     - The .sch files become the sources, each reason saying why that size.
     - The schematic writer, its banner and the test that compared the .sch
       files with it are removed, so the .sch files are the sources. The
       size notes of 25 leaves now give the reason for each width and
       length: bias_core, bias_sink, refrx_schmitt, refrx_driver,
       pfd_reset, pfd_window, pfd_buffer, every tdc leaf, the five mmd
       leaves, div2_tspc and outbuf_taper. Where the circuit and the
       documents give no reason, the note says what the size does. Only the
       note text moved, and ``make netlist`` gives the same netlists byte
       for byte. The five DCO leaves keep their notes until the DCO's
       redesign.

Review of the third landing
---------------------------

The third landing was read again as a design review, with the DCO's bias
lines checked for frequency noise with and without a gate filter, the model
run from reset over 32 starting phases and up to 10,000 cycles, and the
routed logic timed with the reference at 40% and 60% duty. Findings 2, 6,
9, 13's circuit bench and 14 are not covered yet and stand in
``signoff/pending``.

.. list-table:: Findings on the third landing
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The DCO's bias chain puts the jitter at 62, 24 and 106 ps at tt, ss
       and ff, and the gate filter that mends it was dropped on the wrong
       premise that its resistor's noise is not filtered.
     - serious
     - An RC low-pass of at most 20 kHz at the gates of the devices that
       deliver the ring's current, shorted through the start step, with the
       fine DAC steered under the filter.
     - The row ``jitter`` in the model bench (2.83, 3.01 and 2.82 ps at
       tt, ss and ff on schematics, estimate) and the dco_noise bench. The
       ring is fed from one side through pfet units on the filtered gate
       ``pgate``, and the DAC's units are steered between the ring's rail
       and a dummy (doc/attempts/dco_phase_noise.md).
   * - 2
     - The phase-noise bench takes every node's sensitivity from charge
       kicks, so a filtered gate reads as zero or wrong.
     - serious
     - Kv of each slow node from small steps, and ``.noise`` of the
       Kv-weighted sum.
     - The dco_noise bench holds ``pgate`` in the kicks' ``.noise`` and
       takes it by its Kv from 4 mV steps and ``.noise`` of Kv v(pgate),
       with the filter resistor's body noise, which the kit's model leaves
       silent, added. Before the filter, with pbias and nbias as the slow
       nodes at tt, the two paths read -78.66 and -77.82 dBc/Hz at 1 MHz
       (``--at kick_slow=1``, schematic).
   * - 3
     - The sequencer and calibrations existed only in Python, lock and
       ``cal_fail`` were tied to 0, and the model's reset gains were not the
       RTL's.
     - serious
     - The sequencer, frequency counter, calibrations, band search, lock
       detection and refresh of B in ``rtl/``, with their constants in one
       package (``rtl/mayro_pkg.sv``) that the model reads.
     - The logic bench's lockstep case ``start_up_follows_model`` (state,
       band, fine, gain code, lock, ``cal_fail`` and the calibration lines
       compared every cycle at tt, ss and ff), the closed-loop cases of
       ``tests/logic/test_loop.py``, and ``tests/test_sequencer.py``,
       whose package reader must fail on a line it can't parse.
   * - 4
     - The refresh moved B by a quarter of each forced read, so settle_us
       grew with the run, to 188 us at 10,000 cycles.
     - serious
     - Each forced read is clipped to one state and added with a weight of
       1/64 into B held to 2^-10 states, at most 1.4 ps of lock point an
       update at a 90 ps LSB. The model bench judges 16 starts over 10,000
       cycles.
     - ``tests/test_settle_length.py`` and ``tests/test_sequencer.py``
       (3,000 and 10,000 cycles agree within 1 us at each corner's case),
       and row ``settling`` at every corner.
   * - 5
     - The gain calibration failed inside its own accepted range at ss, and
       the reset gains had 38.7 degrees at the top of the range.
     - serious
     - The reset gain code is picked from a table of four by a coarse plant
       gain, first lock's still test scales with it, and a slope of zero or
       less is refused before it counts as a try.
     - The logic bench's ``half_and_double_fine_gain`` (0.5 and 2 times each
       corner's fine gain, 8 starting phases each) and
       ``test_locks_at_half_and_twice_the_fine_gain`` in
       ``tests/test_sequencer.py``.
   * - 6
     - The static phase error was the mean of three windows, whose choice
       alone moves it by about 10 ps, with 0.7 ps of margin at tt.
     - serious
     - One front-end subcircuit for the tdc bench, the loop and the walk,
       and the mean of at least 16 windows with its spread.
     - ``tdc_front_end`` in spice/ serves the tdc bench, the walk,
       tdc_repeat and the loop decks, with one step control in
       benches/front_end_step.spice. The tdc bench's 16 windows and their
       spread feed ``static_phase_error`` and
       ``static_phase_error_corners``. The spread is 12.1 ps at ss, and at
       ff every window opens at the same ring phase (signoff/pending,
       ``tdc_setpoint_windows``).
   * - 7
     - The model counted the fine code's step as white frequency error,
       where the filter's dither leaves white phase error.
     - serious
     - The fine-code term shaped by (1 - z^-1).
     - ``tests/test_fine_dither.py``, with the dither off and on against
       their closed forms.
   * - 8
     - The PI filter was most of the logic, and its longest path filled the
       cycle.
     - serious
     - The error saturated at 256 LSB and one gain code for both terms,
       with ki = kp (5/8) 2^-6 from the same partial products.
     - The ``flow`` bench's rows and cell count. The logic with its
       sequencer stays above the plan's 2,000 cells and 1 mW
       (``logic_size`` in ``signoff/pending``).
   * - 9
     - The plots showed a design that was not measured.
     - serious
     - Every plot from a named run of the current tree.
     - ``make plots`` runs the dco, loop and model benches at tt and draws
       the three plots from those runs, with the run and commit in each
       title. The noise plot takes the model case that the model bench
       writes from its own run.
   * - 10
     - The coarse plant gain came from the band search's counts, which
       measure the capacitor step.
     - serious
     - Two 128-cycle counts at fine 128 and 896 after the search.
     - ``start_up_follows_model`` and ``half_and_double_fine_gain``, and
       ``test_coarse_table_picks_by_product``.
   * - 11
     - One mantissa product with ki = kp 2^-6 peaks at 1.50 dB at a 16% gain
       error, and 2^-7 settles too late.
     - serious
     - ki = kp (5/8) 2^-6, and kp g_p = 0.11 for the four-cycle delay.
     - ``test_gain_error_keeps_bandwidth_in_row`` and
       ``test_gain_error_span_at_16_percent`` in ``tests/test_model.py``, and
       rows ``bandwidth`` and ``peaking``.
   * - 12
     - A forced slow cycle raised on the sample edge reads part of a window
       and walks B upward.
     - serious
     - The refresh's ``cal_slow`` from a falling-edge flop, half a cycle
       either side of the sample edge, and its read checked against B plus
       or minus 8 states.
     - ``slow_rate_drift_in_lock``, whose harness delays the calibration
       lines by 350 ps, so a line raised on the sample edge lets the window
       run fast.
   * - 13
     - The gate filter's node does not settle within the start step on a
       20 uA diode.
     - serious
     - A replica diode 10 to 20 times stronger while ``filt_fast`` is high,
       and a start step that ends when two 32-cycle counts agree.
     - The start step's rule is in the RTL and in the lockstep case. Row
       ``dco_start_up`` of the dco_start bench (from a 100 ns supply ramp
       with ``filt_fast`` high, within 0.1% of the final frequency at 1 us
       at tt and at ss, which runs at 125 C with high R).
   * - 14
     - Sixteen more set-point windows cost about 1.6 minutes in each of 14
       tdc runs.
     - minor
     - G_full from four fast cycles and B from 16 to 32 slow ones.
     - Not taken: the bench already takes B and G_full from the ring's own
       periods over three slow reads and one fast interval. With the step
       control that the figure needs, a set-point cycle costs about 14.5
       CPU s at tt and a run 231 to 351 s (signoff/pending,
       ``tdc_bench_time``).

The minor findings of that review: the source units that deliver the ring's
current are now 2 um long, and dco_stage's notes give the reason for each
width. The DAC's carry under mismatch and the loop bench's structure are not
covered yet. The model's reset gains now
come from the package that the RTL uses. The pending rows were rewritten to
give the figure, the run and the next step. The logic's port and register
tables are in ``doc/logic.md``, and there is no top-level subcircuit yet.

Review of the gate-filtered DCO
-------------------------------

The DCO's ring became a current-fed ring, whose rail is fed by pfet units on
one RC-filtered gate, in place of per-stage starve devices. One reviewer with
no part in the design read the specification, the plan and the new circuit,
and ran the tuning bench, the fine-step bench and decks of its own at ss, tt
and ff with ten mismatch seeds. The rail was found 6 to 8 times less
sensitive to a supply step than the old starved stages (+1.1 MHz for 10 mV at
ss, 125 C, against +8.4 MHz), the taps restore full swing at every corner,
the gate capacitor stays in strong inversion, and the filter resistor's
noise is about -124 dBc/Hz at 1 MHz.

.. list-table:: Findings on the gate-filtered DCO
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Under mismatch the replica diode leaves the filtered gate 4 to 6 mV
       off the main diode's level, so the DCO drifts by 50 to 150 fine codes
       with a time constant of about 77 us after ``filt_fast`` falls (ten
       seeds at each corner). Most of it arrives after first lock, which
       tracks it.
     - serious
     - A one-shot from ``filt_fast`` (a poly resistor into a MOS
       capacitor and a NOR) turns the replica off 0.42 to 0.71 us after
       ``filt_fast`` rises, with the resistor still shorted, so the main
       diode alone sets the gate before ``filt_fast`` falls. Eight seeds at
       ss, 125 C were within 6.5 codes at 1.28 us and 0.27 codes at 2.0 us
       in decks outside the benches.
     - Row ``dco_filter_mismatch`` of the dco_dac bench (ten mismatch
       samples at tt, static difference at most 1 code) and row
       ``dco_filter_switch`` of the dco_step bench. The drift during the
       start step itself is covered only by those outside decks.
   * - 2
     - The diffusions of the resistor's short and its dummy leak about
       0.2 nA into the filtered gate at 125 C, so ``filt_fast`` falling
       moves the DCO by 5 to 6 fine codes with nominal devices (dco_step
       at ss read 5.72 codes against 1).
     - minor
     - The short and its dummy sit in a p-well over deep n-well, tied to
       pbias, so their junctions have no voltage across them. pgate is
       within 0.03 uV of pbias at every corner and temperature.
     - Row ``dco_filter_switch`` (dco_step at tt, ss and ff).
   * - 3
     - The DAC's binary carries go backwards in four of ten mismatch seeds
       at ss, 125 C (-1.06 LSB at 512), and the row reads only the 511 to
       512 carry.
     - minor
     - Not done yet: the top four bits decoded into 15 equal segments of
       64 units, with larger units.
     - Row ``dco_dac_carry``, which still misses and stands in
       ``signoff/pending``. It reads only the 511 to 512 carry.
   * - 4
     - The DCO draws 5.35 mW at tt, 125 C and 5.82 mW at ff, 125 C against
       the plan's 5 mW for the block, because the unselected DAC current
       goes to the dummy.
     - minor
     - None: the specification's 22 mW for the whole is not at risk (the
       lock run's analog power is 7.47 mW at tt).
     - The dco bench's power_mw and the lock run's power row.

Documents read against the specification
----------------------------------------

.. list-table:: Findings on the documents
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The README omitted the static phase error's set-point and the DCO's
       crossing misses, and added the logic's slow-corner power to the
       analog blocks at tt.
     - minor
     - Set-point named, misses listed, total withdrawn.
     - ``crossings`` and ``power_typical`` in ``signoff/pending``.
