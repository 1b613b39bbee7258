# maar-slope: linearity-test ramp generator

maar-slope is an on-chip ramp for testing the 10-bit column ADC of an image sensor in SKY130. It produces
a fully differential staircase of about 270 uV a step over a 0.8 V span, so a production tester can screen
missing codes, DNL and coarse INL without an analog tester channel.

The ramp is a fully differential switched-capacitor integrator. On each side two input capacitors, Ci1 and
Ci2, differ by 0.8 % (1.09 fF of 140 fF). Both sample the 1.0 V reference every clock with opposite
polarity, so only the charge of their difference reaches the 8 pF feedback capacitor CF. The differential
step is 2 dC Vref / CF. The amplifier offset is stored on an auto-zero capacitor with the loop closed, and
reset presets CF to the start of each window. The technique follows Renaud et al., A 65nm CMOS Ramp
Generator Design and its Application Towards a BIST Implementation of the Reduced-Code Static Linearity
Test Technique for Pipeline ADCs, sections 3.1 and 3.2.

```
                 VREFP VREFN       VCM                  VPREP VPREN
                    |    |          |                       |    |
               +----v----v----+     |    +------------------v----v---+
 B1P B2P B1N   | ramp_inswitch|--T--+    |        ramp_azsw          |
 B2N <-------->| bottom- and  |<--------S|  C_AZ, auto-zero, run and |
               | top-plate    |          |  preset switches          |
               +--------------+          +---+-----------------+-----+
                      ^ TS TV BA BB          | A               | F
               +------+-------+          +---v-----------------+-----+
 CLK RST AZ -->|  ramp_clkgen |--phases->|        ramp_core          |--> OUTP
 STEP UP       | latch, phases|          | Ci1 Ci2 CF, folded-cascode|--> OUTN
               +--------------+          | and common-source stages  |
                      | P1 P2            +---^-------------^---------+
               +------v-------+              | CMC1 CMC2   | bias
               |  ramp_cmfb   |--------------+      +------+------+
               | two SC CMFBs |                     |  ramp_bias  |<-- IBIAS
               +--------------+                     +-------------+
```

Each block is one hand-written SPICE subcircuit in netlist/. netlist/ramp_top.spice wires them.

| Block | Contents |
|---|---|
| ramp_core | Two-stage amplifier (NMOS-input folded cascode, common-source second stage with PMOS loads biased from VBP and an NMOS pair that sets the output common mode, Miller with nulling resistor), Ci1 and Ci2 of both sides, CF as 16 MIM units a side. Drawn by layout/ramp_core.tcl |
| ramp_inswitch | Bottom-plate switches to VREFP or VREFN, top-plate switches to VCM (phi1a) or the summing node (phi2a) |
| ramp_azsw | C_AZ (2 pF a side), the amplifier-side (AZA) and summing-node (AZS) auto-zero switches, run and preset switches, with dummies |
| ramp_cmfb | Switched-capacitor common-mode feedback of both amplifier stages |
| ramp_bias | Mirrors and cascode biases from IBIAS, and the first-stage common-mode target VCM1 |
| ramp_clkgen | Non-overlapping phi1 and phi2, early phi1a and phi2a, the control latch, the release sequence and the switch drivers |

## Ports of ramp_top

| Port | Direction | Level | Purpose |
|---|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V | Supply |
| VREFP, VREFN | in | 1.40 V, 0.40 V | Reference, 1.00 V differential |
| VCM | in | 0.90 V | Common mode of summing nodes and outputs |
| VPREP, VPREN | in | VCM +/- vstart/2 | Window start for the preset |
| IBIAS | in | 10 uA into the pin | Bias current |
| CLK | in | 1 MHz, CMOS | Step clock, phi1 while high |
| RST, AZ, STEP, UP | in | CMOS | Preset, auto-zero, step enable, direction |
| OUTP, OUTN | out | VCM +/- 0.22 V | Ramp, valid while CLK is high |

RST, AZ, STEP and UP are latched in the non-overlap gap after phi2 closes and act from the next phi1, so a
controller launches them from the falling edge of CLK. RST forces the preset and auto-zero whatever AZ and
STEP say. A window starts with RST and AZ high for 3 cycles, one cycle with STEP low, then the steps. After
power-up RST and AZ must stay high for 32 cycles.

Auto-zero is released in a fixed order after the CLK rise that ends it. PRE opens first, then the switch
from AP to OP (AZA) with gate edges slowed to about 1 ns, then, about 2 ns later at ss, the wide switch that
holds the summing node on VCM (AZS), and RUN closes at phi1. The summing node is held firmly while AZA opens,
so the charge that AZA sends through C_AZ does not depend on the level of F, and the offset that auto-zero
leaves on the summing nodes is the same at every start and refresh level. Entering auto-zero, RUN opens
before either auto-zero switch closes.

## Results

The figures below come from the CI sign-off run of this commit (`signoff run signoff/ramp.toml` in `.ci/run`
on a clean clone), with ramp_core simulated from the extraction of its drawn layout (capacitance only) and
the other five blocks from their schematics. signoff's own table words the status as "met on the
schematic" because the run mixes the two. The corners are tt (1.8 V, 27 C), ss_cold (1.71 V, 0 C, res and
cap high) and ff_hot (1.89 V, 85 C, res and cap low). The mismatch run is six fixed-seed samples at tt. The
run ends in SIGNOFF OPEN: every transistor row is met, and the rows of the model and the controller, which
are not built yet, stand in signoff/pending.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Mean step from -0.4, 0, +0.4 V (uV) | 150 to 400 | 273.6, 273.5, 273.5 | 273.2, 273.4, 273.5 | 273.6, 273.7, 273.8 |
| Mean step across mismatch, three starts (uV) | 150 to 400 | 248.7 to 301.6 | | |
| Largest step deviation in a window (%) | 10, stretch 3 | 0.21 | 0.15 | 0.18 |
| Amplifier gain, integrating load (dB) | at least 85 | 96.9 | 97.2 | 94.4 |
| Phase margin, integrating (deg) | at least 60 | 80.4 | 84.1 | 76.9 |
| Phase margin, auto-zero (deg) | at least 60 | 75.0 | 76.6 | 71.7 |
| Common-mode phase margin (deg) | at least 45 | 102.8 | 102.9 | 102.7 |
| Step shift under 30 mV supply ripple (%) | at most 5 | 2.24 | 2.15 | 2.48 |
| Step shift under ripple across mismatch (%) | at most 5 | 1.33 to 4.64 | | |
| Reversed steps under ripple, also across mismatch | 0 | 0 | 0 | 0 |
| Noise stored by each step at 85 C (uV rms), an estimate | at most 30 | 12.5 | 11.1 | 13.3 |
| Supply power while stepping (mW) | at most 1.0 at tt | 0.666 | 0.623 | 0.715 |
| Bad steps of 32 up, refresh, 32 down | 0 | 0 | 0 | 0 |
| Start-up to settled common modes and a correct first step (us) | at most 50 | 44.99 | 44.99 | 44.99 |
| Spread of the release offsets (uV), project row | at most 18 | 8.5 | 14.2 | 7.4 |
| Ramp INL from the model (mV) | at most 1.5 | not built | | |
| Model against transistors (%) | at most 3 | not built | | |

The top and startup decks drive RST, AZ, STEP and UP from bench sources, because the controller is not
built yet. The power at ss_cold and ff_hot is printed by the same top bench but judged at tt only. The
start-up figure is set by the schedule, RST and AZ high for 32 cycles after the 10 us supply ramp. The
startup bench also prints cm_settle_us, from which both common modes stay within 2 mV of their final
values.

The step noise is an estimate, since ngspice has no periodic noise analysis. The noise bench integrates
.noise of the charge left on the input capacitors, from 10 kHz to 100 GHz, in the phi1 and the phi2 state,
and scales it by the measured charge gain of 0.0377. The amplifier noise on the held output, which no step
stores, is printed as held_noise_uv, about one step.

### Window start and release offset

Every window deck holds RST and AZ for 24 cycles before its hold cycle, because it starts from estimated
levels and not from settled ones (a running part needs 3). window.cm_move_uv, the movement of both common
modes over the last reset cycle, shows the start has settled. Each cycle the top plates carry the offset
that auto-zero leaves on the summing nodes into the step, scaled by 0.0377, so that offset must not depend
on the level at which auto-zero ended. The refresh bench releases after a reset and after an auto-zero
refresh (AZ without RST) at -0.4 V, then at +0.4 V, in one run, and the project's own row
release_offset_spread bounds the largest difference at 18 uV, which keeps the release part of the step
spread within 0.25 % of a step.

The offsets (SP minus SN, in uV) from the same CI run, with the extracted core:

| Release | tt | ss_cold | ff_hot |
|---|---|---|---|
| Window start at -0.4, 0, +0.4 V | -4.8, -4.7, -4.4 | -15.6, -8.7, -2.1 | -0.9, 2.2, 5.6 |
| Refresh at -0.4 V, refresh at +0.4 V | -7.3, 1.2 | -13.8, -1.4 | 1.5, 6.6 |
| Spread, refresh.offset_spread_uv | 8.5 | 14.2 | 7.4 |
| step_level_uv from -0.4, 0, +0.4 V | 273.74, 273.70, 273.64 | 273.79, 273.69, 273.59 | 273.64, 273.63, 273.59 |

Before the fix, on the schematic, the offsets were -23.7 and +23.9 uV from -0.4 and +0.4 V at tt, -82.8 and
+81.0 uV at ss_cold and -19.9 and +19.9 uV at ff_hot, and after a refresh at those levels -53.4 and +53.7 uV
at ss_cold. The windows from -0.4 and +0.4 V then differed by 2.5 % at ss_cold, and they now differ by 0.1 %.
The level part, the spread of step_level_uv over the three starts, is 0.10 uV at tt, 0.20 uV at ss_cold and
0.05 uV at ff_hot. The offset itself moves between samples by tens of uV (-114 to +42 uV in four ss_cold
samples from -0.4 V, schematic), and that part is the same at every level.

The window post script also prints step_level_uv, the mean step less 0.0377 times the window's offset. Its
spread over the three starts is the step's own dependence on the output level, which the model takes up.

### Supply ripple

The psr bench runs 16 steps without ripple and then with 30 mV of 1 MHz square ripple on VDD, present
through reset and auto-zero, at each of four phases. The phases are the union of the worst ones that
`make ripple-sweep` found without mismatch at tt and ss_cold and for mismatch sample 3 at tt, the worst of
the six CI samples (seed 3). The sweep places the rising ripple edge at 100 delays over the clock period,
every 2 ns within 20 ns of the CLK, phi1a and phi2a edges and every 25 ns elsewhere. Its tables
(doc/ripple/*.csv) and plot (doc/ripple/sweep.png) are written by bench/ripple_sweep.py and
bench/ripple_plot.py. They were made on the schematic of the core, with the second-stage loads on VBP but
before the auto-zero release sequence changed. tt_sample_3_before.csv is the same sweep before the loads
moved.

![ripple sweep](doc/ripple/sweep.png)

| Run | Circuit | Worst phases (rising edge in ns: shift) or spread | Command |
|---|---|---|---|
| Sweep, tt sample 3, before the fix | schematic, loads on CMC2 | 994: -4.77 %, 996: -4.66 %, 494: +4.50 % | `bench/ripple_sweep.py run --corner tt --sample 3` |
| Sweep, tt sample 3 | schematic, loads on VBP | 998: -0.38 %, 494: -0.33 %, 992: +0.32 % | `make ripple-sweep` |
| Sweep, tt | same | 488: -0.0094 %, 486: -0.0090 % | same |
| Sweep, ss_cold | same | 498: +0.0103 %, 998: -0.0097 % | same |
| 30 samples at tt, seed 0, before the fix | schematic, loads on CMC2, edges 494 and 994 ns | 0.15 to 9.49 %, sigma 2.42 %, 19 over 2.5 %, 11 over 5 % | `signoff sim signoff/ramp.toml psr --corner tt --samples 30 --seed 0` |
| 30 samples at tt, seed 0 | schematic, loads on VBP, edges 494, 994, 998 ns | 0.010 to 0.82 %, sigma 0.19 %, none over 2.5 % | `make ripple-mismatch` |
| CI psr, edges 998, 494, 488, 498 ns | extracted core | 2.15 to 2.48 % at the three corners, 1.33 to 4.64 % over the six samples at tt | CI run of this commit |
| 30 samples at tt, seed 0, edges 998, 494, 488, 498 ns | extracted core | 1.32 to 4.64 %, sigma 0.84 %, 14 over 2.5 %, none over 5 % | `make ripple-mismatch` |

No step reversed in any of these runs. On the extracted core the step moves more than on the schematic
even without mismatch, because the drawn amplifier inputs are not balanced (AN has 2.8 fF to VDD against
0.57 fF for AP). Two rebalanced drawings cut that shift but broke the release-offset row or the loop's sign,
so they were taken back (doc/failures.md). The 30-sample target of 2.5 % is met on the schematic and missed
on the extracted core, where the row's own limit of 5 % holds. The item stays in signoff/pending.

Before the fix the second-stage loads took their gate from CMC2, which sat on the CMFB hold capacitors and
followed only half of a supply edge, so the output and summing-node common mode moved within nanoseconds of
the edge and mismatch of the minimum top-plate switches turned that into step charge (doc/failures.md). The
loads now take VBP and an NMOS pair on CMC2 sets the output common mode.

### Crossings

`make crossings` runs the loop bench (amplifier and both common-mode loops), the window from -0.4 and +0.4 V
and the refresh bench (switches and clock generator) at the crossings of the specification's ranges, from
sweeps/crossings.toml, which CI does not run. All runs are on the extracted core (`make crossings` after
the CI run of this commit).

| Figure | Limit | ss_cold | ff_hot_low | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|
| Process, supply, temperature, res and cap | | ss, 1.71 V, 0 C, high | ff, 1.71 V, 85 C, nominal | ss, 1.71 V, 0 C, low | ff, 1.89 V, 85 C, high |
| Gain (dB) | at least 85 | 97.2 | 93.0 | 97.2 | 94.4 |
| Phase margin, integrating (deg) | at least 60 | 84.1 | 79.8 | 77.9 | 82.8 |
| Phase margin, auto-zero (deg) | at least 60 | 76.6 | 74.3 | 70.3 | 77.9 |
| Common-mode phase margin (deg) | at least 45 | 102.9 | 103.1 | 102.3 | 103.3 |
| Mean step from -0.4 and +0.4 V (uV) | 150 to 400 | 273.2, 273.5 | 273.5, 273.8 | 273.3, 273.7 | 273.5, 273.6 |
| Largest step deviation (%) | 10 | 0.15 | 0.15 | 0.24 | 0.14 |
| Common-mode movement in the last reset cycle (uV) | | 9 | 11 | 44 | 10 |
| Spread of the release offsets (uV) | at most 18 | 14.2 | 11.2 | 20.9, missed | 2.1 |

Every block works at every crossing, and every row but one is met. At ss with res and cap low the release
offsets spread by 20.9 uV (-20.1 uV after a start at -0.4 V, +0.7 uV after a refresh at +0.4 V), which is
listed in signoff/pending (crossing_release_offset) and not mended yet. With the 3 reset cycles that the
window deck had before this issue, that crossing started with its outputs at a rail and its common modes
still moved by 9 mV a cycle when the steps began, which is why the window now resets for 24 cycles.

More figures, each from the run named beside it, with the extracted core:

| Figure | Value | Run |
|---|---|---|
| Amplifier input common mode in the hold cycle after start-up | 0.885 V (tt), 0.880 V (ss_cold), 0.893 V (ff_hot) | startup, CI run of this commit |
| Both common modes within 2 mV of their final values, startup.cm_settle_us | 24.99, 23.99, 24.99 us | same |
| Amplifier noise on the held output at 85 C, held_noise_uv | 308, 296, 322 uV rms | noise, same |
| Common-mode movement over the last reset cycle, window.cm_move_uv | 0.9 to 19 uV | window, same |

### Tolerances and CPU time

Transient runs use reltol 1e-4, vntol 1 uV, abstol 1 pA and chgtol 1e-15 C ([spice] in signoff/ramp.toml).
These are the loosest decade that resolves 1 uV. With every tolerance ten times tighter, no step of the
window from 0 V at tt or from +0.4 V at ff_hot moved by more than 0.1 uV, which is the resolution of the
printed levels (`make tolerance` repeats the first; both comparisons were made before this issue's changes).
With reltol 1e-2 a step moved by 1.3 uV against the run with 1e-3, and with 1e-3 the mean step of the window
from +0.4 V at ff_hot moved by 20 uV (doc/failures.md).

The times below are the wall time of each run inside the CI run of this commit (run.sp to run.log), with
eight runs of one thread each sharing 8 cores, so they stand for CPU time.

| Bench | Runs in CI | Time at tt, each run | All runs |
|---|---|---|---|
| window (90 cycles) | 3 starts at 3 corners, and 18 mismatch runs | 150 to 165 s | 73 min |
| loop | 3 | 1 s | |
| psr (five runs of 21 us) | 3, and 6 mismatch runs | 183 s | 28 min |
| noise | 3 | 1 s | |
| top | 3 | 139 s | 7 min |
| startup | 3 | 79 s | 4 min |
| refresh | 3 | 80 s | 4 min |
| hold | not in CI, no row uses it | | |

The window run is inside its 3-minute budget, and so are psr and top. The whole .ci/run on a clean clone
with an empty HOME took 15 min 29 s of wall time and 116 CPU minutes on 8 cores, including
signoff/ramp_core.toml and the two planted faults. The ripple sweep and the crossings are outside it.

## Layout of the core

ramp_core is drawn by layout/ramp_core.tcl, one Magic script that places the kit's generator cells and joins
them with straight metal. `make layout` writes build/layout/ramp_core.gds, and every row of signoff/ramp.toml
then runs on its extraction. `make picture` renders the picture below with layout/render.py.

![ramp_core](doc/ramp_core.png)

The transistors sit in rows of single-finger units whose guard rings merge. Each current-source group repeats
P N N P, and the input pair is drawn as a dummy, P N N P and a dummy. Sources, gates and drains rise on metal2
to metal3 buses above each row, which run to metal4 trunks on the right. CMC1 has its own trunk on the left,
because 0.6 fF from CMC1 to OP and ON, where buses crossed the trunks, turned the measured first-stage
common-mode loop positive in the loop bench. The inputs are not balanced yet: the AN trunk sits beside the VDD trunk
and the XN bus beside the AP bus, so AN has 2.8 fF to VDD against 0.57 fF for AP and AP has 7.2 fF to XN
against 1.2 fF from AN to XP. That moves the step by up to 2.5 % under supply ripple without mismatch. Two
rebalanced drawings cut the ripple shift but broke another row, so they were taken back (doc/failures.md).

CF is a checkerboard of 16 units a side inside a ring of 28 dummy units, whose plates are joined and tied to
VSS. Top plates go up to metal5 lines and bottom plates down to metal2 lines between the rows, and the P lines
leave on the left (SP, FP) and the N lines on the right (SN, FN). The Miller capacitors are 4 units of the same
size a side, below the rows beside their nulling resistors.

Ci1P and Ci2P form the upper pair of a quad left of the array, and Ci2N and Ci1N the lower pair, so Ci1 and
Ci2 share a centroid. Each pair is mirrored about the quad's vertical axis. The top plates meet on the axis and
leave along it, and B1 and B2 leave from the outer corners, upwards for P and downwards for N. Ci2 is 70 nm
longer than Ci1 (7.64 um wide, 8.84 and 8.91 um long), so every edge of the centred generator cells stays on
the 5 nm grid.

| Figure | Value | Run |
|---|---|---|
| Area, ramp_core.area_um2 | 84,971 um² | `signoff run signoff/ramp_core.toml`, SIGNOFF PASS |
| Wiring capacitance, ramp_core.wiring_fF | 2,716 fF | same |
| Ci1P, Ci1N | 140.06 fF MIM and 6.740 fF from B1 to T outside it, 146.80 fF | `signoff extract signoff/ramp_core.toml ramp_core` |
| Ci2P, Ci2N | 141.16 fF and 6.792 fF, 147.95 fF | same |
| Drawn dC, each side | 1.091 fF in the MIM, 1.143 fF with the outer coupling | same |
| B2 to T less B1 to T, each side | 0.052 fF, all from Ci2's longer edge | same, and a scratch extraction with Ci2 drawn at Ci1's size, where both were 6.740 fF |
| Wiring on TP and TN | 15.6 fF each, 13.5 fF of it to their B nets (the schematic had estimated 20 fF) | same |
| Wiring on SP and SN | 523 and 539 fF: 368 and 374 fF to FP and FN, 68 and 74 fF to VSS, 74 fF between SP and SN | same |
| Amplifier gain with its own CF and Ci, core_gain | 96.9 dB (tt), 97.2 dB (ss_cold), 94.4 dB (ff_hot) | same signoff run |

The outer coupling from B to T grows with the edge of each unit, and that from F to S adds 4.6 % to CF, so
the ratio of dC to CF, which sets the step, is 0.2 % above the schematic's. Read against the plan's
0.03 fF for the difference within a bottom-plate pair, the drawn pairs differ by 0.052 fF, all of it from
Ci2's longer edge, so the item stays in signoff/pending (bottom_plate_pair_coupling). The planted layout fault
(tests/faults/cf_unit_to_sn.patch) tabs one P unit of CF to the SN line, and LVS catches it.

## Running it

The main job, the whole-circuit staircase at typical (32 steps up, a 2-cycle auto-zero refresh, 32 down),
prints each held level and step:

    make staircase

The tests: unit tests of the step measurement, the list of open items, and the whole sign-off of every
configuration in signoff/:

    make test

One bench at one corner while designing: `make bench BENCH=window CORNER=tt`. The core's GDS alone:
`make layout` (the sign-off target builds it first), and its picture: `make picture`.

Runs outside CI whose results are recorded above: the ripple phase sweep (about 35 min for each of its three
configurations on 2 workers, SWEEP_JOBS sets more; it installs matplotlib from PyPI into build/venv for the
plot), the 30-sample ripple run at the worst phases (seed 0, so samples 1 to 30), and the crossings:

    make ripple-sweep
    make ripple-mismatch
    make crossings

The project needs ngspice 45, Magic 8.3, the SKY130 PDK under $PDK_ROOT, Python 3 with pytest (and KLayout's
module in $PYTHON_EXE for the picture), and `signoff`, the
sign-off tool installed on this machine. Only a `signoff run` that ends in SIGNOFF PASS is signed off. Until
every item of signoff/pending is closed, the run ends in SIGNOFF OPEN.

## Layout of the repository

| Path | Contents |
|---|---|
| netlist/ | The six leaf blocks and ramp_top |
| bench/ | ngspice decks, their shared stimulus and state subcircuit, steps.py, which turns held levels into step figures, and ripple_sweep.py and ripple_plot.py for the ripple sweep |
| signoff/ | ramp.toml, the locked ramp.limits.toml, and pending, the open items |
| tests/ | Unit tests, their input cases, and the planted faults |
| layout/ | ramp_core.tcl, the Magic script of the core, and render.py, which draws its picture |
| sweeps/ | crossings.toml, the configuration of `make crossings`, kept out of signoff/ so CI does not run it |
| doc/ | design_review.rst, failures.md, the picture of the core, and ripple/, the tables and plot that `make ripple-sweep` writes |
