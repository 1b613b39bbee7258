# Ramp loaded by 16 column samplers

In the many-column search mode one ramp drives a group of 16 columns, and each output carries the columns'
sampling capacitors in place of the lumped 2 pF of the other benches. The columns bench (bench/columns.sp)
runs the window deck's schedule, 3 cycles of reset and auto-zero from the settled state, one hold cycle and
64 steps up from vstart, with 16 column samplers on OUTP and OUTN. Every cycle each column resets its
capacitors to VCM while CLK is low and samples the held output in the second half of CLK high, as a SAR
column does. From a +0.4 V start that is 400 fC a side for the group, drawn from the held output inside
the 250 ns before the ADC's sample ends.

The other decks include bench/stimulus.inc, which adds the 2 pF to bench/sources.inc. The columns deck
includes bench/sources.inc alone.

## Column sampler

bench/column_sampler.inc holds one column, both sides. Each side has a sampling gate from the output to its
capacitor and a reset gate from the capacitor to VCM. Every device is a kit device.

| Device | Size | Why |
|---|---|---|
| Sampling gate, NMOS (nfet_01v8) | 1 / 0.15 um | At 0.42 um the narrow-width threshold leaves the gate nearly off near VCM at ss and 0 C |
| Sampling gate, PMOS (pfet_01v8) | 3 / 0.15 um | Gives the P side (PMOS at 1.1 V) about the resistance of the N side (NMOS at 0.7 V) |
| Reset gate, NMOS and PMOS | 1 / 0.15 um each | An NMOS alone with its source at VCM is barely on at ss and 0 C |
| Capacitor (cap_mim_m3_1) | 7.755 by 7.755 um | 125.0 fF at nominal cap, so 16 columns make 2 pF a side |

The controls come from bench sources through kit buffers (sky130_fd_sc_hd__buf_2), one buffer a line for all
16 columns. The columns reset to their own VCM line, 200 ohm from the bench's VCM source, so the charge they
return there does not reach the ramp's VCM pin.

| Control | High | Edges |
|---|---|---|
| SAMPLE (SAMPLEB is its complement) | 250 ns after the CLK rise to the CLK fall | 1 ns |
| RESET (RESETB is its complement) | 5 ns after the CLK fall to the next CLK rise | 1 ns |

We checked the gates alone against ideal sources at 0.9 V ± 10 mV, ± 50 mV and ± 225 mV. With 1 um devices
throughout, every sample was complete to the printed microvolt after 250 ns at tt and at ss_cold, and the
reset left nothing either. The 3 um PMOS only lowers the resistance further. With 0.42 um devices at ss_cold
the ± 10 mV sample was still 74 and 147 uV short on its two sides, and an NMOS-only reset left 155 mV of a
+225 mV sample.

## What the bench measures

For each of the 65 levels of the window the deck writes three things into levels.txt, all in uV from the first
held level:

- the held differential output late in phi1 (segment `run`, read 10 ns before the CLK fall as in the window
  deck),
- the held differential output 1 ns before the sampling gates close, 249 ns after the CLK rise (`ahead`),
- what each column's capacitors hold differentially 1 ns before the gates start to open at the CLK fall
  (`column0` to `column15`).

`bench/steps.py columns` prints the window's figures from `run` (step_mean_uv, step_dev_pct, step_level_uv,
step_settle_pct) and column_settle_uv, the largest difference between a column and `ahead` over every level
and column. ngspice prints six digits, so the levels and column_settle_uv resolve 0.1 uV.

The charge that a sampling gate puts on its capacitor as it opens is not in column_settle_uv, because it
belongs to the column's own design (bottom-plate sampling or a differential switch cancels it). In a probe
with 1 um devices on both halves at tt it came to 3.1 mV differential at ± 0.2 V, so a column must cancel
it.

The rows are project rows in signoff/ramp.toml, at every corner from +0.4 V:

| Row | Figure | Limit |
|---|---|---|
| column_settle | columns.column_settle_uv | at most 10 uV |
| column_step_mean | columns.step_mean_uv | 150 to 400 uV |
| column_step_deviation | columns.step_dev_pct | at most 10 % |

## Results

Every figure below comes from `signoff sim signoff/ramp.toml columns --corner C -j 1` on commit 289858d,
and the window figures from `signoff sim signoff/ramp.toml window --corner C --at vstart=0.4 --samples 0 -j 1`
on the same branch (commits from ef6917a to dbe797d, whose window run deck is that of ef6917a). Both simulate the extracted core with the other blocks from their schematics. The CI run of 4b2c8cb printed the same column_settle_uv, step_mean_uv and step_dev_pct at all three corners to the resolution of this table (values.csv of that run).

| Figure, from +0.4 V | tt | ss_cold | ff_hot |
|---|---|---|---|
| column_settle_uv | 1.1 | 2.0 | 0.7 |
| step_mean_uv, columns | 273.77 | 273.90 | 273.64 |
| step_mean_uv, window (2 pF) | 273.56 | 273.46 | 273.56 |
| step_dev_pct, columns | 0.135 | 0.549 | 0.057 |
| step_dev_pct, window (2 pF) | 0.023 | 0.022 | 0.023 |
| sum_offset_uv, columns | 3.03 | 7.61 | -0.54 |
| sum_offset_uv, window (2 pF) | -1.29 | -1.66 | -3.24 |
| cm_move_uv, columns | 1.8 | 1.8 | 6.4 |

The columns draw the most charge from ±0.4 V. At tt -0.4 V and +0.4 V read the same to the resolution, and
at ss_cold -0.4 V read 0.1 uV less, so the rows keep +0.4 V.

| Other starts | tt, -0.4 V | tt, 0 V | ss_cold, -0.4 V |
|---|---|---|---|
| column_settle_uv | 1.1 | 0.18 | 1.9 |
| step_mean_uv | 273.37 | 273.57 | 273.14 |
| step_dev_pct | 0.136 | 0.101 | 0.463 |
| sum_offset_uv | -3.53 | -0.24 | -8.08 |

Every column reads the same at every level to the resolution, since the bench has no mismatch. The error is
nearly constant along the window, -1.0 to -1.1 uV at tt and -1.3 to -2.0 uV at ss_cold. The output itself is
back within 0.5 uV (tt) and 1.4 uV (ss_cold) of its level before the kick by the end of sampling. We read the
rest as the capacitors lagging the output's common mode, which the switched-capacitor CMFB brings back only
slowly after the kick. Any difference between the two sides' gate resistance turns that lag into a
differential error. With a 1 um PMOS in the sampling gate column_settle_uv was 4.3 uV at tt, and the 3 um
PMOS took it to 1.1 uV.

The steps at ss_cold alternate by up to ±1.5 uV around their mean between the 21st and the 50th step, which
makes the 0.549 % of step_dev_pct. The other corners stay within ±0.4 uV. This is the tolerance and not the
circuit. The same deck at ss_cold with reltol 1e-5 (the other tolerances unchanged, 628 s of CPU) kept every
step within ±0.3 uV of the mean (step_dev_pct 0.116 %), differed from the run at 1e-4 by up to 1.5 uV
in a single step, and read column_settle_uv 1.6 uV. So under the column load reltol 1e-4 no longer holds every step to 1 uV at ss_cold.
The deck keeps the window's tolerances all the same, since both rows stay far inside their limits and a
tighter run doubles the CPU.

The column load makes the summing-node offset left by the release (sum_offset_uv) follow the start. From
+0.4 and -0.4 V it read +3.03 and -3.53 uV at tt and +7.61 and -8.08 uV at ss_cold, against -1.29 and
-1.66 uV from +0.4 V with the 2 pF. The cause was not traced. The likely path is the
columns' kick in the hold cycle, 250 ns after the release, which grows with the start. Note that the deck
reads the offset where the window deck does, 10 ns before the CLK fall, which here is inside the columns'
sampling, so the figure may hold part of the kick and not only the release. The spread
between the two starts at ss_cold, 15.7 uV, comes close to the 18 uV of release_offset_spread, which the
refresh deck measures with the 2 pF (2.9 uV at ss_cold in CI). It moves the mean step by 0.0377 of the
offset, 0.6 uV between the two starts. The refresh deck was not run with the columns.

The common modes moved by at most 6.4 uV over the last reset cycle, under the 20 uV at which the deck stops,
so the deck starts from the same settled state (bench/settled.inc) as the window.

## One instance with m=16

A single column_sampler with m=16 is not a stand-in for the 16 columns in this ngspice. Fed from 1.1 V through
1 kohm, the m=16 instance drew 26.9 fC a cycle and 16 instances drew 431 fC, so ngspice did not apply the
multiplier to our subcircuit (doc/failures.md). Its window at tt ran in 229 s of CPU but gave a lighter load (column_settle_uv 0.2 uV), and
the deck keeps 16 instances.
