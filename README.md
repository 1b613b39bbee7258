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

The figures below come from the CI sign-off run made before the core was drawn (`signoff run signoff/ramp.toml`,
about 16 min on 8 cores), on the schematic with estimated wire loads. The figures of the drawn core are under
Layout of the core. The corners are
tt (1.8 V, 27 C), ss_cold (1.71 V, 0 C) and ff_hot (1.89 V, 85 C). The mismatch run is six fixed-seed
samples at tt. The run ends in SIGNOFF OPEN: every transistor row is met, and the rows of the model and the
controller, which are not built yet, stand in signoff/pending.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Mean step from -0.4, 0, +0.4 V (uV) | 150 to 400 | 270.8, 272.0, 273.3 | 268.5, 271.9, 275.2 | 271.0, 272.2, 273.4 |
| Mean step across mismatch (uV) | 150 to 400 | 223.4 to 311.2 | | |
| Largest step deviation in a window (%) | 10, stretch 3 | 0.033 | 0.035 | 0.035 |
| Amplifier gain, integrating load (dB) | at least 85 | 99.8 | 100.5 | 96.9 |
| Phase margin, integrating (deg) | at least 60 | 84.6 | 88.3 | 81.3 |
| Phase margin, auto-zero (deg) | at least 60 | 78.1 | 79.5 | 75.2 |
| Common-mode phase margin (deg) | at least 45 | 104.9 | 105.5 | 104.2 |
| Step shift under 30 mV supply ripple (%) | at most 5 | 0.012 | 0.009 | 0.009 |
| Step shift under ripple across mismatch (%) | at most 5 | 0.41 to 2.25 | | |
| Reversed steps under ripple, also across mismatch | 0 | 0 | 0 | 0 |
| Noise stored by each step at 85 C (uV rms), an estimate | at most 30 | 13.2 | 11.6 | 14.2 |
| Supply power while stepping (mW) | at most 1.0 at tt | 0.516 | 0.481 | 0.555 |
| Bad steps of 32 up, refresh, 32 down | 0 | 0 | 0 | 0 |
| Start-up to settled common modes and a correct first step (us) | at most 50 | 44.99 | 44.99 | 44.99 |
| Ramp INL from the model (mV) | at most 1.5 | not built | | |
| Model against transistors (%) | at most 3 | not built | | |

The top and startup decks drive RST, AZ, STEP and UP from bench sources, because the controller is not
built yet. The power at ss_cold and ff_hot is printed by the same top bench but judged at tt only. The
start-up figure is set by the schedule: RST and AZ stay high for 32 cycles after the 10 us supply ramp, and
both common modes were within 2 mV of their final values from 20 to 24 us on, depending on the corner.

The step noise is an estimate, since ngspice has no periodic noise analysis. The noise bench integrates .noise of the charge left on the input capacitors, from 10 kHz to 100 GHz, in
the phi1 and the phi2 state, and scales it by the measured charge gain of 0.0377. The amplifier noise on
the held output, which no step stores, is 296 uV rms at tt and 85 C (308 uV at ff_hot), about one step.

The mean step differs between the windows from -0.4 V and +0.4 V, by 0.9 % at tt and ff_hot and by 2.5 % at
ss_cold, while inside each window no step is more than 0.035 % from its mean. The difference follows the
offset that auto-zero leaves on the summing nodes. In scratch runs of the schematic at ss_cold it was +70 uV differential after
a preset to +0.4 V and -70 uV after a preset to -0.4 V, constant through each window, and each cycle the top
plates carry it into the step through their 0.3 pF. So it sets the step of a whole ramp from its preset and
does not bend it. The simulated windows span only 17 mV, so they cannot show how the step changes along one
ramp over 0.8 V. The INL of that ramp is left to the model.

More figures, each from `signoff sim signoff/ramp.toml BENCH --corner CORNER` on the schematic:

| Figure | Value | Run |
|---|---|---|
| Output after 3 cycles of RST alone, with AZ low and STEP high, against vstart = 0.4 V | 93 uV off | hold, ff_hot |
| Droop of the held output with the clock stopped high | no change resolved in 100 us (under 10 uV/ms) | hold, ff_hot |
| Held level across the 2-cycle auto-zero refresh | -12.5 uV | top, tt |
| Amplifier input common mode in the hold cycle after start-up | 0.909 V | startup, ss_cold |

### Tolerances and CPU time

Transient runs use reltol 1e-4, vntol 1 uV, abstol 1 pA and chgtol 1e-15 C ([spice] in signoff/ramp.toml).
These are the loosest decade that resolves 1 uV. With every tolerance ten times tighter, no step of the
window from 0 V at tt or from +0.4 V at ff_hot moved by more than 0.1 uV, which is the resolution of the
printed levels (`make tolerance` repeats the first). With reltol 1e-2 a step moved by 1.3 uV against the run
with 1e-3, and with 1e-3 the mean step of the window from +0.4 V at ff_hot moved by 20 uV (doc/failures.md).

The CPU times are user time from /usr/bin/time around `signoff sim signoff/ramp.toml BENCH --corner tt`
(psr divided by its seven runs), and for the window around ngspice on the deck of that run from 0 V.

| Bench | Runs in CI | CPU time at tt, each run |
|---|---|---|
| window | 3 starts at 3 corners, and 18 mismatch runs | 169 s |
| loop | 3 | 3 s |
| psr | 3, and 6 mismatch runs | 198 s |
| noise | 3 | 2 s |
| top | 3 | 241 s |
| startup | 3 | 161 s |
| hold | not in CI, no row uses it | 29 s |

The window run is inside its 3-minute budget. top (73 us of clock) and psr (three runs of 21 us) are 10 to
35 % over theirs. Two runs of .ci/run on a clean clone took 15 min 55 s and 16 min 50 s of wall time, 118 and 124 CPU
minutes, on 8 cores, with the same figures.

## Layout of the core

ramp_core is drawn by layout/ramp_core.tcl, one Magic script that places the kit's generator cells and joins
them with straight metal. `make layout` writes build/layout/ramp_core.gds, and every row of signoff/ramp.toml
then runs on its extraction. `make picture` renders the picture below with layout/render.py.

![ramp_core](doc/ramp_core.png)

The transistors sit in rows of single-finger units whose guard rings merge. Each current-source group repeats
P N N P, and the input pair is drawn as a dummy, P N N P and a dummy. Sources, gates and drains rise on metal2
to metal3 buses above each row, which run to metal4 trunks on the right. CMC1 has its own trunk on the left,
because 0.6 fF from CMC1 to OP and ON, where buses crossed the trunks, turned the measured first-stage
common-mode loop positive in the loop bench.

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
| Area, ramp_core.area_um2 | 81,303 um² | `signoff run signoff/ramp_core.toml`, SIGNOFF PASS |
| Wiring capacitance, ramp_core.wiring_fF | 2,546 fF | same |
| Ci1P, Ci1N | 140.06 fF MIM and 6.740 fF from B1 to T outside it, 146.80 fF | `signoff extract signoff/ramp_core.toml ramp_core` |
| Ci2P, Ci2N | 141.16 fF and 6.792 fF, 147.95 fF | same |
| Drawn dC, each side | 1.091 fF in the MIM, 1.143 fF with the outer coupling | same |
| B2 to T less B1 to T, each side | 0.052 fF, all from Ci2's longer edge | same, and a scratch extraction with Ci2 drawn at Ci1's size, where both were 6.740 fF |
| Wiring on TP and TN | 15.6 fF each, 13.5 fF of it to their B nets | same |
| Wiring on SP and SN | 523 and 539 fF: 368 and 374 fF to FP and FN, 68 and 74 fF to VSS, 74 fF between SP and SN | same |
| Amplifier gain with its own CF and Ci, core_gain | 96.6 dB (ff_hot) to 99.7 dB (ss_cold) | same signoff run |
| Phase margin, integrating and auto-zero | 80.8 and 75.3 deg (tt), 84.5 and 77.1 (ss_cold), 77.3 and 72.0 (ff_hot) | `signoff sim signoff/ramp.toml loop`, extracted core |
| Common-mode phase margin | 106.1 to 106.7 deg | same |
| Mean step and largest deviation from 0 V | 273.5 uV, 0.042 % | `signoff sim signoff/ramp.toml window --corner tt --at vstart=0.0`, extracted core |
| Mean step across the six mismatch samples from 0 V | 241.4 to 307.6 uV, deviation up to 0.59 % | same |

The outer coupling from B to T grows with the edge of each unit, and that from F to S adds 4.6 % to CF, so
the ratio of dC to CF, which sets the step, is 0.2 % above the schematic's. The planted layout fault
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

The project needs ngspice 45, Magic 8.3, the SKY130 PDK under $PDK_ROOT, Python 3 with pytest (and KLayout's
module in $PYTHON_EXE for the picture), and `signoff`, the
sign-off tool installed on this machine. Only a `signoff run` that ends in SIGNOFF PASS is signed off. Until
every item of signoff/pending is closed, the run ends in SIGNOFF OPEN.

## Layout of the repository

| Path | Contents |
|---|---|
| netlist/ | The six leaf blocks and ramp_top |
| bench/ | ngspice decks, their shared stimulus, and steps.py, which turns held levels into step figures |
| signoff/ | ramp.toml, the locked ramp.limits.toml, and pending, the open items |
| tests/ | Unit tests, their input cases, and the planted faults |
| layout/ | ramp_core.tcl, the Magic script of the core, and render.py, which draws its picture |
| doc/ | design_review.rst, failures.md and the picture of the core |
