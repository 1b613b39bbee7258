# Tolerances and CPU time

Transient runs use reltol 1e-4, vntol 1 uV, abstol 1 pA and chgtol 1e-15 C ([spice] in signoff/ramp.toml).
These are the loosest decade that resolves 1 uV. With every tolerance ten times tighter, no step of the
window from 0 V at tt or from +0.4 V at ff_hot moved by more than 0.1 uV, which is the resolution of the
printed levels (`make tolerance` repeats the first; both comparisons were made on the circuit before the
controller landed, and were not repeated on the symmetric core).
With reltol 1e-2 a step moved by 1.3 uV against the run with 1e-3, and with 1e-3 the mean step of the window
from +0.4 V at ff_hot moved by 20 uV (doc/failures.md).

## CPU time of CI

The times below are the wall time of each run inside the CI run of this commit (run.sp to its last file, or
the command's own log), with eight runs of one thread each sharing 8 cores, so they stand for CPU time. The
last landing's figures, from another machine, are beside them.

| Bench | Runs in CI | Each run at tt | All runs | At the last landing, each run at tt |
|---|---|---|---|---|
| window (90 cycles) | 3 starts at 3 corners, and 18 mismatch runs | 442 s | 181 min | 148 s |
| psr (five runs of 21 us) | 3, and 6 mismatch runs | 338 s | 64 min | 194 s |
| top (106 cycles, controller in d_cosim) | 3 | 924 s | 39 min | 338 s |
| model (three ngspice runs, two at a time, and Icarus) | 3 | 509 s of wall time | 26 min of wall time | 246 s |
| startup (47 cycles, controller in d_cosim) | 3 | 326 s | 16 min | 135 s |
| refresh | 3 | 194 s | 9 min | 81 s |
| loop, noise | 3 each | 2 s | | 2 s, under 1 s |
| logic, logic_reset | 1 each | 4 s, under 1 s | | 2 s, under 1 s |
| flow (stock flow and two timing runs, 2 threads) | 1 | 124 s | | 69 s |
| hold | not in CI, no row uses it | | | |

| Fault | Row it reruns | Time |
|---|---|---|
| ts_wide_with_dummies | ramp_inl (model bench at three corners, 2 cores) | 620 s |
| miller_one_unit | phase_margin (make layout, loop) | 13 s |
| reverse_on_leaving_target | logic_bench | 4 s |
| cf_unit_to_sn (signoff/ramp_core.toml) | lvs | 7 s |

The whole .ci/run on a clean clone with an empty HOME took 57 min 15 s of wall time and 362 CPU minutes
(21,729 s user and 90 s system) on 8 cores: the spec stage of signoff/ramp.toml 2,780 s, its faults 620 s,
signoff/ramp_core.toml about 30 s, and the layout, the unit tests and the stock flow's build the rest. That
is twice the 30 minutes the specification aims at. The spec stage holds about 345 CPU minutes on 8 cores, so
it is bound by CPU and not by its schedule. Two things add up. This machine runs the same deck of the previous
circuit about twice as slowly as the machine of the last landing did (26 min 44 s and 153 CPU minutes). And
the circuit of this commit takes about 45 % longer per simulated microsecond than the previous one: a 30 us
window at tt took 175 s against 124 s for the previous circuit's deck, run side by side under the same load.
Replacing the 24 metal resistors of the gate lines by shorts left it at 183 s, so they are not the cause, and
the rest of the cost has not been traced. The bench time-outs were raised (window, refresh and startup 15 min,
psr 20, top and model 30) so that a slow machine does not stop a run, and the model bench runs two of its
ngspice runs at a time (MODEL_JOBS=2 in .ci/run), which cut its wall time at tt from 1,235 s to 429 s on a
loaded machine. CI time stands in signoff/pending (ci_time).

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
at most 0.01 uV and 50 uV. The table of CI times above predates this change.

## Make targets

The main job, the whole-circuit staircase at typical with the controller in the loop (33 steps up, a
2-cycle auto-zero refresh, 35 down), prints each held level and step:

    make staircase

One bench at one corner while designing: `make bench BENCH=window CORNER=tt`. The core's GDS alone:
`make layout`, and its picture: `make picture`. The controller through the stock flow alone: `make flow`.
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
