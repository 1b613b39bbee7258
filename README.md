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
| ramp_core | Two-stage amplifier (NMOS-input folded cascode, common-source second stage, Miller with nulling resistor), Ci1 and Ci2 of both sides, CF as 16 MIM units a side |
| ramp_inswitch | Bottom-plate switches to VREFP or VREFN, top-plate switches to VCM (phi1a) or the summing node (phi2a) |
| ramp_azsw | C_AZ (2 pF a side), auto-zero, run and preset switches, with dummies |
| ramp_cmfb | Switched-capacitor common-mode feedback of both amplifier stages |
| ramp_bias | Mirrors and cascode biases from IBIAS, and the first-stage common-mode target VCM1 |
| ramp_clkgen | Non-overlapping phi1 and phi2, early phi1a and phi2a, the control latch and the switch drivers |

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

## Results

RESULTS_TABLE

## Running it

The main job, the whole-circuit staircase at typical (32 steps up, a 2-cycle auto-zero refresh, 32 down),
prints each held level and step:

    make staircase

The tests: unit tests of the step measurement, the list of open items, and the whole sign-off of every
configuration in signoff/:

    make test

One bench at one corner while designing: `make bench BENCH=window CORNER=tt`.

The project needs ngspice 45, the SKY130 PDK under $PDK_ROOT, Python 3 with pytest, and `signoff`, the
sign-off tool installed on this machine. Only a `signoff run` that ends in SIGNOFF PASS is signed off. Until
every item of signoff/pending is closed, the run ends in SIGNOFF OPEN.

## Layout of the repository

| Path | Contents |
|---|---|
| netlist/ | The six leaf blocks and ramp_top |
| bench/ | ngspice decks, their shared stimulus, and steps.py, which turns held levels into step figures |
| signoff/ | ramp.toml, the locked ramp.limits.toml, and pending, the open items |
| tests/ | Unit tests, their input cases, and the planted faults |
| doc/ | design_review.rst and failures.md |
