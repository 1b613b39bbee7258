# Controllers through the stock flow

ramp_ctrl goes through the kit's stock OpenROAD flow (OpenROAD-flow-scripts in $FLOW_HOME) on the
sky130hd platform. flow/run_flow.sh ramp_ctrl empties build/flow/ramp_ctrl, runs the flow from synthesis
to the final GDS there with flow/ramp_ctrl.mk (which includes flow/common.mk, the settings both
controllers share) and flow/ramp_ctrl.sdc, and then times the routed design in
OpenSTA inside openroad (flow/sta.tcl). The flow's `make lvs` fails as installed, so the script stops at `finish`.
flow/flow_report.py reads the reports and prints the figures. It fails, and prints nothing, if a report
is missing or a line can't be read, and so does the script when a flow step or a timing run fails.

    make flow

The bench `flow` in signoff/ramp.toml runs the same script as a command with no corners, because the
controller is timed at the standard-cell libraries and not at the ramp's transistor corners. Its rows
(flow_violations, flow_setup_slack, flow_hold_slack) are judged at tt.

## Settings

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

## Results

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

## Array controller

ramp_array_ctrl with its 16 column monitors goes through the same flow and the same timing script
(`flow/run_flow.sh ramp_array_ctrl 16`, bench `array_flow`, rows array_flow_violations,
array_flow_setup_slack and array_flow_hold_slack), with flow/ramp_array_ctrl.mk and
flow/ramp_array_ctrl.sdc. The settings are those of ramp_ctrl, and the report adds the cell area over the
16 columns (area_per_column_um2, the controller's share included).

The tester's shift clock is a second clock, constrained at 10 MHz. It comes from the tester, unrelated
to CLK, so the two are asynchronous groups. Only single-bit toggles and the list-done flag cross, each
through two flops, and the wide list and frame registers are static while the other side reads them
(doc/array.md). rst_n also clears the shift-clock flops, so it is constrained against both clocks.

| Ports | Against | Max delay (ns) | Min delay (ns) |
|---|---|---|---|
| codes | input, CLK rise | 300 | 0 |
| column_enable, excursions, refresh, rst_n | input, CLK rise | 50 | 0 |
| rst_n | input, shift_clk rise | 20 | 0 |
| list_load, list_in | input, shift_clk rise | 20 | 0 |
| read_valid, read_data | output, shift_clk rise | 20 | 0 |
| ramp_rst, ramp_az, ramp_step, ramp_up | output, CLK rise | 20 | -10 |
| done, error | output, CLK rise | 50 | 0 |

From the CI run of 44995c7 (array_flow bench, gate level, routed, with the flow's extracted parasitics,
on four threads; the run of 7b9757a on two threads gave the same figures in 10 min 28 s):

| Figure | Slow | Fast |
|---|---|---|
| Worst setup slack (ns) | 74.318 | 77.957 |
| Worst hold slack (ns) | 0.189 | 0.106 |
| Slew and capacitance violations | 0 | 0 |

| Figure | Value |
|---|---|
| array_flow.violations | 0 |
| Cells, without fill and tap cells | 7,407 |
| Cell area, without fill and tap cells | 85,194 um² |
| Cell area a column (area_per_column_um2, the controller's share included) | 5,325 um² |
| Core utilization | 42 % |
| Wall time of the bench | 7 min 4 s |

The worst setup path is the release of rst_n into the shift-clock reset flops, against the 100 ns shift
clock. The flow takes far longer than that of ramp_ctrl
(doc/runtime.md, The array bench and the array flow).
