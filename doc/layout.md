# Layout of the core

ramp_core is drawn by layout/ramp_core.tcl, one Magic script that places the kit's generator cells and joins
them with straight metal. `make layout` writes build/layout/ramp_core.gds, and every row of signoff/ramp.toml
then runs on its extraction. `make picture` renders the picture below with layout/render.py.

![ramp_core](ramp_core.png)

The core is drawn mirror-symmetric about a vertical axis. The script draws the P side on the left and
mirrors it to the N side with flipped device twins, and the nets that both sides share (VSS, VDD, TAIL, VBN,
VBP, VBNC, VBPC, CMC1, CMC2) run in a 12 um gap on the axis. The input pair is a common-centroid quad across
the axis, whose gates and drains cross over in the gap, and only four short horizontal wires there are not
mirrored. The current sources, cascodes and second stage sit in rows below the CF array, and the Miller
capacitors form a 2 by 2 block on each side beside the second stage, with their nulling resistors.

Each output has a small drawn coupling to the opposite input (OP to AN, ON to AP), 0.020 fF a side, set by a
0.8 um gap under the output trunk. Without it the first symmetric drawing left a release offset that followed
the level, and refresh.offset_spread_uv read 18.05 uV at tt against its 18 uV (doc/failures.md). The coupling is
capped by the loop bench, which breaks the loop at the outputs outside the core. The path closes a positive
inner loop around the amplifier, which that bench reads once the coupling times the amplifier's gain nears the
2.1 pF on the amplifier input, so the limit depends on the amplifier's load. Under the averaged CMFB load it
reads pm_deg of -180 degrees from 0.046 fF at tt, 0.052 fF at ss_cold and 0.049 fF at ff_hot (scratch runs of
the loop deck of this branch with the coupling raised), so 0.020 fF has more than twice the margin. With the switches frozen, as the bench was before, the limit was 0.028 fF at tt and 0.033 fF at ff_hot.
The refresh bench is a transient with the real switches, so it already sees the loaded gain. With the coupling
as drawn it reads refresh.offset_spread_uv of 3.99, 1.66 and 7.38 uV at tt, ss_cold and ff_hot (`signoff sim
signoff/ramp.toml refresh --corner tt,ss_cold,ff_hot --samples 0` on this branch, extracted core).

The pair table (layout/pairs.py, `make pairs`, and the bench `pairs` of signoff/ramp_core.toml) compares each
P net of the extraction with its N twin: the total capacitance, the coupling to the supplies and each bias
net, and the coupling to both members of every other pair, against 2 % or 0.05 fF, whichever is larger.
The table below holds it before and after the redrawing. In the first drawing, which stacked each group
in rows with metal4 trunks on the right, AN had 2.81 fF to VDD against 0.57 fF for AP and the step moved by
up to 2.5 % under supply ripple without mismatch. The symmetric drawing moves it by about 0.01 %
(doc/ripple.md).

CF is a checkerboard of 16 units a side inside a ring of 28 dummy units, whose plates are joined and tied to
VSS. Top plates go up to metal5 lines and bottom plates down to metal2 lines between the rows. The P lines
leave on the left (SP, FP) and the N lines on the right (SN, FN), with spines on both sides and a bridge over
each dummy row, and a spine that would be shorter than its twin is lengthened to match. The Miller capacitors are 4 units of the same
size a side.

Ci1P and Ci2P form the upper pair of a quad 26 um above the array on the axis, at the edge that faces the
switches, and Ci2N and Ci1N the lower pair, so Ci1 and
Ci2 share a centroid. Each pair is mirrored about the quad's vertical axis. The top plates meet on the axis and
leave along it, and B1 and B2 leave from the outer corners, upwards for P and downwards for N. Ci2 is 70 nm
longer than Ci1 (7.64 um wide, 8.84 and 8.91 um long), so every edge of the centred generator cells stays on
the 5 nm grid.

| Figure | Value | Run |
|---|---|---|
| Area, ramp_core.area_um2 | 69,114 um² (84,971 um² for the first drawing) | `signoff run signoff/ramp_core.toml` in the CI run of this commit, SIGNOFF PASS |
| Ci1P, Ci1N | 140.06 fF MIM and 6.740 fF from B1 to T outside it, 146.80 fF | `signoff extract signoff/ramp_core.toml ramp_core` on the first drawing; the quad is unchanged and the CI run's extraction gives the same B to T couplings |
| Ci2P, Ci2N | 141.16 fF and 6.792 fF, 147.95 fF | same |
| Drawn dC, each side | 1.091 fF in the MIM, 1.143 fF with the outer coupling | same |
| B2 to T less B1 to T, each side | 0.052 fF, all from Ci2's longer edge | same, and a scratch extraction with Ci2 drawn at Ci1's size, where both were 6.740 fF |
| Wiring on TP and TN | 15.6 fF each, 13.5 fF of it to their B nets (the schematic had estimated 20 fF) | same |
| Wiring on SP and SN | 599.6 and 599.7 fF: 369.2 fF each to FP and FN, 139.7 fF each to VSS, 76.0 fF between SP and SN (523 and 539 fF in the first drawing) | extraction of the CI run of this commit |
| Amplifier gain with its own CF and Ci, core_gain | 96.9 dB (tt), 97.2 dB (ss_cold), 94.4 dB (ff_hot) | CI run of this commit |
| Worst P/N pair entry over its tolerance, core_pair_balance | 0.95 (AP to XP 0.616 fF against AN to XN 0.568 fF) | same |

The outer coupling from B to T grows with the edge of each unit, and that from F to S adds 4.6 % to CF, so
the ratio of dC to CF, which sets the step, is 0.2 % above the schematic's. Read against the plan's
0.03 fF for the difference within a bottom-plate pair, the drawn pairs differ by 0.052 fF, all of it from
Ci2's longer edge, so the item stays in signoff/pending (bottom_plate_pair_coupling). The planted layout fault
(tests/faults/cf_unit_to_sn.patch) tabs one P unit of CF to the SN line, and the mirror puts the same slip on
the N side, so one N unit sits between SP and FN. LVS catches it.

## Pair table before and after

layout/pairs.py compares each P net of its extraction with its N twin against 2 % or 0.05 fF, whichever is larger. Before is the first
drawing (sign-off run of cf60a00), after the mirror-symmetric one (CI run of eee935b), in fF.

| Pair | Total P / N, before | Worst entry, before | Total P / N, after | Worst entry, after |
|---|---|---|---|---|
| AP/AN | 33.85 / 31.95 | XN vs XP: 7.24 / 1.17 | 15.72 / 15.71 | XP vs XN: 0.62 / 0.57 |
| SP/SN | 522.95 / 539.16 | FN vs FP: 13.92 / 17.28 | 599.60 / 599.70 | FN vs FP: 14.68 / 14.78 |
| FP/FN | 597.92 / 602.51 | SN vs SP: 17.28 / 13.92 | 673.95 / 673.80 | SN vs SP: 14.78 / 14.68 |
| O1P/O1N | 98.53 / 100.03 | YN vs YP: 12.96 / 0.90 | 41.68 / 41.68 | all equal |
| OP/ON | 260.70 / 268.85 | VBN: 0.31 / 7.56 | 200.19 / 200.19 | all equal |
| XP/XN | 83.54 / 86.39 | YN vs YP: 0.27 / 6.23 | 50.28 / 50.30 | AP vs AN: 0.62 / 0.57 |
| YP/YN | 54.96 / 59.15 | XN vs XP: 6.23 / 0.27 | 22.35 / 22.35 | all equal |
| ZP/ZN | 125.22 / 128.34 | ON vs OP: 2.23 / 1.42 | 111.18 / 111.18 | all equal |

Before, 66 of 134 entries were over their tolerance (TP/TN, B1 and B2 were equal), and after, none of 88.

## Floorplan and wire estimates of the other blocks

The other five blocks are still schematics. Every net that leaves them and every switch gate line carries
a wire estimate of 0.1 fF per um with the lengths below (um). A gate line is split between its ends by the
kit's metal2 resistor, so the release's sense lines read the far end at the switch gates.

```
             +---------------------+
             |     ramp_clkgen     |            gate lines: ramp_azsw 200, ramp_inswitch 240,
   +---------------------------------------+   P1 P1B P2 P2B 450, sense lines 200 back
   |  ramp_azsw P      |  ramp_azsw N      |   40 um tall
   |  ramp_inswitch P  |  ramp_inswitch N  |   40 um tall
   +---------------------------------------+   B T S 40, F 80, A 230, O 280 each
   |   ramp_core, mirrored about its axis  |   about 290 um tall
   |   Ci quad and F plate lines north,    |
   |   CF array, amplifier south           |
   +---------------------------------------+
      |    ramp_bias    |    ramp_cmfb    |   VBP 60, VBNC VBPC VCM1 30, IBIAS 100,
      +-----------------+-----------------+   O1 O CMC 40 each, VCM 400
```
