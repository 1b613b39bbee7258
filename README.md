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
Test Technique for Pipeline ADCs, sections 3.1 and 3.2. The datasheet is doc/datasheet.md.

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

Each block is one hand-written SPICE subcircuit in netlist/. netlist/ramp_top.spice wires them. Outside
ramp_top, a servo-loop controller in SystemVerilog (logic/ramp_ctrl.sv) reads the column ADC's code and
drives RST, AZ, STEP and UP, and a real-number model of the integrator (model/ramp_model.sv) stands in for
the transistors in the logic bench and in the linearity run that sets the ramp's INL.

| Block | Contents |
|---|---|
| ramp_core | Two-stage amplifier (NMOS-input folded cascode, common-source second stage with PMOS loads biased from VBP and an NMOS pair that sets the output common mode, Miller with nulling resistor), Ci1 and Ci2 of both sides, CF as 16 MIM units a side. Drawn by layout/ramp_core.tcl |
| ramp_inswitch | Bottom-plate switches to VREFP or VREFN, top-plate switches to VCM (phi1a) or the summing node (phi2a) |
| ramp_azsw | C_AZ (2 pF a side), the amplifier-side (AZA) and summing-node (AZS) auto-zero switches, run and preset switches, with dummies |
| ramp_cmfb | Switched-capacitor common-mode feedback of both amplifier stages |
| ramp_bias | Mirrors and cascode biases from IBIAS, and the first-stage common-mode target VCM1 |
| ramp_clkgen | Non-overlapping phi1 and phi2, early phi1a and phi2a, the control latch, the release sequence and the switch drivers |
| ramp_ctrl (logic/) | Servo-loop controller: reset hold, auto-zero refresh, steps toward a target code, excursion and hit counts, step limit. Taken through the stock OpenROAD flow on sky130hd |
| ramp_model (model/) | Real-number model of the integrator with the control ports of ramp_top, its parameters from block runs at each corner |

## Ports

### ramp_top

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
power-up RST and AZ must stay high for 32 cycles, which ramp_ctrl does (see Servo-loop controller below).

Auto-zero is released in a fixed order after the CLK rise that ends it. PRE opens first, then the switch
from AP to OP (AZA) with gate edges slowed to about 1 ns, then, about 2 ns later at ss, the wide switch that
holds the summing node on VCM (AZS), and RUN closes at phi1. The summing node is held firmly while AZA opens,
so the charge that AZA sends through C_AZ does not depend on the level of F, and the offset that auto-zero
leaves on the summing nodes is the same at every start and refresh level. Entering auto-zero, RUN opens
before either auto-zero switch closes.

### ramp_ctrl

| Port | Direction | Purpose |
|---|---|---|
| clk | in | Step clock, 1 MHz. Every register but the release flop changes on its falling edge |
| rst_n | in | Reset, active low, asynchronous |
| code[9:0] | in | ADC code, read at each CLK fall |
| target[9:0] | in | Target code, 1 to 1022 |
| excursions[7:0] | in | Reversals before the run ends. With 0 the run goes on until reset |
| refresh | in | Auto-zero refresh at every reversal |
| ramp_rst, ramp_az, ramp_step, ramp_up | out | RST, AZ, STEP and UP of ramp_top |
| done | out | The run has ended. Stays high until reset |
| limit_hit | out | The run ended because one traverse reached STEP_LIMIT steps without passing the target |
| hits[HIT_BITS-1:0] | out | Levels read on the target code over the run. Saturates |

| Parameter | Default | Meaning |
|---|---|---|
| HOLD_CYCLES | 32 | Whole clock cycles of RST and AZ at the ramp after reset |
| REFRESH_CYCLES | 2 | Length of an auto-zero refresh |
| STEP_LIMIT | 6400 | Steps allowed in one traverse |
| HIT_BITS | 16 | Width of hits |

## Results

The figures below come from the CI sign-off run of this commit (`signoff run signoff/ramp.toml` in `.ci/run`
on a clean clone), with ramp_core simulated from the extraction of its drawn layout (capacitance only) and
the other five blocks from their schematics. signoff's own table words the status as "met on the
schematic" because the run mixes the two. The corners are tt (1.8 V, 27 C), ss_cold (1.71 V, 0 C, res and
cap high) and ff_hot (1.89 V, 85 C, res and cap low). The mismatch run is six fixed-seed samples at tt.
The model rows come from the real-number model, whose parameters the model bench takes from block runs at
each corner (extracted core). The logic rows come from Icarus and the stock flow, with no transistor corner.
Every row of the specification is met and every planted fault is caught, and both configurations end in
SIGNOFF PASS. The project's own open items in signoff/pending (no row of the specification among them) are
printed by every run.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Mean step from -0.4, 0, +0.4 V (uV) | 150 to 400 | 273.6, 273.5, 273.5 | 273.2, 273.4, 273.5 | 273.6, 273.7, 273.8 | extracted core |
| Mean step across mismatch, three starts (uV) | 150 to 400 | 248.7 to 301.6 | | | extracted core |
| Largest step deviation in a window (%) | 10, stretch 3 | 0.21 | 0.15 | 0.18 | extracted core |
| Amplifier gain, integrating load (dB) | at least 85 | 96.9 | 97.2 | 94.4 | extracted core |
| Phase margin, integrating (deg) | at least 60 | 80.4 | 84.1 | 76.9 | extracted core |
| Phase margin, auto-zero (deg) | at least 60 | 75.0 | 76.6 | 71.7 | extracted core |
| Common-mode phase margin (deg) | at least 45 | 102.8 | 102.9 | 102.7 | extracted core |
| Step shift under 30 mV supply ripple (%) | at most 5 | 2.24 | 2.15 | 2.48 | extracted core |
| Step shift under ripple across mismatch (%) | at most 5 | 1.33 to 4.64 | | | extracted core |
| Reversed steps under ripple, also across mismatch | 0 | 0 | 0 | 0 | extracted core |
| Noise stored by each step at 85 C (uV rms), an estimate | at most 30 | 12.5 | 11.1 | 13.3 | extracted core |
| Ramp INL over 0.8 V, endpoint fit (mV) | at most 1.5 | 0.139 | 0.160 | 0.153 | model |
| Model mean step against the transistors (%) | at most 3 | 0.17 | 0.20 | 0.20 | model and extracted core |
| Supply power while stepping (mW) | at most 1.0 at tt | 0.666 | 0.623 | 0.715 | extracted core |
| Bad steps of a controller-driven run up, refresh, down | 0 | 0 | 0 | 0 | extracted core with ramp_ctrl |
| Start-up to settled common modes and a correct first step (us) | at most 50 | 44.99 | 44.99 | 44.99 | extracted core with ramp_ctrl |
| Spread of the release offsets (uV), project row | at most 18 | 8.5 | 14.2 | 7.4 | extracted core |
| Failures of the logic bench | 0 | 0 | | | Icarus |
| Controller outputs unknown after reset | 0 | 0 | | | Icarus |
| Violations left by the stock flow | 0 | 0 | | | OpenROAD, sky130hd |
| Worst setup slack, slow and fast, 5 % derate (ns) | at least 0 | 194.2 | | | OpenSTA |
| Worst hold slack, slow and fast, 5 % derate (ns) | at least 0 | 0.107 | | | OpenSTA |

The top and startup decks run ramp_ctrl inside ngspice (d_cosim with Icarus, bench/controller.inc) with a
bench quantizer on OUTP minus OUTN whose code is 32 steps wide, so the controller holds the reset, steps
up 33 times, refreshes the auto-zero for 2 cycles and steps down 35 times. bench/steps.py takes each leg from
the controller's recorded STEP and UP and accepts 32 to 36 steps a leg. The power at ss_cold and ff_hot is
printed by the same top bench but judged at tt only. The start-up figure is set by the schedule, RST and AZ
high for 32 cycles after the 10 us supply ramp, where the controller's reset is released. The startup bench
also prints cm_settle_us, from which both common modes stay within 2 mV of their final values.

The step noise is an estimate, since ngspice has no periodic noise analysis. The noise bench integrates
.noise of the charge left on the input capacitors, from 10 kHz to 100 GHz, in the phi1 and the phi2 state,
and scales it by the measured charge gain. The amplifier noise on the held output, which no step stores, is
printed as held_noise_uv (10 kHz to 100 GHz, about one step) and as held_adc_noise_uv, integrated up to
1 MHz, the noise bandwidth we take for the column ADC's comparator.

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
sweeps/crossings.toml, which CI does not run. All runs are on the extracted core (`make crossings` on the
circuit of the previous landing; this landing added the controller and the model and left the ramp's
netlists and layout as they were, so the crossings were not run again).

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
| The same in a 1 MHz comparator bandwidth, held_adc_noise_uv | 114, 115, 114 uV rms | noise, same |
| Common-mode movement over the last reset cycle, window.cm_move_uv | 0.9 to 19 uV | window, same |

### Tolerances and CPU time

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

## Servo-loop controller

logic/ramp_ctrl.sv closes the loop between the column ADC and the ramp. It reads the ADC code at every
falling edge of CLK, steps the ramp toward a target code and reverses each time the code passes the
target in the direction of travel. Each reversal ends one excursion, and the levels read on the target
code are counted until the requested number of excursions is done, as in section 4.2 of Renaud et al.
A code that the ramp steps over is never read, so a missing code reports zero steps and still reverses
the ramp.

Every output is launched from a CLK fall, which is what ramp_clkgen expects. One step is always in
flight: a step launched at fall k is latched at the next rise, moves in the low phase after it and is
read at fall k + 2. When the code passes the target, the step launched one fall earlier still goes on,
so the ramp overshoots by one level before it comes back. For example, with a code 32 steps wide a leg
takes about 34 steps up and 35 down.

### Operation

After reset RST and AZ stay high for 32 whole clock cycles at the ramp. The count starts at the first CLK
rise after rst_n rises, because the ramp latches its controls at the rise, and RST and AZ are launched low
at the 32nd fall after it. For example, with rst_n released at 10.2 us (falls at whole microseconds) RST
and AZ go low at the fall at 42 us. The cycle that follows is the hold cycle, with STEP low. At the fall
that ends it (43 us in the example) the controller sets the direction from the preset level, up when the
code is at or below the target, and launches the first step.

The controller reverses when the code passes the target, that is when it reads above the target while
stepping up or below it while stepping down. Leaving the target is not enough, because a missing code
is never on the target, so it is never left. With refresh high, each reversal also starts an auto-zero refresh of REFRESH_CYCLES cycles, followed by a hold cycle,
and the ramp goes on in the new direction. Codes read while RST or AZ is applied show the preset or the
auto-zero level and not the ramp, so they are never counted and never compared. A level is counted
once, at the first valid read after it moved, so the preset level and the level read again after a
hold cycle do not count.

The step limit restarts at every reversal, so it bounds one traverse of the span and not the whole
run. It is sized on the slower direction. The release offset e adds to every step whatever UP says, so
a part with 150 uV up steps and e = +11.7 uV steps down by 126.6 uV and needs up to 6,320 steps for
0.8 V. When a traverse reaches STEP_LIMIT steps without passing the target, STEP goes low and done and
limit_hit are asserted, so a target the ramp can't reach ends the run instead of hanging it. Note that
code 0 and code 1023 can never be passed, so a run with one of them as its target always ends this way.

### Logic bench

The logic bench (`bench/logic.sh logic`, in signoff/ramp.toml as the command bench `logic`) runs the
controller around model/ramp_model.sv and a behavioural 10-bit ADC (bench/adc_model.sv) in Icarus.
The ADC samples the model's OUTP minus OUTN in the middle of the high phase. Its transfer curve is read
from tests/cases/adc_*.txt, one line per code from 1 to 1023 with the code's lower transition in volts
and, where a transition flickers, the half-width of the band around it. Inside that band the code is
drawn afresh from a fixed seed at every sample. bench/adc_curves.py writes the curves, and a missing or
unreadable line, a falling transition or a missing file stops the bench.

Each case is a separate instance of bench/logic_case.sv with its own controller, model and ADC, all on
one clock. Every case checks the same set of rules, with expectations taken from the curve and the
model's parameters and not from the controller:

- the run ends, with limit_hit as expected,
- the number of reversals equals the excursions asked for (0 for an unreachable target),
- hits lies within the sum, over the traverses, of the code width over the step of that direction,
  rounded down and up (widened by the flicker bands),
- every reversal is made with the level read already beyond the far edge of the target code, which
  also means one reversal per pass,
- the first traverse takes exactly the steps to the far edge plus the one in flight, or STEP_LIMIT
  steps when the target is unreachable,
- RST and AZ are held into at least 32 falls after the release, each release of AZ is followed by a
  hold cycle, and every refresh is 2 cycles long,
- every control changes only at a CLK fall,
- no read taken while RST or AZ is applied changes hits or the direction,
- no step is taken after done, and done stays high.

| Case | Curve and model | Target, preset, excursions | What it shows |
|---|---|---|---|
| ideal_up | ideal, 272 uV steps | 300 from -0.3 V, 8 | Normal run upwards, reset released 1 ns after a CLK fall |
| ideal_down | ideal | 700 from +0.3 V, 5 | Normal run downwards, reset released 1 ns after a CLK rise |
| wide | code 600 of 2 LSB | 600 from 0 V, 8 | Hits follow a wide code (5 or 6 levels a pass) |
| narrow | code 601 of 0.5 LSB | 601 from +0.2 V, 8 | Hits follow a narrow code (1 or 2 levels a pass) |
| missing | code 400 missing | 400 from -0.3 V, 6 | Zero hits, and the ramp still reverses on every pass |
| beyond_swing | ideal, model swing 0.3 V | 1000 from 0 V | The flag after exactly 6,400 steps, and the run ends |
| beyond_curve | ADC gain 1.15 | 1010 from 0 V | Same, with the target beyond the ADC's curve inside the 0.44 V swing |
| flicker | transitions 300 and 301 flicker within 150 uV | 300 from -0.3 V, 12 | One reversal per pass and hits within bounds while the edges flicker |
| slow_down_step | 138.3 uV and e = 11.7 uV | 1 from +0.4 V, 16 | A 6,314-step first traverse with no flag, and 16 excursions that take the run past 6,400 steps in all |
| refresh_900, no_refresh_900 | ideal, e = 4 uV | 900 from 0 V, 6 | A refresh at every reversal, where the auto-zero level reads code 512 |
| refresh_512, no_refresh_512 | same | 512 from -0.3 V, 6 | Same, where the auto-zero level reads the target itself |
| refresh_900_count, refresh_512_count | | | Hits with refresh equal hits without |
| restart | ideal | 200 from 0 V, 4 | A second reset in the middle of a run starts a clean run |
| one_excursion | ideal | 800 from +0.35 V, 1 | The run ends at the first pass |
| preset_on_target | ideal | 512 from +0.2 mV, 4 | The preset level, read twice, counts as no step |

The bench prints one line per case and then `failures = N`, the number of failed checks, which the row
logic_bench holds at 0. It takes about 1 s. Among the checks, the ramp must latch RST and AZ for at least
32 cycles after the release. The first controller gave 31 in ideal_down, where the release comes just
after a rise (doc/failures.md).

The reset test (`bench/logic.sh reset`, command bench `logic_reset`) holds the controller in reset with
every input but clk and rst_n unknown, releases it off a clock edge with the inputs driven, runs it
through reversals, refreshes and its end against a code that follows the steps, and then resets it
again in the middle of a run. It checks every output bit after each fall and prints
`unknown_outputs = N`, the number of output bits that were ever X or Z, which the row logic_reset holds
at 0.

Both benches are Verilog simulations with no transistors, so they run once, with no corner. The
wrapper exits non-zero, with no figure, when compilation fails, the simulation stops before its last
line or the summary line is missing.

The CI run of this commit gives failures = 0 and unknown_outputs = 0.

### Planted logic fault

tests/faults/reverse_on_leaving_target.patch makes the controller reverse when the code leaves the
target instead of when it passes it. A missing target code is then never left, so the missing case runs
on to the step limit with no reversal, and logic_bench fails with 3 failed checks.

## Real-number model

model/ramp_model.sv is a real-number model of the integrator with the same control ports as ramp_top. Each
STEP cycle follows equation 8 of Renaud et al. (A 65nm CMOS Ramp Generator Design and its Application
Towards a BIST Implementation of the Reduced-Code Static Linearity Test Technique for Pipeline ADCs,
section 3.2), with a level term added:

    v[n] = ALPHA v[n-1] + d GAIN VREF + e + LEVEL_SLOPE v[n-1] + LEAK_V

Here d is +1 with UP high and -1 with UP low. The release offset e and the level term are added on every STEP
cycle whatever UP is, so an up step is GAIN VREF + e and a down step GAIN VREF - e at the same level. LEAK_V
is added in every cycle. While AZ is applied the output sits at its auto-zero level (0 V differential), as
the transistors do, and the release sets e from the level at which auto-zero ended:

    e = OFFSET_V + OFFSET_SLOPE v_az + OFFSET_CURVE v_az^2

The model bench (`model` in signoff/ramp.toml, bench/model_bench.py) takes every parameter from block runs
at the corner that signoff gives it, never from the windows it is compared with. ramp_core is the
extracted layout (capacitance only) and the other blocks are schematics.

| Parameter | What sets it | Run |
|---|---|---|
| GAIN | Ideal step times the charge transfer 1/(1 + 1/T) | model_amp (AC) |
| ALPHA | (1 + (1 - Cs/Cisl)/T)/(1 + 1/T), the share of the level kept by a STEP cycle | model_amp |
| LEAK_V | Drift of the held output over 20 us with the clock stopped high after the last steps at +0.4 V, per 1 us | model_params (transient) |
| OFFSET_V, OFFSET_SLOPE, OFFSET_CURVE | Parabola through the summing-node offsets after a release at -0.4, 0 and +0.4 V, times the charge gain Cs/CF | model_params and model_amp |
| LEVEL_SLOPE | Slope of the level part of the step between -0.4 and +0.4 V | model_params |

model_amp is one AC deck. Its first part measures the amplifier's DC gain A under its integrating load, as
the core_gain deck does. Its second part holds every signal port of ramp_core, ramp_inswitch and ramp_azsw on
a source, with every switch open, and drives each node in turn with 1 V at 100 kHz, so the currents give the
capacitance between every pair. From these we get, on each side, CF (S to F), the switched capacitance Cs
(everything on the top plate except its coupling to S), the island Cisl (top plate and summing node joined,
with CF and C_AZ), C_AZ and the total on the amplifier input. The ideal step is the charge that every bottom
plate pushes into both islands for a 1 V reference, over CF, taken as P minus N. The loop gain is
T = A (C_AZ / C_amp) (CF / Cisl). As an example at tt, dC is 1.143 fF a side and CF 8366 fF, so the ideal step
is 273.14 uV, T is about 5e4, and 1 - ALPHA is 5.8e-7.

model_params is one transient of the whole circuit. It resets at -0.4 V for 24 cycles, then at 0 V and at
+0.4 V for 5 cycles each (3 left the common modes moving by 0.6 mV in the last one), reads the summing-node
offset late in each hold cycle, and takes 4 steps after each release. The level part of each step is the
mean step less the release part (Cs/CF times that offset), the leakage and (ALPHA - 1) times the mean level,
so that nothing is counted twice in the model. Taking the level slope from windows that each auto-zero at
their own level would mix in the release part, which finding 18 of the design review warns about.

The bench then compiles the model, logic/ramp_ctrl.sv and bench/model_tb.sv with Icarus. In the testbench
the controller drives the model through an ideal 10-bit ADC over 0.8 V, from a preset of -0.4 V to target
code 1022 with refresh on. A second controller drives a second model from +0.4 V to code 1. Each traverse
runs until the refresh that follows its first reversal. model.inl_mv is the larger endpoint-fit INL of the
two traverses. The in-flight level read twice after the hold cycle is not counted as a step. The same
testbench runs three model windows of 16 steps, and model_windows runs the same three windows on the
transistors in one transient, with the same reset lengths as model_params. model.step_error_pct is the
largest |model mean step - transistor mean step| / transistor mean step over the three starts.
bench/model_figures.py holds the figures and parameters and has its own tests (tests/test_model_figures.py).

### Model results

From the CI sign-off run of this commit (model bench at each corner, extracted core). The CPU times are from
`signoff sim signoff/ramp.toml model --corner CORNER --samples 0` runs of the same bench.

| Corner | model.inl_mv | model.step_error_pct | Model mean step from -0.4, 0, +0.4 V (uV) | Transistor mean step (uV) | CPU time |
|---|---|---|---|---|---|
| tt | 0.139 | 0.174 | 273.15, 272.97, 272.79 | 273.42, 273.37, 273.26 | 240 s |
| ss_cold | 0.160 | 0.195 | 272.70, 272.75, 272.76 | 273.05, 273.18, 273.29 | 248 s |
| ff_hot | 0.153 | 0.198 | 273.26, 273.19, 273.09 | 273.54, 273.61, 273.63 | 228 s |

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| Amplifier gain (dB) | 96.89 | 97.25 | 94.39 |
| GAIN VREF (uV) | 273.136 | 273.072 | 273.083 |
| 1 - ALPHA | 5.79e-7 | 5.51e-7 | 7.78e-7 |
| Charge gain Cs/CF | 0.03822 | 0.03816 | 0.03824 |
| Summing-node offsets at -0.4, 0, +0.4 V (uV) | -4.77, -4.35, -4.24 | -15.55, -8.37, -2.40 | -0.87, 2.68, 5.79 |
| LEVEL_SLOPE (uV per V) | 0.105 | 0.003 | 0.253 |
| LEAK_V (nV per cycle) | 3.35 | 0.62 | 0.49 |

The bow comes mostly from ALPHA. A step that falls by (1 - ALPHA) times 0.8 V, about 0.46 uV, across the span
bows a ramp of about 2,930 steps by about 0.17 mV. The model's steps sit 0.3 to 0.5 uV (0.1 to 0.2 %) below
the transistors' at every start and corner. That part is not in the capacitor table, and it has not been
traced. The CPU time is that of the three ngspice runs and Icarus inside the command, one at a time, of which
the transistor windows take about 145 s and model_params about 95 s.

### Planted model fault

tests/faults/ts_wide_with_dummies.patch puts back the 6 um top-plate switch TS with dummies (doc/failures.md).
In the CI run's faults check ramp_inl fails at all three corners, from 1.77 to 9.13 mV. The breakdown below
comes from the fault's own runs inside an earlier `signoff run signoff/ramp.toml --only faults -j 3`, whose
clean baseline was stopped before it ended.

| Corner | Level part at -0.4 and +0.4 V (uV) | LEVEL_SLOPE (uV per V) | model.inl_mv | Transistor mean step from -0.4, 0, +0.4 V (uV) | model.step_error_pct |
|---|---|---|---|---|---|
| tt | 263.2, 284.1 | 26.1 | 7.46 | 263.38, 273.65, 283.82 | 0.23 |
| ss_cold | 270.8, 276.1 | 6.6 | 1.77 | 270.53, 273.28, 275.96 | 0.20 |
| ff_hot | 260.9, 286.5 | 32.0 | 9.13 | 261.34, 273.99, 286.70 | 0.29 |

The model still agrees with the transistors under the fault. The step moves less than the 238 to 307 uV of
doc/failures.md, because that figure was taken before the auto-zero release and the second stage were
changed. At ss_cold the fault clears the limit by only 0.27 mV.

## Controller through the stock flow

ramp_ctrl goes through the kit's stock OpenROAD flow (OpenROAD-flow-scripts in $FLOW_HOME) on the
sky130hd platform. flow/run_flow.sh empties build/flow, runs the flow from synthesis to the final GDS
there with flow/config.mk and flow/constraint.sdc, and then times the routed design in OpenSTA inside
openroad (flow/sta.tcl). The flow's `make lvs` fails as installed, so the script stops at `finish`.
flow/flow_report.py reads the reports and prints the figures. It fails, and prints nothing, if a report
is missing or a line can't be read, and so does the script when a flow step or a timing run fails.

    make flow

The bench `flow` in signoff/ramp.toml runs the same script as a command with no corners, because the
controller is timed at the standard-cell libraries and not at the ramp's transistor corners. Its rows
(flow_violations, flow_setup_slack, flow_hold_slack) are judged at tt.

### Settings

Yosys reads the SystemVerilog through read_slang. The flow repairs timing at two corners, and we time
the routed design at the same two, one corner to an openroad session, with the flow's own SPEF and a
derate of 0.95 early and 1.05 late on every cell and wire delay. The kit has no Liberty inside the IP's
range (1.71 to 1.89 V, 0 to 85 C), so we bracket it. At 1.60 V the cold ss library is about 1 ns slower
on the worst path than the one at 100 C, so both corners are taken at -40 C.

| Setting | Value |
|---|---|
| Slow corner | sky130_fd_sc_hd__ss_n40C_1v60 |
| Fast corner | sky130_fd_sc_hd__ff_n40C_1v95 |
| Repair margins | 0.1 ns setup and hold |
| Core utilization, placement density | 35 %, 0.55 |
| Clock | clk, 1000 ns, uncertainty 0.5 ns for setup and 0.1 ns for hold, 1 ns transition |
| Inputs | driven by sky130_fd_sc_hd__buf_2 |
| Outputs | 20 fF load |

Every flip-flop of ramp_ctrl is clocked on the falling edge except the one that marks the first rise after
the reset release, which rst_n clears, and the constraints describe what sits around it. The column ADC samples the held ramp after the CLK rise, so its code may change right after
the rise and must be settled 200 ns before the fall that reads it. The test registers and the reset
release come from the CLK rise. The controls are launched at the fall and latched by the clock
generator a few ns after the next rise, so they must arrive 20 ns before the rise and hold 10 ns past it.

| Ports | Against | Max delay (ns) | Min delay (ns) |
|---|---|---|---|
| code | input, CLK rise | 300 | 0 |
| target, excursions, refresh, rst_n | input, CLK rise | 50 | 0 |
| ramp_rst, ramp_az, ramp_step, ramp_up | output, CLK rise | 20 | -10 |
| done, limit_hit, hits | output, CLK rise | 50 | 0 |

The timing run stops with an error if any endpoint is left unconstrained. The counted violations are
the detailed router's DRC markers (its log and its marker file must agree), the antenna pins of the
last check after routing, and the max slew and max capacitance violations at both corners. Fanout is
not counted, because neither the kit's Liberty nor our SDC sets a fanout limit, and
sta::max_fanout_violation_count crashes openroad outside the flow.

### Results

From the CI sign-off run of this commit (flow bench, gate level, routed, with the flow's extracted
parasitics):

| Figure | Slow | Fast |
|---|---|---|
| Worst setup slack (ns) | 194.205 | 198.225 |
| Worst hold slack (ns) | 0.587 | 0.107 |
| Slew and capacitance violations | 0 | 0 |

| Figure | Value |
|---|---|
| flow.violations (route DRC, antenna, slew and capacitance) | 0 |
| flow.setup_slack_ns, worst of both corners | 194.205 |
| flow.hold_slack_ns, worst of both corners | 0.107 |
| Cells, without fill and tap cells | 352 |
| Cell area, without fill and tap cells | 4,034 um² |
| Core utilization | 45 % |
| Wall time of the bench | 69 s |

The setup slack is set by the ADC's 300 ns input delay. The worst hold path is a direct wire between two
flip-flops on the same edge of the same leaf buffer. Before the controller gained its rising-edge release
flop, flow/sta.tcl run by hand on the routed design at the other kit libraries at the ends of the range gave
195.250 and 0.606 ns (ss, 1.60 V, 100 C), 198.262 and 0.138 ns (ff, 1.95 V, 100 C) and 197.431 and 0.256 ns
(tt, 1.80 V, 25 C). The bench does not run them.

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

On a fresh machine with the tools below, these two commands fetch the project and run the whole check, as
CI does. .ci/run installs make and Python's venv from apt, puts pytest into build/venv and calls `make test`:

    git clone <this repository> maar-slope && cd maar-slope
    bash .ci/run

`make test` runs the unit tests, prints the open items of signoff/pending and runs `signoff run` on every
configuration in signoff/ (ramp.toml for the whole ramp, ramp_core.toml for the drawn core), after building
the core's GDS and compiling the controller for the decks. `signoff` is the project's sign-off tool. Only a
run whose last line is SIGNOFF PASS is signed off: every check passed or had nothing to judge, with every
row of the specification met at every corner, on the extracted core where it is drawn, and every planted
fault caught. SIGNOFF OPEN means that everything that failed stands in signoff/pending, and SIGNOFF FAIL that
something else failed.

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

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Magic 8.3, netgen, KLayout, Yosys with
read_slang, OpenROAD and the stock flow (OpenROAD-flow-scripts) under $FLOW_HOME, the SKY130 PDK under
$PDK_ROOT, Python 3 with pytest (and KLayout's module in $PYTHON_EXE for the picture), and `signoff`, the
sign-off tool installed on this machine.

## Layout of the repository

| Path | Contents |
|---|---|
| netlist/ | The six leaf blocks and ramp_top |
| logic/ | ramp_ctrl.sv, the servo-loop controller |
| model/ | ramp_model.sv, the real-number model of the integrator |
| bench/ | ngspice decks, their shared stimulus, state subcircuit and controller include, steps.py, which turns held levels into step figures, the model bench (model_bench.py, model_figures.py and its decks), the logic bench and reset test (SystemVerilog, logic.sh), and the ripple sweep scripts |
| flow/ | config.mk and constraint.sdc of the stock flow, run_flow.sh, sta.tcl and flow_report.py |
| signoff/ | ramp.toml, ramp_core.toml, the locked ramp.limits.toml, and pending, the open items |
| tests/ | Unit tests, their input cases (step levels, ADC curves, flow reports), and the planted faults |
| layout/ | ramp_core.tcl, the Magic script of the core, and render.py, which draws its picture |
| sweeps/ | crossings.toml, the configuration of `make crossings`, kept out of signoff/ so CI does not run it |
| doc/ | datasheet.md and its curves (datasheet/, from datasheet_plots.py), design_review.rst, failures.md, the picture of the core, and ripple/, the tables and plot that `make ripple-sweep` writes |
