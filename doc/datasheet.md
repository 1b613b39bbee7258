# maar-slope ramp generator datasheet

maar-slope is an on-chip linearity-test ramp for the 10-bit column ADC of an image sensor, in SKY130 at
1.8 V. It produces a fully differential staircase of 273 uV a step that covers the ADC's 0.8 V span in about
2,930 steps, so a production tester can measure code widths, DNL and coarse INL through a servo loop with no
analog tester channel. The IP is a switched-capacitor integrator that adds the charge of a 1.1 fF capacitor
difference to an 8.4 pF feedback capacitor once per clock, with a closed-loop auto-zero, and a synthesisable
controller that closes the loop through the column ADC's code.

## Block diagram

```
                 VREFP VREFN  VCM  VPREP VPREN  IBIAS
                    |     |    |     |     |      |
              +-----v-----v----v-----v-----v------v--------------------+
              |                       ramp_top                         |
   CLK ------>| ramp_clkgen -> ramp_inswitch -> ramp_core (Ci1 Ci2 CF) |---> OUTP
   RST AZ --->|                ramp_azsw (C_AZ, run, preset)           |---> OUTN
   STEP UP    |                ramp_cmfb, ramp_bias                    |      |
              +--------------------------------------------------------+      |
                 ^ RST AZ STEP UP                                             v
              +--+--------------------+    code[9:0]    +-----------------------+
   rst_n ---->|       ramp_ctrl       |<----------------|   column ADC (10 bit) |
   target --->| reset hold, refresh,  |                 +-----------------------+
   excursions>| servo steps, counts   |---> done, limit_hit, hits
   refresh -->+-----------------------+
```

## Pins

| Pin | Direction | Level | Description |
|---|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V | Analog supply |
| VREFP, VREFN | in | 1.40 V, 0.40 V | Reference, 1.00 V differential, through up to 200 ohm |
| VCM | in | 0.90 V | Common mode of the summing nodes and outputs |
| VPREP, VPREN | in | VCM +/- vstart/2 | Preset level of the ramp's start, vstart from -0.4 to +0.4 V |
| IBIAS | in | 10 uA into the pin | Bias current |
| CLK | in | 1 MHz, CMOS | Step clock. The output is valid while CLK is high |
| RST, AZ, STEP, UP | in | CMOS | Preset, auto-zero, step enable, direction, from ramp_ctrl |
| OUTP, OUTN | out | VCM +/- 0.22 V | Ramp, 2 pF of column ADC on each |
| clk, rst_n | in | CMOS | Controller clock (the same CLK) and asynchronous reset, active low |
| code[9:0] | in | CMOS | Column ADC code, read at every CLK fall |
| target[9:0], excursions[7:0], refresh | in | CMOS | Target code (1 to 1022), reversals per run, auto-zero refresh at each reversal |
| done, limit_hit, hits[15:0] | out | CMOS | End of run, step limit reached, levels read on the target code |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.71 | 1.80 | 1.89 | V |
| Temperature | 0 | 27 | 85 | C |
| Clock | | 1 | | MHz |
| Reference VREFP minus VREFN | | 1.00 | | V |
| Bias current IBIAS | | 10 | | uA |
| Load on each output | | 2 | | pF |
| Output span, OUTP minus OUTN | -0.4 | | +0.4 | V |

The corners of the sign-off are tt (1.80 V, 27 C, typical resistors and capacitors), ss_cold (slow devices,
1.71 V, 0 C, resistors and capacitors high) and ff_hot (fast devices, 1.89 V, 85 C, low). The supply is
assumed to carry up to 30 mV of ripple at the clock rate from the pixel readout logic beside it.

## Operation

The controls are latched at each CLK rise and act for that whole cycle, so the controller launches them
from the falling edge. A step launched at fall k moves the output in the low phase of the next cycle and
is read by the column ADC at fall k + 2, so one step is always in flight. While AZ is applied the amplifier
is in unity gain with its offset stored on C_AZ, and OUTP minus OUTN sits near 0 V. CF keeps its charge, so
the ramp comes back to its level when AZ is released. The release is self-timed: the summing-node switch
opens only once the amplifier-side switch is seen open at its gates, and the run switch closes only once
the summing-node switch is (doc/release_offset.md).

Start-up, from the startup bench at tt (supply ramp of 10 us, rst_n released at 10.2 us):

```
time (us)    0         10.2                            42  43  44.99
VDD          /‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
rst_n        ___________|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
RST, AZ      ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾ 32 cycles ‾‾‾‾‾‾‾|___________________
STEP         _________________________________________________|‾‾‾‾‾‾‾‾‾‾‾
OUTP-OUTN    ~0 V (auto-zero level)                    vstart  vstart + 1 step
```

A linearity run around one target code (the top bench, with a code 32 steps wide):

```
cycles       0 .. 31      32     33 .. 65     66 67   68    69 .. 103    104 ..
RST          high         low
AZ           high         low    low          high    low   low          low
STEP         low          low    high         low     low   high         low
UP           high                high         low           low
OUTP-OUTN    auto-zero    start  33 steps up  az lvl  held  35 steps down  done
```

Each reversal comes one step after the code passes the target, with an auto-zero refresh of two cycles and
a hold cycle when refresh is high. hits counts the levels read on the target code over the run, once per
level, and since every excursion crosses the code once, the code width is hits times the step over the
number of excursions.

## Electrical characteristics

Every figure below comes from the CI sign-off run of this release (`signoff run signoff/ramp.toml`, from
`bash .ci/run` on a clean clone of commit 141f31c, whose circuit and benches are those of this release). Source names what was simulated: "extracted" is ramp_core from the
extraction of its drawn layout (capacitance only) with the other five blocks as schematics, "model" is the
real-number model with its parameters from block runs on the extracted core at that corner, and the logic
rows come from Icarus and the stock flow. The worst value is the one nearest its limit over the corners (and
the six mismatch samples at tt where the row has them). Bench is the bench of that run whose figure the row
judges.

| Parameter | Conditions | Limit | Worst | At | Source | Bench |
|---|---|---|---|---|---|---|
| Mean step | windows of 64 steps from -0.4, 0 and +0.4 V | 150 to 400 uV | 273.46 uV (273.67 uV greatest) | ss_cold from +0.4 V | extracted | window |
| Mean step across mismatch | six samples, three starts | 150 to 400 uV | 344.1 uV (233.7 uV least) | tt sample 3 from -0.4 V | extracted | window |
| Step deviation from the window mean | | at most 10 %, stretch 3 % | 0.032 % | ff_hot from 0 V | extracted | window |
| Ramp INL over 0.8 V | endpoint fit, controller-driven traverse | at most 1.5 mV | 0.072 mV | ss_cold | model | model |
| Model against transistors | mean step of 16-step windows from -0.4, 0, +0.4 V | at most 3 % | 0.23 % | ff_hot | model and extracted | model |
| Amplifier DC gain | integrating load | at least 85 dB | 90.7 dB | ff_hot | extracted | loop |
| Phase margin, integrating | differential loop | at least 60 deg | 78.3 deg | ff_hot | extracted | loop |
| Phase margin, auto-zero | differential loop, C_AZ on the outputs | at least 60 deg | 74.0 deg | ff_hot | extracted | loop |
| Common-mode phase margin | both CMFB loops | at least 45 deg | 101.3 deg | ff_hot | extracted | loop |
| Step shift under supply ripple | 30 mV square at 1 MHz, four worst phases | at most 5 % | 0.016 % | ff_hot | extracted | psr |
| Step shift under ripple, mismatch | six samples | at most 5 % | 1.84 % | tt sample 2 | extracted | psr |
| Reversed steps under ripple | also across mismatch | 0 | 0 | every run | extracted | psr |
| Noise stored by each step | 85 C, estimate from .noise and kT/C | at most 30 uV rms | 13.1 uV rms | ff_hot | extracted | noise |
| Supply power | while stepping | at most 1.0 mW at tt | 0.684 mW (0.736 mW at ff_hot) | tt | extracted | top |
| Function, typical | controller-driven run, bad steps | 0 | 0 | tt | extracted with ramp_ctrl | top |
| Function | same, every corner | 0 | 0 | every corner | extracted with ramp_ctrl | top |
| Start-up | supply ramp start to settled common modes and a correct first step | at most 50 us | 44.99 us | every corner | extracted with ramp_ctrl | startup |
| Release offset spread | summing-node offsets after reset and refresh at -0.4 and +0.4 V | at most 18 uV | 9.2 uV | ff_hot | extracted | refresh |
| Release gap | smaller of AZA open to AZS open and AZS open to RUN on, switch thresholds | at least 1 ns | 1.149 ns | ff_hot | extracted | refresh |
| Logic bench failures | 18 cases | 0 | 0 | | Icarus | logic |
| Controller outputs unknown after reset | | 0 | 0 | | Icarus | logic_reset |
| Stock-flow violations | route DRC, antenna, slew, capacitance | 0 | 0 | | OpenROAD, sky130hd | flow |
| Setup slack | ss 1.60 V and ff 1.95 V at -40 C, 5 % derate | at least 0 ns | 194.2 ns | slow | OpenSTA | flow |
| Hold slack | same | at least 0 ns | 0.107 ns | fast | OpenSTA | flow |

The release offset spread is the project's own bound. It keeps the part of the step that the summing-node
offset sets within 0.25 % of a step between starts and refreshes.

## Noise

Each step stores the noise sampled on its input capacitors, 11.0 to 13.1 uV rms at 85 C, which accumulates along
the ramp like a random walk, so it sets the repeatability of a code-width count. ngspice has no periodic
noise analysis, so this is an estimate from .noise in the two clock states and the measured charge gain.

The amplifier's own noise on the held output is not stored and adds to each ADC sample. Integrated from
10 kHz to 100 GHz it is 294 to 319 uV rms at 85 C (noise bench, CI run). The column ADC sees only the part
inside the bandwidth of its sampling. We assume a comparator with a noise bandwidth of 1 MHz, the step rate,
and in that bandwidth the held output carries 115 to 116 uV rms at 85 C (noise.held_adc_noise_uv), about
0.15 LSB of the 10-bit ADC. With r
excursions per code the count averages this noise over the r passes, as in section 4.2 of Renaud et al.

## Typical curves

The curves are drawn by doc/datasheet_plots.py (`make datasheet`) from the same CI run's values and level
files, except the ripple sweep, which `make ripple-sweep` recorded at tt on the extracted symmetric core
before the wire estimates and the self-timed release were added.

Mean step against the window start at each corner (window bench, extracted):

![step against start](datasheet/step_start.png)

Mean step of each of the six mismatch samples at tt, from the three starts (window bench, extracted):

![step across mismatch](datasheet/step_mismatch.png)

Loop gain and phase of the differential loop in the integrating and auto-zero states (loop bench,
extracted):

![loop gain](datasheet/loop.png)

Step shift under 30 mV of supply ripple against the delay of its rising edge after the CLK rise (recorded
sweep, extracted core; the CI psr bench runs the four worst phases):

![ripple shift](datasheet/ripple.png)

Model INL over the span, endpoint fit, for the traverse from -0.4 V to code 1022 (model bench):

![model INL](datasheet/inl.png)

## Layout

The core (ramp_core) is drawn mirror-symmetric about a vertical axis by layout/ramp_core.tcl with the kit's
device generators: 69,114 um², with
DRC clean in KLayout and Magic and an LVS match (`signoff run signoff/ramp_core.toml`, SIGNOFF PASS in the CI
run). CF is a common-centroid checkerboard of 16 units a side in a ring of dummies, and Ci1 and Ci2 of
both sides share a centroid in a quad on the axis above it. Every P/N pair of the extraction is within 2 %
or 0.05 fF of its twin.

![ramp_core](ramp_core.png)

The controller goes through the stock flow on sky130hd in 352 cells (4,034 um² of cells at 45 %
utilization). The other blocks are not drawn yet and are simulated from their schematics.

## Known limitations

These stand in signoff/pending and are printed by every CI run:

- At the release the summing-node common mode follows the difference between the output common mode and
  the preset's, and returns over about 30 cycles. In a mismatch sample whose output common mode sits 29 mV
  low, the first step of a window is 1.0 % above the settled steps (window.step_settle_pct).
- The release gaps are measured on the schematic switches with estimated gate lines. The switches are not
  drawn yet.
- The bottom-plate pair of each side differs by 0.052 fF of coupling to the top plate against the plan's
  0.03 fF, all from Ci2's longer edge.
- The ripple phase sweep of the extracted core ran at tt only, and at ff_hot the model's level term bends the
  ramp the other way from a whole-span transistor traverse.
