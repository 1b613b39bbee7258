* ramp_cmfb: switched-capacitor common-mode feedback of both amplifier stages
.subckt ramp_cmfb O1P O1N CMC1 VCM1 OP ON CMC2 VCM VBN VBP P1 P1B P2 P2B VDD VSS

* The charge capacitors are half the hold ones, so both common modes settle within about
* 15 cycles of power-up.
* first-stage capacitors, 200 fF hold and 100 fF charge a side
XCH1P O1P CMC1 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCH1N O1N CMC1 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCS1P S1P R1P sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCS1N S1N R1N sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* first-stage switches, transmission gates so that the loop also recovers from a rail at power-up
XM1A S1P P1 VCM1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1AP S1P P1B VCM1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1B R1P P1 VBN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1BP R1P P1B VBN VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1C S1P P2 O1P VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1CP S1P P2B O1P VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1D R1P P2 CMC1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1DP R1P P2B CMC1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1E S1N P1 VCM1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1EP S1N P1B VCM1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1F R1N P1 VBN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1FP R1N P1B VBN VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1G S1N P2 O1N VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1GP S1N P2B O1N VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1H R1N P2 CMC1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1HP R1N P2B CMC1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second-stage capacitors, 200 fF hold and 100 fF charge a side
XCH2P OP CMC2 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCH2N ON CMC2 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCS2P S2P R2P sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCS2N S2N R2N sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* second-stage switches, transmission gates for the output swing and for power-up
* The charge capacitors take VBN, the gate level of the NMOS control devices in ramp_core.
XM2A S2P P1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2AP S2P P1B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2B R2P P1 VBN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2BP R2P P1B VBN VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2C S2P P2 OP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2CP S2P P2B OP VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2D R2P P2 CMC2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2DP R2P P2B CMC2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2E S2N P1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2EP S2N P1B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2F R2N P1 VBN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2FP R2N P1B VBN VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2G S2N P2 ON VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2GP S2N P2B ON VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2H R2N P2 CMC2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2HP R2N P2B CMC2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire estimates to the floorplan sketch, 0.1 fF per um, until the block is drawn
* The block sits north of the core, beside the amplifier. VCM comes around the core from the
* switches, and VBN, VBP and VCM1 are counted in ramp_bias, which drives them.
CWO1P O1P VSS 4f
CWO1N O1N VSS 4f
CWOP OP VSS 4f
CWON ON VSS 4f
CWCMC1 CMC1 VSS 4f
CWCMC2 CMC2 VSS 4f
CWVCM VCM VSS 40f
.ends ramp_cmfb
