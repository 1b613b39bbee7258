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
assumed to carry up to 30 mV peak to peak of ripple at the clock rate from the pixel readout logic beside it.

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
`bash .ci/run` on a clean clone of commit 141f31c, whose circuit and benches are those of this release,
and the CI run of 7b9757a, which added the many-column mode, read every one of them the same). Source names what was simulated: "extracted" is ramp_core from the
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
| Step shift under supply ripple | 30 mV peak to peak, square at 1 MHz, four worst phases, windows from 0 V | at most 5 % | 0.016 % | ff_hot | extracted | psr |
| Step shift under ripple, mismatch | six samples, windows from 0 V | at most 5 % | 1.84 % | tt sample 2 | extracted | psr |
| Reversed steps under ripple | also across mismatch, windows from 0 V | 0 | 0 | every run | extracted | psr |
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
| Array bench failures | 19 cases of the many-column search | 0 | 0 | | Icarus | array |
| Reconstructed INL error | every column and code, three normal runs | at most 0.5 LSB | 0.189 LSB | 273 uV steps | Icarus and Python | array |
| Column sample against the held output | 16 column samplers, window from +0.4 V | at most 10 uV | 2.0 uV | ss_cold | extracted | columns |
| Array controller flow violations, setup and hold slack | as for ramp_ctrl | 0, at least 0 ns | 0, 74.3 ns, 0.106 ns | fast for hold | OpenROAD, OpenSTA | array_flow |

The release offset spread is the project's own bound. It keeps the part of the step that the summing-node
offset sets within 0.25 % of a step between starts and refreshes. The rows of the many-column mode (the
last four) are the project's own as well. The psr bench runs its windows from 0 V only. The ripple shift
grows toward the ends of the span, which it does not run (doc/ripple.md).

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

Step shift under 30 mV peak to peak of supply ripple against the delay of its rising edge after the CLK
rise (recorded sweep, extracted core, windows from 0 V; the CI psr bench runs the four worst phases):

![ripple shift](datasheet/ripple.png)

Model INL over the span, endpoint fit, for the traverse from -0.4 V to code 1022 (model bench):

![model INL](datasheet/inl.png)

## Many-column search mode

In this mode one ramp drives a group of columns through their test switches, and ramp_array_ctrl
(logic/ramp_array_ctrl.sv, with one logic/column_monitor.sv a column) takes the place of ramp_ctrl. The
tester loads a list of target codes, the controller runs a calibration traverse and then the excursions of
each target for the whole group, and every column's counts come back on a serial port while the next
target runs. The tester's program (bench/array_reconstruct.py) turns the counts into each column's bit
weights, and from them its DNL and INL over all 1023 codes. For a binary-weighted column ADC the width of
the code just below a carry of bit b is w_b less the sum of the lower weights, so the 40 codes of the list
(3.9 % of the codes, runs below the carries of bits 6 to 9 and single codes for bits 1 to 6) give every
weight.

Each output is specified for 2 pF, so a group holds 2 pF over the column's sampling capacitance a side:
16 columns of 125 fF, whose kT/C is 0.36 LSB rms at 85 C. A larger group loads the output stage past its
phase margin or its power, and needs a stronger output stage, which is a separate mode with rows of its own.

| Pin of ramp_array_ctrl | Direction | Clock | Description |
|---|---|---|---|
| clk, rst_n | in | | Ramp clock (CLK, 1 MHz, falling edge) and asynchronous reset of both clock domains |
| codes[16][10] | in | clk | Codes of the 16 columns, read at every CLK fall |
| column_enable[16] | in | static | Columns taking part. A disabled column is never waited for and reads out as stuck |
| excursions[7:0], refresh | in | static | Excursions a target (even, not zero) and an auto-zero refresh at each reversal |
| shift_clk | in | | Tester's shift clock, free-running and unrelated to CLK (constrained to 10 MHz) |
| list_load, list_in | in | shift_clk | Target list, 10 bits a code, most significant first, while list_load is high. The first bit is taken at the third shift_clk rise after rst_n rises, at the earliest |
| read_valid, read_data | out | shift_clk | Readout frames |
| ramp_rst, ramp_az, ramp_step, ramp_up | out | clk | RST, AZ, STEP and UP of ramp_top |
| done | out | clk | The last frame has been shifted out |
| error | out | clk | The list or the excursion count was rejected, and no step was taken |

| Register (each monitor) | Bits | Contents |
|---|---|---|
| count_up, count_down | 13 each | Calibration steps up and down, then the levels read on the current target in up and in down excursions |
| run_stuck | 1 | Missed the calibration or a move, and left out until reset |
| target_stuck | 1 | Had not passed when the 96-step bound ended an excursion of this target |
| shadow | 27 | Stuck flag and both counts of the last finished target, for the readout |

A frame is 16 words of 27 bits, column 0 first, each the stuck flag, the up count and the down count, most
significant bit first. The first frame carries the calibration and each further frame one target in list
order, so a list of 40 codes gives 41 frames. doc/array.md has the parameters, the clock crossings and the
special cases.

The sequence of a run:

1. After reset RST and AZ stay high for 32 cycles and until the list is in. A list that is empty, not
   strictly ascending, longer than 48 codes or cut inside a code, and an odd or zero excursion count, raise
   error, and the ramp stays in reset.
2. Calibration: the ramp moves below code 32 for every column, traverses up until every column has read
   992 and back down below 32. Each monitor counts the steps between its first reads of codes 32 and 992
   in each direction, so the step of each direction and their difference 2e need no calibration. A column
   that never passes is marked stuck for the whole run, and the traverse ends at 6,400 steps. A column
   stuck below code 992 makes the up traverse run all 6,400 steps past the span, and when the down step is
   the shorter one the 6,400 down steps need not bring the ramp back below code 32, so every column is then
   marked stuck for the run.
3. Each target: a move without counting until every column reads below it, then the excursions, each
   reversed when every column that is not stuck has passed, or 96 steps after half of them have, which marks
   the rest stuck for that target.
4. At the last reversal of a target the counts go to the shadows and out. The ramp holds with STEP low
   while a frame is still being shifted, and done rises only after the last frame is out.

| Test time, group of 16 columns, 40 codes, 8 excursions | Cycles | At 1 MHz |
|---|---|---|
| One histogram ramp of 100 hits a code | 102,400 | 102 ms |
| Search, steps of 273 uV (the model at tt) | 19,983 | 20 ms |
| Search, steps of 150 uV, e = +11.7 uV | 33,749 | 34 ms |
| Search, steps of 400 uV, e = -11.7 uV | 12,608 | 13 ms |
| Search with a column stuck at code 0, steps of 273 uV (the model at tt), calibration up ends at the limit | 23,634 | 24 ms |
| Search with a column stuck at code 1023 | 26,447 | 26 ms |
| Search with a column 40 LSB off (marked stuck at each target) | 30,780 | 31 ms |

The array bench (bench/array.sh, Icarus) runs the controller with the real-number model, 16 behavioural
binary-weighted columns (DNL up to about 1 LSB with missing codes, offsets up to 4 LSB, gain errors up to
1 %, 0.15 LSB rms of transition noise) and a tester model, in 19 self-checking cases. Over its three normal
runs the reconstructed INL of every column is within 0.19 LSB of the true INL at every code, and the DNL
within 0.23 LSB (row array_inl_error, at most 0.5 LSB). These figures and the test times come from the
array bench of the CI run of 7b9757a, and the plot from the same run (`make datasheet`). The four
columns with the largest error in the run at the model's tt step:

![estimated against true INL](datasheet/array_inl.png)

With 16 column samplers of 125 fF a side in place of the 2 pF (columns bench, extracted core, a window
from +0.4 V), what a column holds at the end of sampling is within 1.1, 2.0 and 0.7 uV of the held output
at tt, ss_cold and ff_hot (row column_settle, at most 10 uV), the mean step is 273.77, 273.90 and
273.64 uV, and no step deviates from its window's mean by more than 0.55 % (CI run of 7b9757a,
doc/columns.md).

The controller with its 16 monitors goes through the stock flow on sky130hd in 7,407 cells (85,194 um² of
cells at 42 % utilization, 5,325 um² a column with the controller's share) with no violation, and a worst
setup and hold slack of 74.3 and 0.106 ns at the slow and fast corners with the 5 % derate (array_flow
bench of the same run, doc/flow.md).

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
