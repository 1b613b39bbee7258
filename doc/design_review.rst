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
     - Not built yet. The controller is to run inside the top and startup decks with a bench quantizer.
     - Listed in signoff/pending (controller_in_decks). Covered later by function and function_typical.
   * - 5
     - The controller reversed only when the code left the target, so a missing code or an unreachable
       target never reversed.
     - blocks the controller
     - Not built yet. The rule (reverse when the code passes the target, count excursions, report zero
       steps for a code never seen, stop with a flag) stands in signoff/pending.
     - Listed in signoff/pending (controller). Covered later by the logic bench.
   * - 6
     - CI did not fit: five full windows per ripple run, 1 uV tolerances and unsettled CMFB hold nodes.
     - blocks CI
     - Ripple runs use 16-step windows. CMFB hold nodes start from .ic in window and psr. The CPU time of
       each bench is measured at this landing.
     - CPU times in README.md. The ripple-phase sweep is listed in signoff/pending.
   * - 7
     - .noise on the held output gives the amplifier's own noise, which the ramp does not store.
     - misses a row
     - step_noise_uv is the noise stored by each step. The held-output noise is printed apart.
     - ``noise`` bench, row step_noise at every corner at 85 C.
   * - 8
     - Delta C is 1.04 fF, so wiring near the input capacitors moves the step.
     - misses a row
     - Not built yet. The core layout is to keep B1 and B2 as mirrored pairs away from T and S.
     - Listed in signoff/pending (drawn_core). Covered later by step_mean on the extracted core.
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
