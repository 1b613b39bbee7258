# Tolerances and CPU time

Transient runs use reltol 1e-4, vntol 1 uV, abstol 1 pA and chgtol 1e-15 C ([spice] in signoff/ramp.toml).
These are the loosest decade that resolves 1 uV. With every tolerance ten times tighter, no step of the
window from 0 V at tt or from +0.4 V at ff_hot moved by more than 0.1 uV, which is the resolution of the
printed levels (`make tolerance` repeats the first; both comparisons were made on the circuit before the
controller landed, and were not repeated on the symmetric core).
With reltol 1e-2 a step moved by 1.3 uV against the run with 1e-3, and with 1e-3 the mean step of the window
from +0.4 V at ff_hot moved by 20 uV (doc/failures.md).

## CPU time of CI

The sign-off's cost was cut in three rounds, none of which changes a corner, a sample, a preset (vstart), a window
or a tolerance of the [spice] options.

First and second rounds:

- Every transient deck uses KLU (`.option klu`). The loop and noise decks keep Sparse, because KLU breaks
  .noise and the loop deck's .nodeset.
- The staircase decks start from the settled reset state of their corner (bench/settled.inc, written by
  `make settled` with bench/settle.sp and bench/settled_state.py). A run without mismatch then resets for 3
  cycles in place of 24 (window, refresh, model_params, model_windows, traverse).
- The top and startup decks set `xtrtol=7`, the default trtol of every other transient deck, which XSPICE
  had lowered to 1 (section below).

Third round:

- Each of the sign-off's six mismatch samples starts from its own settled state at tt. `make settled` runs
  the settle deck in samples 1 to 6 as well, and the window and psr decks set settle_sample to the run's seed
  with alterparam and reset, which keeps the sample's draws. A sample then resets for 3 cycles in place of 24
  (doc/failures.md). Every mean step of samples 1 and 2 stayed within 0.003 uV of the 24-cycle run.
- The model bench simulates 99 us of clocked circuit a corner in place of 133 (section below).
- The psr deck sets its ripple source in place with `alter` for each segment, in place of alterparam and
  reset, which spares four parses of the netlist (about 5 s each) a run. Every held level stayed within
  0.03 uV at tt and in samples 1 and 2.
- The Makefile runs signoff/ramp_core.toml beside signoff/ramp.toml and prints its log at the end.

| Run | CI of eee935b | CI of b09466e | CI of a4a0c88 | CI of 141f31c | CI of 7b9757a | CI of 44995c7 | CI of 9eb564e | CI of 4b2c8cb | CI of 8ece924 | CI of cb09265 | CI of 0875efd |
|---|---|---|---|---|---|---|---|---|---|---|---|
| .ci/run wall time | 57 min 15 s | 34 min 50 s | 30 min 19 s | 30 min 20 s | 35 min 31 s | 29 min 15 s | 35 min 58 s | 34 min 34 s | 91 min 48 s | 93 min 27 s | 103 min 42 s |
| .ci/run CPU (user and system) | 362 min | 213 min | 193.6 min | 196.8 min | 218.4 min | 197.2 min | 247.5 min | 231.3 min | 649.2 min | 660.8 min | 714.6 min |
| spec stage of signoff/ramp.toml | 2,780 s | 1,693 s | 1,457 s | 1,511 s | 1,862 s | 1,478 s | 1,855 s | 1,765 s | 4,761 s | 4,895 s | 5,236 s |
| faults of signoff/ramp.toml | 620 s | 366 s | 345 s | 294 s | 235 s | 254 s | 278 s | 285 s | 692 s | 674 s | 940 s |
| verdicts | SIGNOFF PASS, SIGNOFF PASS | SIGNOFF PASS, SIGNOFF PASS | SIGNOFF PASS, SIGNOFF PASS | SIGNOFF PASS, SIGNOFF PASS | SIGNOFF PASS, SIGNOFF PASS | SIGNOFF PASS, SIGNOFF PASS | SIGNOFF PASS, SIGNOFF PASS | SIGNOFF PASS, SIGNOFF PASS | SIGNOFF PASS, SIGNOFF PASS | SIGNOFF PASS, SIGNOFF PASS | SIGNOFF PASS, SIGNOFF PASS |

All four were clean clones with an empty HOME on 8 cores. a4a0c88 has the first two cuts of the third
round, and 141f31c adds the psr change. The two runs differ by 3 % in CPU, about what the same deck varies
from run to run on this machine, so the psr change does not show. Both miss the 30 minutes and 180 CPU
minutes aimed at, which stands in signoff/pending (ci_time) after its third attempt.

7b9757a adds the many-column mode: the columns bench (3 runs), the array bench and its fault, and the
array flow. Together they took about 1,970 s of CPU (columns 796 s, the array bench 82 s and its fault
37 s, and about 1,050 s of openroad read from /proc, which may miss short flow steps; /usr/bin/time gave
the whole flow 1,468 s outside CI). signoff starts benches in the order of the rows that use them, the
locked rows first, so the array flow started 21 minutes in and ran 10 min 28 s on two threads, 5 minutes past
the last column run, and the spec stage grew by 351 s. 44995c7 gives the flow four threads there. It
started 18 minutes in and took 7 min 4 s with the same result (7,407 cells, the same slacks), and .ci/run
took 29 min 15 s and 197.2 CPU minutes. In that run the new benches took: columns 798 s (260 to 279 s a
run), the array flow about 1,105 s of openroad, the array bench 69 s of Icarus and its fault 43 s. The
same decks took 4 to 20 % less CPU than in the run of 7b9757a (window 4,561 s against 5,698 s), which is
the run-to-run spread of this machine, so the 21 CPU minutes between the two runs are not a saving.

9eb564e differs from 44995c7 only in documents, signoff/pending and the flow settings moved to flow/common.mk (both
flows, run again outside CI, gave the same cells and slacks). Its CI ran after the machine was restarted
and took 35 min 58 s and 247.5 CPU minutes with the same array, columns and flow figures as that run. The array bench, the same Icarus
run, took 114.2 s of CPU in that CI against 69.6 s in the CI of 44995c7, and 92.3 s outside CI on the idle
machine afterwards against 68.5 s outside CI on 0cf5078, so each core of the restarted machine is about 1.3 to
1.6 times slower, and the wall time over 30 minutes comes from the machine and not from the change. No
run timed out. The CI of 4b2c8cb (the columns time-out, below) on the same machine took 34 min 34 s and 231.3 CPU
minutes, with every row, the array bench and the flow figures as in the CI of 44995c7; the array bench's
Icarus run took 87.2 s of CPU and the array flow 9 min 28 s of wall time.

8ece924 changes only documents. Its CI took 91 min 48 s and 649.2 CPU minutes (38,757 s user, 199 s system),
and every row's worst figure in its table reads as the datasheet gives it. The array bench's Icarus run took
194.6 s of CPU against 87.2 s, so this machine's cores ran about 2.2 times slower than in the CI of 4b2c8cb.
No run timed out, but several took more than half their time-out with the cores shared: window 688 s of 15
min, psr 1,034 s of 20 min, columns 864 s of 20 min and top 1,106 s of 30 min (from the first to the last file
of each run folder).

The project's CI of 246da9c (documents after 8ece924, not run on this machine) ended with signoff/ramp.toml
failing after 6,188 s, 1.12 times the local CI of 8ece924; the output on record does not say which item
failed (doc/failures.md). cb09265 raised the time-outs to 2.5 times each bench's longest run in the CI of
8ece924, and its own CI (a clean clone with an empty HOME on this machine's 8 cores, as for 0875efd below)
took 93 min 27 s and 660.8 CPU minutes (39,448 s user, 199 s system) with both configurations passing and
the array bench's Icarus run at 223.7 s of CPU. Some of its runs were longer still (psr 1,138 s, startup
495 s), so the time-outs in signoff/ramp.toml are now at least 2.5 times each bench's longest run in
either CI, rounded up to 5 minutes, which keeps ten runs sharing the 8 cores under half of them:

| Bench | Longest run in the CI of 8ece924 (s) | In the CI of cb09265 (s) | In the CI of 0875efd (s) | Time-out of 8ece924 (min) | Time-out now (min) |
|---|---|---|---|---|---|
| window | 688 | 649 | 709 | 15 | 30 |
| psr | 1,034 | 1,138 | 1,169 | 20 | 50 |
| columns | 864 | 983 | 995 | 20 | 45 |
| top | 1,106 | 1,131 | 1,159 | 30 | 50 |
| startup | 445 | 495 | 451 | 15 | 25 |
| model, and its fault ts_wide_with_dummies | 627, 689 | 715, 671 | 687, 935 | 30 | 40 |
| array_flow | 1,050 | 1,086 | 1,129 | 45 | 60 |
| refresh | 232 | 280 | 262 | 15 | 15 |
| flow | 253 | 281 | 255 | 20 | 20 |
| array (no time-out set, so signoff's 30) | 204 | 232 | 256 | 30 | 30 |

0875efd has these time-outs, and its CI took 103 min 42 s and 714.6 CPU minutes (42,677 s user, 197 s
system) with both configurations passing and the array bench's Icarus run at 240.3 s of CPU, 2.8 times
that of the CI of 4b2c8cb. Every run of it stays under half its time-out with ten runs sharing the cores, but
with little to spare: at ten runs for eight, window would reach 98 % of half its time-out, and psr, top and
the fault ts_wide_with_dummies 97 %. A run times out only past the whole time-out, and every run of that
CI stays at least 2.5 times under it (window 709 s of 30 min, psr 1,169 s of 50 min).

### CPU of each bench and fault

The CPU of every ngspice process was read from /proc every 2 s while the runs went on. Before is a
`signoff sim signoff/ramp.toml window psr refresh top startup model loop noise --corner tt -j 8` of 4efc9ff,
which ran the tt runs and the six samples of every row, eight at a time. The CI columns hold every corner,
and the fault is the ts_wide patch's rerun of the model bench.

| Bench | Runs in CI | Before, tt, per run (s) | CI of a4a0c88, total and per run (s) | CI of 141f31c, total and per run (s) |
|---|---|---|---|---|
| window, without mismatch | 9 | 211 to 221 | 4,794 for all 27, 160 to 197 | 5,481 for all 27, 172 to 228 |
| window, mismatch sample | 18 | 263 to 342 | (above) | (above) |
| psr | 9 | 332 to 372 | 2,700, 282 to 317 | 2,754, 268 to 346 |
| top | 3 | 363 | 1,100, 336 to 389 | 963, 307 to 346 |
| model (two ngspice runs) | 3 | 503 | 1,012, 329 to 350 | 867, 274 to 300 |
| fault ts_wide_with_dummies (model) | 3 | | 914, 266 to 378 | 839, 262 to 289 |
| startup | 3 | 178 | 505, 165 to 173 | 371, 122 to 125 |
| refresh | 3 | 101 | 256, 72 to 99 | 220, 70 to 78 |
| loop, noise, fault miller_one_unit | 3, 3, 3 | 2 | 7, 1, 6 | 6, 1, 5 |

Every other tool (KLayout, Magic, Netgen, Icarus, the flow and Python) took under 3 % of the CPU.

### Why the cost stays over

The rows need 27 windows of 69 us, 9 psr runs of five 21 us segments, three top runs of 107 us, three
start-ups of 47 us, three refresh runs of 23 us and the model bench with its fault (99 clocked us a corner,
six times), about 3,930 us of clocked simulation, and CI spends 2.6 to 3.4 s of CPU on each us with eight
runs at once (2.4 s on one run alone). A 16 us window at tt on its own gave these counts and tries
(`rusage all`, single thread):

- The circuit takes about 500 accepted and 200 rejected time points a cycle, nearly all within about 1 ns
  of each edge of the clock generator's taps (0, 4.5 and 10 ns after each CLK edge), and 3.6 Newton
  iterations a point. Device evaluation of the 435 transistors takes 73 % of the CPU, the KLU factor 15 %.
- `.option bypass=1` took 28 % off, but moved the level after 10 steps by 31 uV (1.1 % of a step), so it
  was not taken.
- The bench's five input buffers, replaced by 1 ohm, changed nothing.
- The top deck started from the settled state in place of bench/initial.inc took 102,796 Newton iterations
  for 40 us against 103,646, so the start is not its cost.
- Dropping the 998 and 498 ns ripple phases would take 40 % off psr, but in samples 1, 3 and 6 at tt those
  phases give the larger shift (sample 1: +0.634 % at 498 ns against +0.614 % at 499 ns), so the row would
  read low.
- Each parse of the netlist takes about 5 s in the kit's subcircuit and parameter expansion, of which the
  standard-cell library is 0.1 s.

### Every row before and after

Before is the README's table from the CI run of eee935b, after the CI run of b09466e. Both have the extracted
core and the other blocks as schematics. In the CI run of 141f31c every row printed the same as in b09466e to
the resolution of this table. ramp_inl (0.046559, 0.071782, 0.060253 mV) and model_agreement (0.180, 0.188,
0.234 %) moved only in digits past it, with the model bench (section below). window.cm_move_uv read 0.1 to
1.8 uV in all 27 windows.

| Row | Before (tt, ss_cold, ff_hot) | After (tt, ss_cold, ff_hot) | Reason for a move |
|---|---|---|---|
| step_mean from -0.4, 0, +0.4 V (uV) | 273.5-273.6 at every corner | 273.46 to 273.67 | within 0.1 uV; KLU and the settled start |
| step_mean_mismatch (uV) | 228.1 to 297.0 | 233.71 to 344.08 | the bench's bias mirror adds two devices to every mismatch draw, so each sample draws anew |
| step_deviation (%) | 0.033, 0.031, 0.036 | 0.026, 0.031, 0.032 | a few nV on one step; KLU, the settled start and the resized drivers |
| gain (dB) | 96.9, 97.2, 94.4 | 92.1, 92.0, 90.7 | the CMFB charge capacitors now load the loop bench (doc/crossings.md) |
| phase_margin (deg) | 81.5, 84.9, 78.3 | 81.5, 84.8, 78.3 | |
| phase_margin_autozero (deg) | 76.9, 78.3, 74.0 | 76.9, 78.3, 74.0 | |
| cm_phase_margin (deg) | 102.7, 102.9, 102.5 | 101.7, 101.9, 101.3 | the CMFB load |
| ripple_step_shift (%) | 0.013, 0.013, 0.013 | 0.016, 0.013, 0.016 | new phases (999, 499, 998, 498 ns) and the bias mirror |
| ripple_step_shift_mismatch (%) | 0.18 to 2.35 | 0.32 to 1.84 | the bias mirror's draws and the new phases |
| ripple_reversals, also mismatch | 0 | 0 | |
| step_noise (uV) | 12.3, 11.0, 13.1 | 12.3, 11.0, 13.1 | |
| ramp_inl (mV) | 0.046, 0.073, 0.064 | 0.047, 0.072, 0.060 | the settled start and the loaded ALPHA |
| model_agreement (%) | 0.18, 0.19, 0.23 | 0.18, 0.19, 0.23 | |
| power (mW) | 0.668 | 0.684 | the bench's bias mirror draws its 10 uA reference from VDD as well (18 uW) |
| function, function_typical | 0 | 0 | |
| startup (us) | 44.99 | 44.99 | |
| release_offset_spread (uV) | 4.0, 1.7, 7.4 | 5.2, 2.9, 9.2 | the resized drivers (doc/failures.md) |
| release_gap (ns) | 1.47, 2.01, 1.16 | 1.46, 1.95, 1.15 | the resized drivers |
| logic_bench, logic_reset, flow_violations | 0 | 0 | |
| flow setup and hold slack (ns) | 194.2, 0.107 | 194.2, 0.107 | |

## The co-simulated decks

XSPICE lowers trtol from 7 to 1 in any deck with an A device, so the top and startup decks took about twice
the time points of a deck with PWL controls (doc/failures.md). Both decks now `set xtrtol=7` and use KLU.
The first 40 us of the top deck at tt, copied from the run.sp of `signoff sim` on this branch (extracted
core, the other blocks from their schematics), gave these counts with `rusage all` (user time from
/usr/bin/time on a loaded machine):

| Top deck, 0 to 40 us at tt | CPU | Accepted points | Rejected points | Newton iterations |
|---|---|---|---|---|
| controller in d_cosim, trtol 1 (before) | 216 s | 39,594 | 14,745 | 175,881 |
| controls from PWL sources, trtol 7 | 118 s | 20,500 | 8,032 | 103,238 |
| controller in d_cosim, xtrtol 7 | 121 s | 20,486 | 8,007 | 103,200 |
| controller in d_cosim, xtrtol 7 and KLU (now) | 91 s | 20,568 | 8,046 | 103,532 |

The bridges carried 81 input events and 4 output events in that span, so Icarus and the quantizer cost
about 3 % once the time step is the same, and a Verilator build or a narrower code bus was not tried.
Whole runs of `signoff sim signoff/ramp.toml top startup --samples 0` gave the CPU below, read from the
ngspice process every 3 s. The before run of top at tt was timed by its wall time on a
lightly loaded machine, where ngspice held 97 % of a core.

| Deck | Corner | Before | Now | Per simulated us, before and now |
|---|---|---|---|---|
| top (107 us) | tt | 580 s (wall) | 261 s | 5.4 and 2.4 s |
| top | ss_cold | 572 s | 253 s | 5.3 and 2.4 s |
| top | ff_hot | 551 s | 236 s | 5.1 and 2.2 s |
| startup (47 us) | tt | 230 s | 102 s | 4.9 and 2.2 s |
| startup | ss_cold | 240 s | 103 s | 5.1 and 2.2 s |
| startup | ff_hot | 235 s | 103 s | 5.0 and 2.2 s |

The printed figures stayed put. top.power_mw moved by at most 5 nW, top.bad_steps stayed 0, every control bit
of the levels files stayed the same, and every held level of top moved by at most 0.11 uV. startup.settle_us
stayed 44.99 us at all three corners, and startup.input_cm_v moved by 22 uV at tt and by 5 and 6 uV at
ss_cold and ff_hot, within the 90 uV that reltol allows at 0.9 V. In the startup deck the held levels and
common modes differ by up to 10 uV and 0.2 mV while the supply ramps (cycles 0 to 9), and from cycle 25 on by
at most 0.01 uV and 50 uV.

## The model bench

The model bench ran two whole-circuit transients a corner, model_params (86 us, of which the last 20 us
have the clock stopped) and model_windows (67 us), and model_windows' first window repeated the first
20 us of model_params. Now model_params stops after its -0.4 V part (53 us) and gives the window from
-0.4 V, and model_windows (66 us, again with the last 20 us stopped) gives the windows from 0 and +0.4 V, the
offsets after those two releases and the held-level drift. That is about 99 us of clocked simulation a
corner in place of about 133. The two decks still run side by side with MODEL_JOBS=2 (doc/model.md).

Both runs below are `signoff sim signoff/ramp.toml model --corner tt` with MODEL_JOBS=2, before on commit
4efc9ff and after on this branch, one after the other on the same machine with other jobs running. The
extracted core is simulated with the other blocks from their schematics. CPU and wall time are the
bench's own line.

| Figure at tt | Before | After | Reason for a move |
|---|---|---|---|
| bench CPU (s) | 433 | 328 | 34 us less clocked simulation |
| bench wall time (s) | 224 | 173 | the longer deck has 53 us clocked in place of 67 |
| model.inl_mv | 0.0465603 | 0.046559 | LEAK_V and the offsets below |
| model.step_error_pct | 0.182632 | 0.179624 | the model's step from +0.4 V, below |
| offsets after release at -0.4, 0, +0.4 V (uV) | 0.85, -0.23, -1.28 | 0.85, -0.23, -1.15 | history before the +0.4 V release |
| level parts at -0.3969, +0.3737, -0.3892 V (uV) | 273.135, 273.801, 273.141 | 273.132, 273.798, 273.139 | LEAK_V is taken out of each |
| LEAK_V | -1.244450e-09 | 1.533690e-09 | the stop now follows steps (doc/model.md) |
| LEVEL_SLOPE | 8.640686e-07 | 8.640686e-07 | |
| model mean step from -0.4, 0, +0.4 V (uV) | 273.275, 273.169, 273.065 | 273.277, 273.172, 273.072 | LEAK_V adds 0.003 uV to every step, the +0.4 V offset 0.005 uV more |
| transistor mean step from -0.4, 0, +0.4 V (uV) | 273.573, 273.569, 273.565 | 273.573, 273.569, 273.564 | 6 reset cycles at +0.4 V |
| common modes moved over the last reset cycle (uV) | 1.1, 9.6, 26.1 | 1.1, 0.2, 15.5 | 0 V from the settled state, 6 cycles at +0.4 V |

The offset after the release at +0.4 V depends by about 0.1 uV on what the circuit did 20 cycles and more
before it. It was -1.26 uV in the earlier model_windows (after the windows from -0.4 and 0 V) and -1.28 uV
in the earlier model_params (after a hold at 0 V), and it is -1.17 uV after the window from 0 V from the
settled state with 5 reset cycles and -1.15 uV with 6. The +0.4 V reset has 6 cycles because with 5 the
common modes moved by 26.8 uV in its last cycle, more than the 26.1 uV of the earlier deck. Each 0.1 uV of
offset moves a step by 0.004 uV (charge gain 0.0387).

At ss_cold and ff_hot the bench on this branch gave model.inl_mv 0.0718 and 0.0603 mV and model.step_error_pct
0.188 and 0.234 %, against 0.072, 0.060 mV and 0.19, 0.23 % in the CI run of b09466e. The earlier
decks were not run again at those corners. The common modes moved by 1.1, 0.5 and 16.6 uV over the last reset
cycles at ff_hot.

## The columns bench

The columns bench (doc/columns.md) is the window from +0.4 V with 16 column samplers in place of the 2 pF,
one run a corner, with the window's tolerances and options. Its 16 columns add 128 transistors and 32 MIM
capacitors to the 435 transistors of the circuit, and the samplers' kick in every cycle adds time points. It
costs about 1.8 times the window from the same start. The times below are user and system CPU from
/usr/bin/time around `signoff sim ... -j 1` on this branch, with up to three of these runs at once on the 8
cores and other jobs beside them. signoff's own part of each is about 4 s.

| Run, from +0.4 V | tt | ss_cold | ff_hot |
|---|---|---|---|
| columns (s) | 316 | 316 | 307 |
| window, --samples 0 (s) | 175 | 164 | 159 |

The columns runs at tt from -0.4 and 0 V took 296 and 323 s, and at ss_cold from -0.4 V 324 s. The three CI
runs add about 940 s of CPU, and each takes about 5 min of wall time. In the CI of 9eb564e, on the
restarted, slower machine, the three runs took 374 to 398 s of wall time with 8 runs on 8 cores, so ten runs
sharing them would take about 500 s, past half of the 15-minute time-out first set. The time-out is now
20 minutes, as for psr, the other deck of that cost. The slowest window run of that CI took 235 s, under half
of its 15 minutes with ten runs sharing the cores. In the CI of 4b2c8cb the three columns runs took 351 to 371 s
of wall time from their decks' writing to their last file.

Two cheaper forms were tried at tt with ngspice alone on the run deck. One column_sampler with m=16 took
229 s, but loaded each output with one column's charge, because ngspice did not apply m to our subcircuit.
One column scaled by 16 (16 and 48 um gates, one 2 pF MIM a side) took 243 s, 23 % less, and read
column_settle_uv 1.6 uV against 1.1 uV, likely because a 16 um device lacks the narrow-width threshold shift
of the 1 um ones. The deck keeps 16 instances.

## The array bench and the array flow

The array bench (`bash bench/array.sh`) is one Icarus run of its 16 cases side by side, then the
reconstruction of the three normal runs. Icarus took 68.5 s of CPU for 0cf5078's bench outside CI (the
script prints it), and the reconstruction about 1 s. The planted fault array_reverse_on_any reruns it once.

The array flow takes ramp_array_ctrl with its 16 monitors, 7,407 cells, through the stock flow on two
threads, and costs far more than the 352 cells of ramp_ctrl (about 70 s). Outside CI, on 0cf5078 with
another flow beside it, it took 13 min 35 s of wall time and 1,468 s of CPU, of which detailed routing took
9 min 16 s and global routing 1 min 31 s. Two changes cut it:

- The list store holds 48 codes in place of 64, and the loader checks the list's order as the codes come in,
  so the store has one read port in place of three. Synthesis gave 7,915 cells before, 7,298 with 48 codes
  and 6,751 with one read port. The first run took 22 min of wall time and 2,461 s of CPU.
- Two sites of padding a side in global placement and one in detailed placement (flow/ramp_array_ctrl.mk)
  cut the detailed router's first count of violations from 3,814 to 3,090.

On the first design, lower utilization (25 and 20 % in place of 35 %) lowered the router's first count from
5,439 to 4,578 and 3,934, and those runs were stopped for the changes above. Dropping the mux4 and enable
flip-flop cells raised it to 6,322, with or without a router layer adjustment of 0.25, and placement without
timing drive left 14 slew violations of 0.02 ns at the slow corner, so neither was kept.

signoff starts the benches in the order of the rows that use them, the locked rows first, so the flow
starts about 20 minutes into the spec stage, when the window and psr runs are done and cores fall free.
It routes on four threads there (NUM_CORES in flow/ramp_array_ctrl.mk), while signoff counts the command
as one core.

## Make targets

The main job, the whole-circuit staircase at typical with the controller in the loop (33 steps up, a
2-cycle auto-zero refresh, 35 down), prints each held level and step:

    make staircase

One bench at one corner while designing: `make bench BENCH=window CORNER=tt`. After any change to the circuit,
the layout or the bench sources, `make settled` writes bench/settled.inc again (six runs of 40 us, about 3 min on
3 workers). The core's GDS alone:
`make layout`, and its picture: `make picture`. The controller through the stock flow alone: `make flow`. The array bench with the reconstruction: `make array`, and the array controller through the flow: `make array-flow`.
The datasheet's curves from the last sign-off run in build/signoff/ramp: `make datasheet` (it installs
matplotlib from PyPI into build/venv).

Runs outside CI whose results are recorded in doc/: the ripple phase sweep of the extracted core (60 phases
for each of its three configurations, about 35 min each on 3 workers under load, SWEEP_JOBS sets the workers;
it installs matplotlib from PyPI into build/venv for the plot), the 30-sample ripple run at the worst phases
(seed 0, so samples 1 to 30), the crossings (CROSSING_JOBS sets the workers), the pair table of the extracted
core, and the whole-span traverse at one corner (about 2 h of one core):

    make ripple-sweep
    make ripple-mismatch
    make crossings
    make pairs
    make traverse CORNER=tt
