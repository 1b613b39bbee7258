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
| ramp_array_ctrl, column_monitor (logic/) | Many-column search mode: one ramp for a group of 16 columns, a target list shifted in, a calibration traverse, the excursions of each target for the whole group and every column's counts on a serial port. Taken through the stock flow on sky130hd |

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

Auto-zero is released in order after the CLK rise that ends it, and each switch waits for the one before.
PRE opens first, then the switch from AP to OP (AZA). AZS, which holds the summing node on VCM, opens only
once sense lines from the far ends of the AZA and AZAB gate lines show that switch open, and RUN closes only
once those of AZS and AZSB do. Entering auto-zero, RUN opens before either auto-zero switch closes
(doc/release_offset.md).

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

The parameters of ramp_ctrl are listed in doc/controller.md.

### ramp_array_ctrl

The many-column search mode drives one ramp for a group of 16 columns (2 pF of column capacitance a
side, 125 fF a column) and reads each column's counts out on the tester's shift clock. Its pins,
registers, frame format and sequence are in the datasheet (doc/datasheet.md, Many-column search mode),
and its parameters and clock crossings in doc/array.md. The tester's reconstruction of each column's DNL
and INL from the counts is bench/array_reconstruct.py.

## Results

The figures come from the CI sign-off run of commit 44995c7 (`.ci/run` on a clean clone), with ramp_core
simulated from the extraction of its layout (capacitance only) and the other blocks from their schematics,
which is why signoff's table says "met on the schematic". The corners are tt (1.8 V, 27 C), ss_cold (1.71 V,
0 C, res and cap high) and ff_hot (1.89 V, 85 C, res and cap low), and the mismatch run is six fixed-seed
samples at tt. The model rows come from the real-number model, and the logic rows from Icarus and the flow.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Mean step from -0.4, 0, +0.4 V (uV) | 150 to 400 | 273.6, 273.6, 273.6 | 273.6, 273.5, 273.5 | 273.7, 273.6, 273.6 | extracted core |
| Mean step across mismatch, three starts (uV) | 150 to 400 | 233.7 to 344.1 | | | extracted core |
| Largest step deviation in a window (%) | 10, stretch 3 | 0.026 | 0.031 | 0.032 | extracted core |
| Amplifier gain, integrating load (dB) | at least 85 | 92.1 | 92.0 | 90.7 | extracted core |
| Phase margin, integrating (deg) | at least 60 | 81.5 | 84.8 | 78.3 | extracted core |
| Phase margin, auto-zero (deg) | at least 60 | 76.9 | 78.3 | 74.0 | extracted core |
| Common-mode phase margin (deg) | at least 45 | 101.7 | 101.9 | 101.3 | extracted core |
| Step shift under supply ripple of 30 mV peak to peak, from 0 V (%) | at most 5 | 0.016 | 0.013 | 0.016 | extracted core |
| Step shift under ripple across mismatch, from 0 V (%) | at most 5 | 0.32 to 1.84 | | | extracted core |
| Reversed steps under ripple from 0 V, also across mismatch | 0 | 0 | 0 | 0 | extracted core |
| Noise stored by each step at 85 C (uV rms), an estimate | at most 30 | 12.3 | 11.0 | 13.1 | extracted core |
| Ramp INL over 0.8 V, endpoint fit (mV) | at most 1.5 | 0.047 | 0.072 | 0.060 | model |
| Model mean step against the transistors (%) | at most 3 | 0.18 | 0.19 | 0.23 | model and extracted core |
| Supply power while stepping (mW) | at most 1.0 at tt | 0.684 | | | extracted core |
| Bad steps of a controller-driven run up, refresh, down | 0 | 0 | 0 | 0 | extracted core with ramp_ctrl |
| Start-up to settled common modes and a correct first step (us) | at most 50 | 44.99 | 44.99 | 44.99 | extracted core with ramp_ctrl |
| Spread of the release offsets (uV), project row | at most 18 | 5.2 | 2.9 | 9.2 | extracted core |
| Smallest release gap (ns), project row | at least 1 | 1.46 | 1.95 | 1.15 | extracted core |
| Failures of the logic bench | 0 | 0 | | | Icarus |
| Controller outputs unknown after reset | 0 | 0 | | | Icarus |
| Violations left by the stock flow | 0 | 0 | | | OpenROAD, sky130hd |
| Worst setup slack, slow and fast, 5 % derate (ns) | at least 0 | 194.2 | | | OpenSTA |
| Worst hold slack, slow and fast, 5 % derate (ns) | at least 0 | 0.107 | | | OpenSTA |
| Failures of the array bench, project row | 0 | 0 | | | Icarus |
| Reconstructed INL error, every column and code (LSB), project row | at most 0.5 | 0.189 | | | Icarus and Python |
| Column sample against the held output, 16 samplers (uV), project row | at most 10 | 1.1 | 2.0 | 0.7 | extracted core |
| Mean step into 16 column samplers, from +0.4 V (uV), project row | 150 to 400 | 273.8 | 273.9 | 273.6 | extracted core |
| Violations left by the stock flow on ramp_array_ctrl, project row | 0 | 0 | | | OpenROAD, sky130hd |
| Worst setup and hold slack of ramp_array_ctrl (ns), project rows | at least 0 | 74.3, 0.106 | | | OpenSTA |
| Amplifier gain with the core's own capacitors (dB), core_gain | at least 85 | 96.9 | 97.2 | 94.4 | extracted core alone |
| Worst P/N pair entry over its tolerance, project row | at most 1 | 0.95 | | | extracted core alone |

Every row of the specification is met at every corner and every planted fault is caught, and both
configurations end in SIGNOFF PASS. Every row that 141f31c also ran read the same. The whole .ci/run took
29 min 15 s and 197 CPU minutes on 8 cores, within the 30 minutes aimed at but over the 180 CPU minutes.
The CI of 9eb564e (documents and flow settings after it) took 35 min 58 s and 247.5 CPU minutes on the
restarted machine, whose cores run the same Icarus bench 1.3 to 1.6 times slower (doc/runtime.md). The CI of 4b2c8cb
(the columns bench's time-out after it) took 34 min 34 s and 231.3 CPU minutes there, with the same figures.
The CIs of 8ece924 and cb09265 took 91 min 48 s and 93 min 27 s, and 649 and 661 CPU minutes, on cores that
ran the same Icarus bench 2.2 to 2.6 times slower, and the benches' time-outs are sized from their longest runs
(doc/runtime.md). The open items stand in signoff/pending.

## Layout

ramp_core is drawn by layout/ramp_core.tcl, mirror-symmetric about a vertical axis, and every transistor row runs on
its extraction. The other five blocks are still schematics with wire estimates. doc/layout.md has the
floorplan, the wire estimates and the extracted pair table before and after the symmetric drawing.

![ramp_core layout](doc/ramp_core.png)

## Documents

| Document | Contents |
|---|---|
| doc/datasheet.md | Datasheet with the main curves |
| doc/release_offset.md | Window start, the auto-zero release sequence and the offset it leaves |
| doc/ripple.md | Supply rejection, the ripple phase sweep and the mismatch runs |
| doc/crossings.md | Every block at the crossings of the supply, temperature and passive ranges |
| doc/runtime.md | Transient tolerances and the CPU time of each bench and fault |
| doc/array.md | The many-column search: array controller, column monitors, their bench and the reconstruction |
| doc/columns.md | The ramp loaded by 16 column samplers in place of the 2 pF |
| doc/layout.md | The drawn core, its extraction and its pair table |
| doc/controller.md | The servo-loop controller, its bench and its planted fault |
| doc/model.md | The real-number model, its parameters and its agreement with the transistors |
| doc/flow.md | The controllers through the stock OpenROAD flow |
| doc/design_review.rst | Findings of the design reviews and the test or run that covers each |
| doc/failures.md | Design failures met so far, with their causes and fixes |

## Running it

On a fresh machine with the tools below, these two commands run the whole check as CI does. .ci/run installs
make and Python's venv, puts pytest into build/venv and calls `make test`, which runs the unit tests, prints
signoff/pending, builds the core's GDS and the controller, and runs `signoff run` on each configuration:

    git clone <this repository> maar-slope && cd maar-slope
    bash .ci/run

`signoff` is the project's sign-off tool, and only a run whose last line is SIGNOFF PASS is signed off: every
check passed or had nothing to judge, every row of the specification is met at every corner, on the
extracted core where it is drawn, and every planted fault is caught. SIGNOFF OPEN means that everything that
failed stands in signoff/pending. The main job, the whole-circuit staircase at typical with the controller in
the loop, is `make staircase`. The other make targets, and the runs outside CI whose results are recorded in
doc/, are listed in doc/runtime.md.

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Magic 8.3, netgen, KLayout, Yosys with
read_slang, OpenROAD and the stock flow (OpenROAD-flow-scripts) under $FLOW_HOME, the SKY130 PDK under
$PDK_ROOT, Python 3 with pytest (and KLayout's module in $PYTHON_EXE for the picture), and `signoff`, the
sign-off tool installed on this machine.

## Layout of the repository

| Path | Contents |
|---|---|
| netlist/ | The six leaf blocks and ramp_top |
| logic/, model/ | ramp_ctrl.sv, the controller, ramp_array_ctrl.sv and column_monitor.sv, the many-column search, and ramp_model.sv, the real-number model |
| bench/ | ngspice decks and includes, the settled reset state, steps.py and the other post scripts, the model, logic and array benches, the reconstruction, the ripple sweep and the traverse |
| flow/ | The stock flow's configuration, run script and timing report |
| signoff/ | ramp.toml, ramp_core.toml, the locked ramp.limits.toml, and pending, the open items |
| tests/ | Unit tests, their cases and the planted faults |
| layout/ | ramp_core.tcl (Magic), render.py and pairs.py |
| sweeps/ | Configurations of runs outside CI (crossings, traverse, settle) |
| doc/ | The documents above, the datasheet's curves, the core's picture and the ripple sweeps |
