Design review
=============

The plan was reviewed before any design work, and a second set of cases was read from the plan and the
specification later. Each finding below has its failing case, its severity, the fix that was taken and the
test or run that covers it. A run named here exists in the repository and runs in CI unless the row says
otherwise.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Auto-zero tied AP to ON while the run loop returns OP to AP, so one of the two loops was positive
       feedback and the outputs hit the rails in the first phi1.
     - blocks the design
     - Auto-zero ties AP to OP and AN to ON (ramp_azsw), and AP inverts to OP in ramp_core.
     - ``loop`` bench: pm_deg and pm_az_deg are printed as failing unless the low-frequency loop phase is
       that of negative feedback. ``top`` bench: bad_steps.
   * - 2
     - Auto-zero phase margin was budgeted on 2.7 pF, but each output also carries C_AZ through its switch.
     - misses a row
     - The loop bench takes the auto-zero margin with the real ramp_azsw switches and C_AZ on each output.
       Their series resistance times C_AZ came to 0.8 ns at tt and 2.3 ns at ss_cold, not the planned
       0.3 ns, which costs a few degrees at the 9 MHz crossover. pm_az_deg is 75 to 79 degrees.
     - ``loop`` bench, row phase_margin_autozero at every corner.
   * - 3
     - Controls latched at the CLK rise changed UP while phi2a was still closed, and entering auto-zero
       closed its switch before the run switch opened.
     - misses a row
     - ramp_clkgen latches RST, AZ, STEP and UP in the gap after phi2 and phi2a open and applies them from
       phi1. A second latch stage orders the run and auto-zero switches.
     - ``top`` bench (a reversal and a 2-cycle refresh), rows function_typical and function.
   * - 4
     - Whole-circuit benches drove the controls from sources, so the controller never met the transistors.
     - misses a row
     - ramp_ctrl.sv runs inside the top and startup decks through d_cosim with Icarus, with a bench
       quantizer on OUTP minus OUTN whose code is 32 steps wide (bench/controller.inc). The controller itself
       commands the reset hold, the steps up, the refresh and the steps down.
     - ``top`` and ``startup`` at every corner, rows function_typical, function, power and startup.
   * - 5
     - The controller reversed only when the code left the target, so a missing code or an unreachable
       target never reversed.
     - blocks the controller
     - logic/ramp_ctrl.sv reverses whenever the code passes the target in the travel direction, counts an
       excursion per reversal, reports zero for a code never read and ends with limit_hit after 6,400 steps
       in one traverse (finding 16).
     - ``logic`` bench cases missing, beyond_swing, beyond_curve and flicker, row logic_bench; the planted
       fault reverse_on_leaving_target.patch fails it.
   * - 6
     - CI did not fit: five full windows per ripple run, 1 uV tolerances and unsettled CMFB hold nodes.
     - blocks CI
     - Ripple runs use 16-step windows. CMFB hold nodes start from .ic in window and psr. The CPU time of
       each bench is measured at this landing.
     - CPU times in doc/runtime.md. The ripple-phase sweep is listed in signoff/pending.
   * - 7
     - .noise on the held output gives the amplifier's own noise, which the ramp does not store.
     - misses a row
     - step_noise_uv is the noise stored by each step. The held-output noise is printed apart.
     - ``noise`` bench, row step_noise at every corner at 85 C.
   * - 8
     - Delta C is 1.04 fF, so wiring near the input capacitors moves the step.
     - misses a row
     - layout/ramp_core.tcl places Ci1 and Ci2 of each side as a mirrored pair in a common-centroid quad at the
       edge of the CF array, with B1 and B2 leaving from the outer corners, away from T and S. The extracted
       coupling from B to T is 6.740 fF for Ci1 and 6.792 fF for Ci2 on each side. The 0.052 fF difference
       comes from Ci2's 70 nm longer edge, since a scratch extraction with Ci2 drawn at Ci1's size gave
       6.740 fF for both, so the wiring adds no imbalance that the extraction resolves. Read against the
       0.03 fF of the plan, the pair differs by more, and all of it adds to the intended dC.
     - Every staircase row of ``signoff/ramp.toml`` runs on the extracted core. The coupling figures are
       from ``signoff extract signoff/ramp_core.toml ramp_core`` (doc/layout.md).
   * - 9
     - CMFB hold capacitors start empty after power-up, and 3 reset cycles leave the input pair out of
       saturation at ss_cold.
     - misses a row
     - RST and AZ stay high for 32 cycles after the supply is up.
     - ``startup`` bench, row startup at every corner. It also prints input_cm_v, the amplifier input
       common mode in the hold cycle after release (0.909 V at ss_cold, against VCM of 0.90 V).
   * - 10
     - Two budget lines used a smaller ratio than 0.039.
     - degrades margin
     - 0.039 in every budget line.
     - ``psr`` bench, rows ripple_step_shift and ripple_reversals.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The ripple bench ran auto-zero on a quiet supply, so an offset frozen on C_AZ by the ripple edge
       never reached the measured steps.
     - misses a row
     - The psr deck starts the ripple before RST and AZ, runs a complete auto-zero and 16 steps for each
       ripple phase, and compares with a separate quiet run.
     - ``psr`` bench, rows ripple_step_shift and ripple_reversals, with and without mismatch.
   * - 2
     - A 5,400-step limit over the whole run stops a good part with a 150 uV step before it finishes.
     - misses a row
     - Not built yet. The controller's step limit is to restart at each reversal, so it bounds one
       traverse of the span.
     - Listed in signoff/pending (controller_step_limit), with a logic case at 150 uV near the far end.

Findings on the first landing and the remaining plan
----------------------------------------------------

The first landing was read with its waveforms around the auto-zero release, and the two remaining pieces of
work were read against it. Findings 15, 16 and 19 concern the controller and the model, which are not built
yet, and stand in signoff/pending until they are.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 11
     - The summing nodes kept +81 uV differential after a release from +0.4 V at ss_cold and -83 uV from
       -0.4 V, so the step moved by 2.5 % with the window start, and a refresh halfway along a ramp would
       bend it by about 5 mV.
     - misses a row (INL)
     - The offset was set while the AP-OP switch opened, because part of its charge went through C_AZ into a
       summing node that was not held and that showed the level-dependent junctions of F through CF. AP-OP
       now opens first on its own gate pair (AZA, AZAB) with edges of about 1 ns, the summing-node switch
       opens about 2 ns later and is 40 um wide (doc/failures.md).
     - ``refresh`` bench: releases after a reset and after a refresh at -0.4 and +0.4 V in one run, and the
       row release_offset_spread bounds the largest difference at 18 uV at every corner. ``window`` prints
       sum_offset_uv at each start. The review's +-9 uV on each offset is not a row, because the drawn core
       adds an offset that is the same at every level (6.4 uV at 0 V, tt), which such a bound would judge.
   * - 12
     - bench/initial.inc picks the second-stage hold level by the supply and starts every mismatch sample
       from nominal levels, so the first steps of one sample drifted by 0.8 %.
     - degrades margin
     - Every window run starts from the settled state of its corner or of its mismatch sample at tt
       (bench/settled.inc, from make settled), resets for 3 cycles, prints cm_move_uv, the movement of both
       common modes over the last reset cycle, and stops above 20 uV (doc/failures.md).
     - ``window`` at every corner and sample (step_deviation, cm_move_uv), and ``make crossings``.
   * - 13
     - startup.settle_us is the schedule, 44.99 us at every corner, and cannot show a slower start-up.
     - degrades margin
     - The startup bench also prints cm_settle_us, the time from which both common modes stay within 2 mV.
     - ``startup`` bench, printed at every corner, no row.
   * - 14
     - The MIM generator refuses sides over 30 um and goes on drawing, while the Miller capacitors were
       32 um square.
     - blocks the layout
     - The Miller capacitors are 4 units of 15.66 um a side (2.00 pF against 2.07 pF). layout/ramp_core.tcl
       stops with a non-zero exit on any message a generator prints and on any Magic DRC error.
     - ``make layout``; ``signoff run signoff/ramp_core.toml`` (drc, lvs); the planted fault
       miller_one_unit.patch fails phase_margin.
   * - 15
     - Samples taken while AZ is applied read the auto-zero level, so a controller would reverse on them.
     - blocks the controller
     - The controller ignores every read taken while RST or AZ was applied and compares again from the hold
       cycle, and counts a level once, at its first valid read. ramp_model.sv drives its output to the
       auto-zero level (0 V) while AZ is applied.
     - ``logic`` bench cases refresh_900 and refresh_512 with their no-refresh twins (one reversal per pass,
       equal counts); ``top`` at every corner (one refresh, one reversal per leg).
   * - 16
     - The release offset makes down steps smaller than up steps, so a 5,400-step limit stops a slow part.
     - misses a row
     - STEP_LIMIT is 6,400 steps and restarts at every reversal, so it bounds one traverse.
     - ``logic`` bench case slow_down_step (150 uV up, e = +11.7 uV, preset +0.4 V, target 1, 16
       excursions): a 6,314-step first traverse and no flag; beyond_swing still flags at exactly 6,400.
   * - 17
     - The ripple sweep without mismatch barely resolves a shift, while the mismatch samples were judged at
       two phases never shown to be their worst.
     - misses a row
     - The sweep also runs the worst mismatch sample, and CI's psr deck runs the union of the worst phases.
     - ``make ripple-sweep`` (tables and plot in doc/ripple/), ``psr`` bench in CI.
   * - 18
     - The window spread mixes the release offset with the step's own dependence on the output level.
     - degrades margin
     - The release part is bounded alone (finding 11). The window post script prints step_level_uv, the mean
       step less 0.0377 times the summing-node offset, whose spread over the three starts is the level part.
     - ``window`` at every corner, figures in README. The model bench takes g from the capacitor table and
       the gain, e at each auto-zero level from the summing-node offset, and the level slope from steps whose
       release part is taken out (bench/model_params.sp), and compares model and transistors at all three
       starts: ``model`` rows ramp_inl and model_agreement at every corner.
   * - 19
     - With the controller in the decks one step is always in flight, so fixed cycle windows would take a
       hold cycle as a step.
     - misses a row
     - The decks record the controller's RST, AZ, STEP and UP at every cycle, and bench/steps.py takes each
       leg from the STEP cycles, reads a step's level at the first cycle after it that shows no preset or
       auto-zero, and accepts 32 to 36 steps a leg. The controller's reset is released at the end of the
       supply ramp in the startup deck, so its 32-cycle hold ends at fall 42 as before.
     - ``top`` and ``startup`` at every corner; tests/test_steps.py (legs of 32 to 36, a last step read after
       the refresh, a short reset hold, a missing refresh, swapped or missing legs).
   * - 20
     - With the ripple edge 5 ns before a CLK edge, the worst of six mismatch samples shifted the step by
       4.8 %, and a 30-sample run at those phases read up to 8.4 %.
     - misses a row
     - The second-stage loads took their gate from CMC2, which sat on the CMFB hold capacitors to the outputs
       and followed only half of a supply edge. The loads now take VBP, which follows VDD, and the output
       common mode is set by an NMOS pair on CMC2 (doc/failures.md).
     - ``make ripple-mismatch`` (30 samples at the worst phases): largest shift 0.82 % against 9.5 % before,
       on the schematic. ``make ripple-sweep``, tables and plot in doc/ripple/. ``psr`` in CI, rows
       ripple_step_shift and ripple_step_shift_mismatch, on the extracted core, where the unequal parasitics
       of the drawn amplifier inputs add up to 2.5 % without mismatch (signoff/pending,
       ripple_extracted_asymmetry).

Review of the release sequence and the second-stage loads
---------------------------------------------------------

Two changes alter the architecture: the release sequence of auto-zero (finding 11) and the
second-stage common-mode control (finding 20). One reviewer with no part in them read both against the
specification and the plan, and ran short scratch simulations on the schematic. Headroom of the NMOS pair
and the loads (at least 0.32 V above Vdsat at ss_cold, ff_hot, ff at 1.71 V and ss with res and cap low),
the sign and range of the common-mode loop, start-up from zero with CMC2 at 0 V at ss_cold and ff_hot, the
entering order of auto-zero, and power (0.67 mW at tt) held.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 21
     - At ff, 85 C, 1.71 V with res and cap low the spread of the release offsets was 18.8 uV on the
       schematic, against 18 uV. On the extracted core the listed crossing at ss, 1.71 V, 0 C with res and
       cap low reads 20.9 uV.
     - misses a row
     - Not fixed. The spread is met at tt, ss_cold and ff_hot on the extracted core.
     - ``make crossings`` (refresh at the crossings), listed in signoff/pending (crossing_release_offset).
   * - 22
     - The summing-node switch finishes opening only 0.27 to 0.36 ns after the amplifier-side PMOS at ff,
       and 0.5 to 0.8 ns before RUN starts to close at every corner. Slowing it by 0.8 ns made the spread
       worse.
     - degrades margin
     - Not fixed. A self-timed sequence (RUN gated by the finished AZS edge) is the proposed fix.
     - Listed in signoff/pending (release_timing_margin).
   * - 23
     - The core-alone gain bench still closed CMC2 about VBP, so it held the outputs at 0.919 V instead of
       0.899 V (0.06 dB of gain).
     - degrades margin
     - bench/core_gain.sp closes CMC2 about VBN, as bench/state.inc does.
     - ``signoff run signoff/ramp_core.toml``, row core_gain.

Findings on the work beyond the specification
---------------------------------------------

The extraction of the drawn core was read pair by pair, and the plan's section on the work beyond the
specification (symmetric core, switch network drawn, self-timed release, many-column search mode) was worked
through by hand. Findings 25, 26, 28 and 29 belong to the many-column search mode, whose runs are the ``columns`` and
``array`` benches.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 24
     - The extraction of the first drawing paired badly (AN 2.81 fF to VDD against 0.57 fF for AP, XP 13.6 fF
       to TAIL against 1.0 fF, OP 20.0 fF to VDD against 27.5 fF for ON), and without mismatch the step moved by
       2.15 to 2.48 % under ripple, against 0.01 % on the schematic.
     - degrades margin
     - layout/ramp_core.tcl redraws the core mirror-symmetric about a vertical axis, the input pair as a
       common-centroid quad across it. Every P/N entry of the extraction is within 2 % or 0.05 fF of its twin
       (66 of 134 entries were over before, none of 88 after). The ripple shift without mismatch is about
       0.013 % at every corner, and a 30-sample run at the worst phases reads 0.094 to 2.35 % (1.32 to
       4.64 % before).
     - Pair table (layout/pairs.py, bench ``pairs`` and project row core_pair_balance in
       signoff/ramp_core.toml), tables in doc/layout.md. ``make ripple-sweep`` at tt on the extracted core
       (doc/ripple/tt_extracted.csv), ``make ripple-mismatch``, and ``psr`` in CI at the worst phases. The
       sweeps at ss_cold and of the worst samples 2, 30 and 12 ran later at 1 ns on the final circuit (doc/ripple.md).
   * - 25
     - A group of 64 columns in 2 pF leaves 31 fF a side a column, whose kT/C is 0.72 LSB rms at 85 C.
       Columns of 194 fF load each output with about 13 pF, and the phase margins fall to about 41 to 54
       degrees, or the second stage needs about 1.8 mW.
     - blocks the design
     - 125 fF a side a column, a group of 2 pF over that, 16 columns (the COLUMNS parameter of
       ramp_array_ctrl). A larger group is a separate mode with a stronger output stage and rows of its own.
     - ``columns`` bench: the window from +0.4 V with 16 column samplers of 125 fF a side in place of the
       2 pF, rows column_settle, column_step_mean and column_step_deviation at every corner
       (doc/columns.md). ``array`` bench with 16 behavioural columns and row array_inl_error.
   * - 26
     - One dead column at target 511 keeps the ramp going to the 6,400-step limit, about 8,000 cycles
       against about 240 for a target, and with the stuck flag cleared per target this repeats for every
       target, about 320,000 cycles.
     - misses a figure
     - A calibration traverse marks dead columns for the whole run, and a search excursion reverses at most
       96 steps after half the columns have passed and marks the rest stuck for that target.
     - logic/ramp_array_ctrl.sv: the calibration traverse marks a column that never passes for the run, and
       an excursion reverses at most 96 steps after half the columns have passed. ``array`` bench cases
       stuck_low, stuck_high and offset_40 (each flags its column, the other 15 are counted, and its test
       time is printed against the normal run), row array_bench (doc/array.md).
   * - 27
     - A self-timed release that takes AZS from the far end of AZA alone does not bound AZAB, the later edge,
       and RUN taken from AZS has the same hole on AZSB.
     - degrades margin
     - In ramp_clkgen AZS opens once far-end sense lines of both AZA and AZAB show that switch open, and RUN
       is a NAND of its own request and "AZS open" from the senses of AZS and AZSB, so RUN still opens first
       on entering auto-zero. After a reset AZA also waits about 2 ns behind PRE, whose gate wire had moved
       the release offset with the level (doc/failures.md).
     - ``refresh`` prints both gaps at the switch thresholds and the project row release_gap holds the
       smaller to at least 1 ns at every corner, beside release_offset_spread. ``make crossings`` (refresh at
       the four crossings). The switches are still schematics (signoff/pending, release_gap_extracted).
   * - 28
     - With target 600 run for 8 excursions, the ramp ends below the lowest column's code 600, and a next
       target of 596 finds a third of the columns already past it, so code 596 reads 12.5 % narrow. An odd
       count of excursions or an unsorted list does the same.
     - misses a figure
     - The controller rejects an empty or unsorted list and an odd or zero count, and before each target moves
       without counting until every enabled column reads below it.
     - ``array`` bench cases descending, odd_excursions and empty_list (each raises error with no step and
       no frame) and adjacent (targets 600 and 601, counts against each column's curve), row array_bench.
   * - 29
     - Shadows taken at each change of target leave the last target's counts in the live counters, so a
       one-code list reads out nothing.
     - misses a figure
     - Shadows are taken at the last reversal of every target, the last included, and done rises only after
       the last shadow is shifted out.
     - ``array`` bench cases one_code (one target, read out before done) and slow_readout (the ramp holds
       with STEP low until the frame is out, and every frame equals that of the same run read fast), row
       array_bench.
   * - 30
     - A whole-span transistor traverse gives an endpoint-fit INL of -0.082 mV at tt, -0.014 mV at ss_cold and
       +0.110 mV at ff_hot, and the model +0.139, +0.160 and +0.153 mV, bending the other way at two corners,
       because its level term came from 16-step windows after their own releases.
     - degrades margin
     - model_params takes the level term from one release with charge moves between -0.4 V and +0.37 V, so
       it reads the level and not the release transient (doc/failures.md). The model gives -0.069 mV at tt
       and -0.011 mV at ss_cold. At ff_hot it still bends the other way (signoff/pending,
       model_level_term_ff_hot).
     - ``model`` bench in CI. ``make traverse CORNER=...`` runs the whole-span traverse against the model
       outside CI. No traverse finished in this session (signoff/pending, traverse_records).

Findings on the symmetric-core landing
--------------------------------------

The landing with the mirror-symmetric core was read through its netlists, decks and pending list, and parts
of the sign-off were run again on a clean clone. Each finding below has the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 31
     - The psr phases came from a sweep without mismatch, whose largest shift (0.013 %) sits under the
       benches' resolution, while mismatch samples shift by up to 2.35 %. A 1 ns probe of the worst CI sample
       put its peak about 4 ns wide, so a 2 ns grid can miss another sample's peak.
     - degrades margin
     - ``make ripple-sweep`` sweeps every ns within 10 ns of both CLK edges for the three worst samples of
       ``make ripple-mismatch`` (seed 0) and for ss_cold without mismatch, and CI's psr runs the union of
       their worst phases.
     - ``make ripple-sweep`` on samples 2, 30 and 12 and at ss_cold: every sweep peaks at 999 ns, then 998,
       499 and 498 ns (doc/ripple.md). ``make ripple-mismatch`` at those phases: 0.072 to 1.841 %, none over
       2.5 %. CI's psr at every corner and six samples.
   * - 32
     - With about ten single-thread runs on 8 cores, 8 of 9 psr runs of a clean-clone CI reached their
       20-minute time-out, and the windows took 12 to 13 of their 15 minutes.
     - blocks CI
     - Every transient deck uses KLU, the staircase decks start from a settled reset state of their corner
       or mismatch sample, the co-simulated decks keep the default trtol (finding 37), and the model bench
       and psr deck simulate less.
     - .ci/run on a clean clone of 141f31c: 30 min 20 s and 197 CPU minutes on 8 cores. The longest run of
       each bench took at most 38 % of its time-out with eight runs at once (window 228 s of 15 min, psr
       346 s of 20 min, model fault 378 s of 30 min, doc/runtime.md). CI time stays in signoff/pending.
   * - 33
     - The loop bench froze the switches, so the CMFB's 100 fF charge capacitors did not load the outputs and
       loop.gain_db equalled the core's own gain.
     - degrades margin
     - ramp_state in bench/state.inc adds each charge capacitor as 1/(f C) from its output to its control node
       when the bench gives fclk, and the loop and model_amp decks do. The gain reads 92.14 dB at tt, 90.65 dB
       at ff_hot and 89.09 dB at the worst crossing (ff_hot_low), and the margins move by under 0.1 degree.
       Under that gain the drawn 0.020 fF output-to-input coupling turns the loop positive only from
       0.046 fF at tt and 0.049 fF at ff_hot (0.028 fF against the unloaded gain).
     - ``loop`` at every corner in CI, and at the four crossings (doc/crossings.md); ``model`` takes ALPHA
       from the same load.
   * - 34
     - The gate lines carry two to three times the load their comments gave, and each complementary pair's
       loads differ by about 30 %, so the NMOS and PMOS halves of the AZA and RUN switches turned off up to
       1.14 ns apart.
     - degrades margin
     - The comments give the netlist's own loads (169 to 345 fF), and the AZAB, AZSB, RUN and RUNB drivers
       were resized. The skews are now at most 0.40 ns (AZA at ss_cold), and the release offset spread and
       the gaps stay within their rows (doc/release_offset.md).
     - ``refresh`` prints aza_skew_ns, azs_skew_ns and run_skew_ns at every corner in CI.
   * - 35
     - Every deck drew IBIAS from an ideal current source, so supply ripple reached neither the bias pin nor
       VBN through a real bias source.
     - degrades margin
     - bench/bias_source.inc is a 1:1 PMOS mirror (8/2 um) on the rippled supply, with 500 um of metal2 to
       the pin, used by stimulus.inc and state.inc.
     - ``psr`` at every corner and six samples in CI, and ``make ripple-mismatch``.
   * - 36
     - steps.py printed a ripple shift from a psr level file that lacked a segment.
     - misses a figure
     - The psr deck writes the count of ripple runs it plans before the first run, and steps.py and
       ripple_sweep.py refuse a file with fewer ripple segments.
     - tests/test_steps.py (test_psr_file_cut_short_fails) and tests/test_ripple_sweep.py
       (test_cut_short_run_fails).
   * - 37
     - The sign-off cost 362 CPU-minutes (57 min on 8 cores), half of it in the window bench.
     - blocks further work
     - KLU in every transient deck (Sparse stays in the loop and noise decks), a settled reset state per
       corner and per sign-off mismatch sample (make settled, bench/settled.inc) from which every run resets
       for 3 cycles, ``xtrtol=7`` in the co-simulated decks, where XSPICE had cut trtol to 1, the model bench
       in 99 clocked us a corner, and the psr ripple set in place.
     - .ci/run on clean clones with every row figure and the CPU of each bench before and after
       (doc/runtime.md): 30 min 19 s and 194 CPU minutes for a4a0c88, 30 min 20 s and 197 for 141f31c,
       against 30 min and 180 aimed at (signoff/pending, ci_time, third attempt).
   * - 38
     - Documents omitted the ripple's 0 V start and peak-to-peak amplitude, the earliest first list bit,
       and that a stuck-low column can mark every column stuck.
     - misleads a user
     - Documents amended.
     - Outside CI: psr from +0.4 V (doc/ripple.md), scratch array_case.
