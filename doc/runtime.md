# Tolerances and CPU time

Transient runs use reltol 1e-4, vntol 1 uV, abstol 1 pA and chgtol 1e-15 C ([spice] in signoff/ramp.toml).
These are the loosest decade that resolves 1 uV. With every tolerance ten times tighter, no step of the
window from 0 V at tt or from +0.4 V at ff_hot moved by more than 0.1 uV, which is the resolution of the
printed levels (`make tolerance` repeats the first; both comparisons were made before this issue's changes).
With reltol 1e-2 a step moved by 1.3 uV against the run with 1e-3, and with 1e-3 the mean step of the window
from +0.4 V at ff_hot moved by 20 uV (doc/failures.md).

The times below are the wall time of each run inside the CI run of this commit (run.sp to run.log, or the
command's own log), with eight runs of one thread each sharing 8 cores, so they stand for CPU time.

| Bench | Runs in CI | Time at tt, each run | All runs |
|---|---|---|---|
| window (90 cycles) | 3 starts at 3 corners, and 18 mismatch runs | 148 s | 73 min |
| loop | 3 | 2 s | |
| psr (five runs of 21 us) | 3, and 6 mismatch runs | 194 s | 27 min |
| noise | 3 | under 1 s | |
| top (106 cycles, controller in d_cosim) | 3 | 338 s | 16 min |
| startup (47 cycles, controller in d_cosim) | 3 | 135 s | 7 min |
| refresh | 3 | 81 s | 4 min |
| model (three ngspice runs and Icarus) | 3 | 246 s | 13 min |
| logic, logic_reset | 1 each | 2 s, under 1 s | |
| flow (stock flow and two timing runs, 2 threads) | 1 | 69 s | |
| hold | not in CI, no row uses it | | |

The window run is inside its 3-minute budget, and so are psr and the model bench. The top run is over its
3 minutes, because the controller's 32-cycle reset hold and the in-flight steps make it 106 cycles long
where it had 73, and d_cosim adds its own events. The whole .ci/run on a clean clone with an empty HOME took
26 min 44 s of wall time and 153 CPU minutes on 8 cores, including signoff/ramp_core.toml and the four
planted faults (about 7.5 min of the wall time). The ripple sweep and the crossings are outside it.

## Make targets

The main job, the whole-circuit staircase at typical with the controller in the loop (33 steps up, a
2-cycle auto-zero refresh, 35 down), prints each held level and step:

    make staircase

One bench at one corner while designing: `make bench BENCH=window CORNER=tt`. The core's GDS alone:
`make layout`, and its picture: `make picture`. The controller through the stock flow alone: `make flow`.
The datasheet's curves from the last sign-off run in build/signoff/ramp: `make datasheet` (it installs
matplotlib from PyPI into build/venv).

Runs outside CI whose results are recorded above: the ripple phase sweep (about 35 min for each of its three
configurations on 2 workers, SWEEP_JOBS sets more; it installs matplotlib from PyPI into build/venv for the
plot), the 30-sample ripple run at the worst phases (seed 0, so samples 1 to 30), and the crossings:

    make ripple-sweep
    make ripple-mismatch
    make crossings
