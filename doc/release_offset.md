# Window start, release sequence and release offset

Auto-zero is released in order after the CLK rise that ends it, and each switch waits for the one before.
PRE opens first. After a reset the AZA release waits about 2 ns (tt) behind PRE through a slow pair on the
near end of the PRE drivers, and its gate edges are slowed to about 1 ns. AZS, the wide switch that holds the
summing node on VCM, opens only once sense lines from the far ends of the AZA and AZAB gate lines both show
the AZA switch open (a NOR of the AZA sense and of an inverter on the AZAB sense), and RUN closes only once
those of AZS and AZSB show AZS open. RUN is a NAND of its own request and "AZS open", so it is gated by AZS
and not derived from it, and entering auto-zero RUN still opens before either auto-zero switch closes. Each
sense line runs 200 um back from the switch gates. The senses switch at 0.83 to 1.14 V over the corners, past
the levels at which the switches turn off.

The summing node is held firmly while AZA opens, so the charge that AZA sends through C_AZ does not depend
on the level of F, and the offset that auto-zero leaves on the summing nodes is the same at every start and
refresh level. PRE's own channel charge lands on F, where it differs between FP and FN with the level, and
reaches the amplifier inputs while AZA is still closed. That is why AZA waits behind PRE after a reset
(doc/failures.md).

The refresh bench prints each gap of the release: from the gate crossing at which the AZA switch's last
device turns off to the one at which the AZS switch's last device turns off (aza_azs_gap_ns), and from there
to the crossing at which RUN's first device turns on (azs_run_gap_ns). Each crossing is taken at the far end of
the gate line, at VCM plus or minus the threshold of the switch device at that corner, read from probe devices
in the deck. The project row release_gap holds the smaller of the two, over the bench's four releases, to at
least 1 ns.

The bench also prints the turn-off skew of each switch pair at the same crossings, the NMOS gate's
crossing less the PMOS gate's, as the largest magnitude over the four releases with its sign: aza_skew_ns,
azs_skew_ns and run_skew_ns. A negative skew means the NMOS half crossed first. For RUN the crossings are
those at which its devices turn on, because RUN closes in the release. The dummies cancel the channel charge
of their switch only when both halves let go together, so the drivers of each pair are sized for the gate
loads of their own lines (ramp_clkgen lists them). With equal drivers the AZA pair's NMOS half turned off
about 1 ns before its PMOS half at every corner.

| Refresh bench, extracted core | tt | ss_cold | ff_hot |
|---|---|---|---|
| aza_skew_ns, equal drivers (7d3692b) | -1.06 | -0.98 | -1.14 |
| aza_skew_ns, this branch | -0.25 | -0.40 | -0.13 |
| azs_skew_ns, equal drivers | -0.19 | -0.28 | -0.21 |
| azs_skew_ns, this branch | -0.12 | -0.24 | -0.06 |
| run_skew_ns, equal drivers | 0.39 | 0.94 | 0.26 |
| run_skew_ns, this branch | 0.02 | 0.31 | -0.01 |
| release_gap_ns, equal drivers | 1.47 | 2.01 | 1.16 |
| release_gap_ns, this branch | 1.46 | 1.95 | 1.15 |
| offset_spread_uv, equal drivers | 4.0 | 1.7 | 7.4 |
| offset_spread_uv, this branch | 5.0 | 2.9 | 9.3 |

Both sets come from `signoff sim signoff/ramp.toml refresh --corner tt,ss_cold,ff_hot --samples 0`, the
equal-driver skews computed by bench/steps.py from the release.txt of that run on 7d3692b. This branch also feeds
IBIAS from the bench's bias source (bench/bias_source.inc), which the previous runs did not.

Every window deck now starts from the settled reset state of its corner, or of its mismatch sample at tt
(bench/settled.inc), and holds RST and AZ for the 3 cycles of a running part before its hold cycle. The
runs quoted here held them for 24 cycles from estimated levels. window.cm_move_uv, the movement of both common
modes over the last reset cycle, shows the start has settled. Each cycle the top plates carry the offset
that auto-zero leaves on the summing nodes into the step, scaled by 0.0377, so that offset must not depend
on the level at which auto-zero ended. The refresh bench releases after a reset and after an auto-zero
refresh (AZ without RST) at -0.4 V, then at +0.4 V, in one run, and the project's own row
release_offset_spread bounds the largest difference at 18 uV, which keeps the release part of the step
spread within 0.25 % of a step.

The offsets (SP minus SN, in uV) and the gaps from the CI run of this commit, with the extracted core:

| Release | tt | ss_cold | ff_hot |
|---|---|---|---|
| Window start at -0.4, 0, +0.4 V | -0.15, -0.19, -0.14 | 0.61, -0.20, -1.01 | 1.76, -0.20, -2.15 |
| Refresh bench: start and refresh at -0.4 V | -0.26, 1.77 | 0.67, 0.50 | 1.76, 3.52 |
| Refresh bench: start and refresh at +0.4 V | -0.69, -2.22 | -0.99, -0.95 | -2.34, -3.86 |
| Spread, refresh.offset_spread_uv | 4.0 | 1.7 | 7.4 |
| AZA switch open to AZS switch open (ns) | 2.34 | 3.27 | 1.93 |
| AZS switch open to RUN on (ns), release_gap_ns | 1.47 | 2.01 | 1.16 |
| step_level_uv from -0.4, 0, +0.4 V | 273.55, 273.58, 273.60 | 273.53, 273.52, 273.52 | 273.57, 273.62, 273.68 |

The first drawing of the core with the fixed release order gave spreads of 8.5, 14.2 and 7.4 uV and offsets
of up to -15.6 uV (ss_cold from -0.4 V), and left only 0.27 ns between AZAB and AZS at ff.

Before the fix, on the schematic, the offsets were -23.7 and +23.9 uV from -0.4 and +0.4 V at tt, -82.8 and
+81.0 uV at ss_cold and -19.9 and +19.9 uV at ff_hot, and after a refresh at those levels -53.4 and +53.7 uV
at ss_cold. The windows from -0.4 and +0.4 V then differed by 2.5 % at ss_cold, and they now differ by 0.1 %.
The level part, the spread of step_level_uv over the three starts, is 0.10 uV at tt, 0.20 uV at ss_cold and
0.05 uV at ff_hot. The offset itself moves between samples by tens of uV (-114 to +42 uV in four ss_cold
samples from -0.4 V, schematic), and that part is the same at every level.

The window post script also prints step_level_uv, the mean step less 0.0377 times the window's offset. Its
spread over the three starts is the step's own dependence on the output level, which the model takes up.
