* ramp_clkgen two-phase clock, control latches and switch drivers
.subckt ramp_clkgen CLK RST AZ STEP UP P1 P1B P2 P2B BA BAB BB BBB TV TVB TS TSB AZA AZAB
+ AZS AZSB RUN RUNB PRE PREB VDD VSS

* delay line
* Long channels give about 2 ns a stage at tt, loaded by the gate area of the next stage.
* The pull-ups are shorter than the pull-downs to even out rise and fall.
XM1 tap1_n CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=5.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2 tap1_n CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM3 tap2 tap1_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4 tap2 tap1_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.56 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM5 tap3_n tap2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM6 tap3_n tap2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.74 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM7 tap4 tap3_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM8 tap4 tap3_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* phases, double width to drive the output stages and the select gates
XM9 phi1_n_n0 tap2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM10 phi1_n tap4 phi1_n_n0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM11 phi1_n tap2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM12 phi1_n tap4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM13 phi1 phi1_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM14 phi1 phi1_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM15 phi2_p0 tap2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM16 phi2 tap4 phi2_p0 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM17 phi2 tap2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM18 phi2 tap4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM19 phi2_n phi2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XM20 phi2_n phi2 VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XM21 phi2a_p0 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XM22 phi2a tap4 phi2a_p0 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XM23 phi2a CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM24 phi2a tap4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* latch window, small gates
* It opens one stage after tap2 so that phi2 and phi2a are off at the outputs before a control moves.
XM25 window_p0 tap3_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XM26 window tap4 window_p0 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XM27 window tap3_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM28 window tap4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM29 window_n window VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM30 window_n window VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* stage-1 latches, open in the gap before phi1
* Minimum pass gates and forward inverters. The feedback inverters are 4 um long so that every writer
* overpowers them, also at ss and 0 C.
XM31 az_request_n_p0 AZ VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM32 az_request_n RST az_request_n_p0 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM33 az_request_n AZ VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM34 az_request_n RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM35 az1_n window az_request_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM36 az1_n window_n az_request_n VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM37 az1 az1_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM38 az1 az1_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM39 az1_n az1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM40 az1_n az1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM41 rst1 window RST VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM42 rst1 window_n RST VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM43 rst1_n rst1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM44 rst1_n rst1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM45 rst1 rst1_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM46 rst1 rst1_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM47 step1 window STEP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM48 step1 window_n STEP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM49 step1_n step1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM50 step1_n step1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM51 step1 step1_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM52 step1 step1_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM53 up1 window UP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM54 up1 window_n UP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM55 up1_n up1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM56 up1_n up1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM57 up1 up1_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM58 up1 up1_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stage-2 latches, transparent in phi1, sized as stage 1
XM59 az2 phi1 az1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM60 az2 phi1_n az1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM61 az2_n az2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM62 az2_n az2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM63 az2 az2_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM64 az2 az2_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM65 rst2_n phi1 rst1_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM66 rst2_n phi1_n rst1_n VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM67 rst2 rst2_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM68 rst2 rst2_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM69 rst2_n rst2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM70 rst2_n rst2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* control decode, small gates
XM71 aza_request_n_n0 az1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM72 aza_request_n az2 aza_request_n_n0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM73 aza_request_n az1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM74 aza_request_n az2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM75 run_request_p0 az1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XM76 run_request az2 run_request_p0 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XM77 run_request az1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM78 run_request az2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM191 aza_request aza_request_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM192 aza_request aza_request_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM79 pre_int_n_n0 rst1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM80 pre_int_n_n1 rst2 pre_int_n_n0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM81 pre_int_n aza_request pre_int_n_n1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM82 pre_int_n rst1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM83 pre_int_n rst2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM84 pre_int_n aza_request VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM85 step_on_n_n0 step1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM86 step_on_n run_int step_on_n_n0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM87 step_on_n step1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM88 step_on_n run_int VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* top-plate phases, small gates
XM89 tv_int_n CLK tv_int_n_na VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM90 tv_int_n_na tap4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM91 tv_int_n phi2a tv_int_n_nb VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM92 tv_int_n_nb step_on_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM93 tv_int_n_p CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XM94 tv_int_n_p tap4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XM95 tv_int_n phi2a tv_int_n_p VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XM96 tv_int_n step_on_n tv_int_n_p VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XM97 ts_int_p0 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM98 ts_int_p1 tap4 ts_int_p0 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM99 ts_int step_on_n ts_int_p1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM100 ts_int CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM101 ts_int tap4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM102 ts_int step_on_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bottom-plate select, minimum pass gates
XM103 ba_int_n up1 phi1_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM104 ba_int_n up1_n phi1_n VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM105 ba_int_n up1_n phi2_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM106 ba_int_n up1 phi2_n VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM107 bb_int_n up1 phi2_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM108 bb_int_n up1_n phi2_n VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM109 bb_int_n up1_n phi1_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM110 bb_int_n up1 phi1_n VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output pairs
* The 1/2 um stages switch the ramp_cmfb and ramp_inswitch gate lines in about 0.3 ns. The true output of a
* pair takes one small stage more than its complement, which keeps the crossings within about 0.15 ns.
XM111 p1_drive phi1_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM112 p1_drive phi1_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM113 p1b_drive phi1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM114 p1b_drive phi1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM115 p2b_drive phi2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM116 p2b_drive phi2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM117 p2_drive phi2_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM118 p2_drive phi2_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM119 ba_drive ba_int_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM120 ba_drive ba_int_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM121 ba_int ba_int_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM122 ba_int ba_int_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM123 bab_drive ba_int VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM124 bab_drive ba_int VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM125 bb_drive bb_int_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM126 bb_drive bb_int_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM127 bb_int bb_int_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM128 bb_int bb_int_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM129 bbb_drive bb_int VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM130 bbb_drive bb_int VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM131 tv_drive tv_int_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM132 tv_drive tv_int_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM133 tv_int tv_int_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM134 tv_int tv_int_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM135 tvb_drive tv_int VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM136 tvb_drive tv_int VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM137 tsb_drive ts_int VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM138 tsb_drive ts_int VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM139 ts_int_n ts_int VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM140 ts_int_n ts_int VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM141 ts_drive ts_int_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM142 ts_drive ts_int_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* AZA gate
* After a reset the AZA release waits about 2 ns at tt for PRE, whose channel charge on F reaches the
* amplifier inputs through the summing nodes. The delay acts on the release edge alone.
XM193 pre_late_n pre_int_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM194 pre_late_n pre_int_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM195 pre_late pre_late_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM196 pre_late pre_late_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM199 aza_gate_n_n0 pre_late VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM200 aza_gate_n aza_request_n aza_gate_n_n0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM201 aza_gate_n pre_late VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM202 aza_gate_n aza_request_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM203 aza_int_n aza_gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM204 aza_int_n aza_gate_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* ramp_azsw gate loads, in fF
* Gate oxide of the lvt switches and dummies (8.3 fF/um2 NMOS, 8.2 PMOS), overlap (0.24 fF/um a side
* NMOS, 0.02 PMOS), then the wire and sense-line capacitors below.
*   AZA   107 + 20 + 42 = 169      AZAB  139 + 11 + 44 = 194
*   AZS   214 + 40 + 42 = 296      AZSB  278 + 22 + 44 = 345
*   RUN   214 + 40 + 20 = 274      RUNB  278 + 22 + 20 = 321
* On a release each line swings from its rail to the switch threshold, the NMOS lines of AZA and AZS
* by 0.04 to 0.37 V and the PMOS lines by 0.25 to 0.60 V into the larger load. The AZSB driver is
* twice that of AZS, and the AZAB one five times that of AZA because it also sits one stage later.
* RUN closes there and its NMOS line swings furthest, so RUN gets the stronger driver. The two halves of every switch then cross within 0.4 ns at every corner,
* against up to 1.1 ns with equal drivers.

* AZA and AZAB open the amplifier-side auto-zero switches with slowed edges. Part of the switch charge
* reaches the summing node through C_AZ, so the offset left by the release depends on this edge. Of the
* lengths we tried, 0.45 um left the smallest offset over the three corners.
XM143 aza_drive aza_int_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM144 aza_drive aza_int_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.45 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM145 aza_int aza_int_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM146 aza_int aza_int_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM147 azab_drive aza_int VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.45 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM148 azab_drive aza_int VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.45 ad=1.16 as=1.16 pd=8.58 ps=8.58

* self-timed release
* AZS opens only once the far ends of AZA and AZAB have both passed the switch thresholds, and RUN
* closes only once those of AZS and AZSB have. The senses switch at 0.83 to 1.14 V over the corners,
* beyond the 1.52 to 1.67 V where the NMOS switches turn off and the 0.25 to 0.60 V where the PMOS
* ones do, and a slow pair behind each NOR adds margin on the release edge alone. RUN is gated, not
* derived, so it still opens first on entering auto-zero.

* AZA switch open
XM169 azab_far_n azab_sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM170 azab_far_n azab_sense VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM171 aza_open aza_sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM172 aza_open azab_far_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM173 aza_open_p0 aza_sense VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM174 aza_open azab_far_n aza_open_p0 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM175 aza_open_n aza_open VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM176 aza_open_n aza_open VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM161 azs_int_n aza_open_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM162 azs_int_n aza_open_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* summing-node auto-zero switch drivers
XM163 azs_drive azs_int_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM164 azs_drive azs_int_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM165 azs_int azs_int_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM166 azs_int azs_int_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM167 azsb_drive azs_int VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XM168 azsb_drive azs_int VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98

* AZS switch open
XM177 azsb_far_n azsb_sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM178 azsb_far_n azsb_sense VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM179 azs_open azs_sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM180 azs_open azsb_far_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM181 azs_open_p0 azs_sense VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM182 azs_open azsb_far_n azs_open_p0 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM183 azs_open_n azs_open VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM184 azs_open_n azs_open VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM185 azs_open_late azs_open_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM186 azs_open_late azs_open_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* run gate and drivers
XM187 run_gate_n_n0 azs_open_late VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM188 run_gate_n run_request run_gate_n_n0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM189 run_gate_n azs_open_late VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM190 run_gate_n run_request VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM151 run_int run_gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM152 run_int run_gate_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM153 run_drive run_gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM154 run_drive run_gate_n VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM149 runb_drive run_int VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XM150 runb_drive run_int VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78

* preset drivers
* These are twice the other output pairs. With the 1/2 um pair behind the PRE lines' wire, the offset
* left by a release after reset moved by up to 30 uV at ss_cold, so PRE must open with its old edge.
XM155 pre_drive pre_int_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM156 pre_drive pre_int_n VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM157 pre_int pre_int_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM158 pre_int pre_int_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM159 preb_drive pre_int VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM160 preb_drive pre_int VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* switch gate lines, wire estimates
* Each line is its metal2 run from the driver to the switch gates, 0.1 fF per um split between both
* ends with the kit's metal2 resistor between them, so the port is the far end at the switch gates.
* The lengths come from the floorplan sketch: the lines to ramp_azsw run 40 um to the block and
* 80 um along it to each of the mirrored P and N switches, those to ramp_inswitch 40 um more past
* ramp_azsw, and those to ramp_cmfb 450 um around the core.

* to ramp_cmfb, 450 um each
CWP11 p1_drive VSS 22.5f
RWP1 p1_drive P1 sky130_fd_pr__res_generic_m2 w=0.14 l=450
CWP12 P1 VSS 22.5f
CWP1B1 p1b_drive VSS 22.5f
RWP1B p1b_drive P1B sky130_fd_pr__res_generic_m2 w=0.14 l=450
CWP1B2 P1B VSS 22.5f
CWP21 p2_drive VSS 22.5f
RWP2 p2_drive P2 sky130_fd_pr__res_generic_m2 w=0.14 l=450
CWP22 P2 VSS 22.5f
CWP2B1 p2b_drive VSS 22.5f
RWP2B p2b_drive P2B sky130_fd_pr__res_generic_m2 w=0.14 l=450
CWP2B2 P2B VSS 22.5f

* to ramp_inswitch, 240 um each
CWBA1 ba_drive VSS 12f
RWBA ba_drive BA sky130_fd_pr__res_generic_m2 w=0.14 l=240
CWBA2 BA VSS 12f
CWBAB1 bab_drive VSS 12f
RWBAB bab_drive BAB sky130_fd_pr__res_generic_m2 w=0.14 l=240
CWBAB2 BAB VSS 12f
CWBB1 bb_drive VSS 12f
RWBB bb_drive BB sky130_fd_pr__res_generic_m2 w=0.14 l=240
CWBB2 BB VSS 12f
CWBBB1 bbb_drive VSS 12f
RWBBB bbb_drive BBB sky130_fd_pr__res_generic_m2 w=0.14 l=240
CWBBB2 BBB VSS 12f
CWTV1 tv_drive VSS 12f
RWTV tv_drive TV sky130_fd_pr__res_generic_m2 w=0.14 l=240
CWTV2 TV VSS 12f
CWTVB1 tvb_drive VSS 12f
RWTVB tvb_drive TVB sky130_fd_pr__res_generic_m2 w=0.14 l=240
CWTVB2 TVB VSS 12f
CWTS1 ts_drive VSS 12f
RWTS ts_drive TS sky130_fd_pr__res_generic_m2 w=0.14 l=240
CWTS2 TS VSS 12f
CWTSB1 tsb_drive VSS 12f
RWTSB tsb_drive TSB sky130_fd_pr__res_generic_m2 w=0.14 l=240
CWTSB2 TSB VSS 12f

* to ramp_azsw, 200 um each
CWAZA1 aza_drive VSS 10f
RWAZA aza_drive AZA sky130_fd_pr__res_generic_m2 w=0.14 l=200
CWAZA2 AZA VSS 10f
CWAZAB1 azab_drive VSS 10f
RWAZAB azab_drive AZAB sky130_fd_pr__res_generic_m2 w=0.14 l=200
CWAZAB2 AZAB VSS 10f
CWAZS1 azs_drive VSS 10f
RWAZS azs_drive AZS sky130_fd_pr__res_generic_m2 w=0.14 l=200
CWAZS2 AZS VSS 10f
CWAZSB1 azsb_drive VSS 10f
RWAZSB azsb_drive AZSB sky130_fd_pr__res_generic_m2 w=0.14 l=200
CWAZSB2 AZSB VSS 10f
CWRUN1 run_drive VSS 10f
RWRUN run_drive RUN sky130_fd_pr__res_generic_m2 w=0.14 l=200
CWRUN2 RUN VSS 10f
CWRUNB1 runb_drive VSS 10f
RWRUNB runb_drive RUNB sky130_fd_pr__res_generic_m2 w=0.14 l=200
CWRUNB2 RUNB VSS 10f
CWPRE1 pre_drive VSS 10f
RWPRE pre_drive PRE sky130_fd_pr__res_generic_m2 w=0.14 l=200
CWPRE2 PRE VSS 10f
CWPREB1 preb_drive VSS 10f
RWPREB preb_drive PREB sky130_fd_pr__res_generic_m2 w=0.14 l=200
CWPREB2 PREB VSS 10f

* sense lines back from the switch gates, beside their drive lines, 200 um each
CWSAZA1 AZA VSS 10f
RWSAZA AZA aza_sense sky130_fd_pr__res_generic_m2 w=0.14 l=200
CWSAZA2 aza_sense VSS 10f
CWSAZAB1 AZAB VSS 10f
RWSAZAB AZAB azab_sense sky130_fd_pr__res_generic_m2 w=0.14 l=200
CWSAZAB2 azab_sense VSS 10f
CWSAZS1 AZS VSS 10f
RWSAZS AZS azs_sense sky130_fd_pr__res_generic_m2 w=0.14 l=200
CWSAZS2 azs_sense VSS 10f
CWSAZSB1 AZSB VSS 10f
RWSAZSB AZSB azsb_sense sky130_fd_pr__res_generic_m2 w=0.14 l=200
CWSAZSB2 azsb_sense VSS 10f


* control inputs from the pins below the block, 40 um each
CWCLK CLK VSS 4f
CWRST RST VSS 4f
CWAZ AZ VSS 4f
CWSTEP STEP VSS 4f
CWUP UP VSS 4f
.ends ramp_clkgen
