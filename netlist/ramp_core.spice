* ramp_core: two-stage amplifier with the integrator capacitors
.subckt ramp_core AP AN OP ON O1P O1N CMC1 CMC2 SP SN FP FN TP TN B1P B2P B1N B2N VBN VBP VBNC VBPC VDD VSS

* input pair, 10 uA a side, lvt so the tail stays saturated at ss, 0 C, 1.71 V with inputs at 0.9 V
XM1P XN AP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1N XP AN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail, 4 bias units of 5 uA
XMT1 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT3 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT4 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* top sources, 10 units (50 uA) a side
XMPP1 XP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPP2 XP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPP3 XP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPP4 XP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPP5 XP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPP6 XP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPP7 XP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPP8 XP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPP9 XP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPP10 XP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPN1 XN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPN2 XN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPN3 XN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPN4 XN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPN5 XN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPN6 XN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPN7 XN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPN8 XN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPN9 XN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPN10 XN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* folding cascodes, 40 uA a side, 1 um channels for first-stage gain and lvt pmos for headroom
XMCPP O1P VBPC XP VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMCPN O1N VBPC XN VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMCNP O1P VBNC YP VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMCNN O1N VBNC YN VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* bottom sinks, 8 units (40 uA) a side, driven by the first-stage common-mode feedback
XMNP1 YP CMC1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNP2 YP CMC1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNP3 YP CMC1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNP4 YP CMC1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNP5 YP CMC1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNP6 YP CMC1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNP7 YP CMC1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNP8 YP CMC1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNN1 YN CMC1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNN2 YN CMC1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNN3 YN CMC1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNN4 YN CMC1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNN5 YN CMC1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNN6 YN CMC1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNN7 YN CMC1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNN8 YN CMC1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second-stage drivers, 8 fingers of the VCM1 replica in ramp_bias, so 80 uA a side
XM7P1 OP O1P VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM7P2 OP O1P VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM7P3 OP O1P VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM7P4 OP O1P VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM7P5 OP O1P VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM7P6 OP O1P VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM7P7 OP O1P VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM7P8 OP O1P VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM7N1 ON O1N VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM7N2 ON O1N VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM7N3 ON O1N VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM7N4 ON O1N VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM7N5 ON O1N VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM7N6 ON O1N VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM7N7 ON O1N VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM7N8 ON O1N VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58

* second-stage loads, 24 units (120 uA) a side
* Their gate is VBP, which follows VDD, so a supply edge leaves their current alone. On CMC2 they
* moved the output and summing-node common mode within ns of the edge (doc/failures.md).
XM8P1 OP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8P2 OP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8P3 OP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8P4 OP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8P5 OP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8P6 OP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8P7 OP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8P8 OP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8P9 OP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8P10 OP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8P11 OP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8P12 OP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8P13 OP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8P14 OP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8P15 OP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8P16 OP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8P17 OP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8P18 OP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8P19 OP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8P20 OP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8P21 OP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8P22 OP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8P23 OP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8P24 OP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8N1 ON VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8N2 ON VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8N3 ON VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8N4 ON VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8N5 ON VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8N6 ON VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8N7 ON VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8N8 ON VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8N9 ON VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8N10 ON VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8N11 ON VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8N12 ON VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8N13 ON VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8N14 ON VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8N15 ON VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8N16 ON VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8N17 ON VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8N18 ON VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8N19 ON VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8N20 ON VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8N21 ON VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8N22 ON VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8N23 ON VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8N24 ON VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output common-mode control, 8 tail units (40 uA) a side, gate CMC2 held near VBN by the CMFB
* Half this width left the output common mode 55 mV low in one mismatch sample, and it ran away.
XM9P OP CMC2 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XM9N ON CMC2 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* Miller compensation, 4 units of the CF size a side (2.0 pF) for about 9 MHz, with a
* 2 kohm nulling resistor (about twice 1/gm of the drivers) on the 1.41 um poly the generator draws
XRZP O1P ZP VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=7.36
XRZN O1N ZN VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=7.36
XCCP1 ZP OP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCCP2 ZP OP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCCP3 ZP OP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCCP4 ZP OP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCCN1 ZN ON sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCCN2 ZN ON sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCCN3 ZN ON sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCCN4 ZN ON sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* input capacitors, 140 fF, Ci2 is 7 grid steps of 10 nm longer (1.09 fF), so the
* centred generator cells keep every edge on the 5 nm grid
XCI1P TP B1P sky130_fd_pr__cap_mim_m3_1 w=7.64 l=8.84
XCI2P TP B2P sky130_fd_pr__cap_mim_m3_1 w=7.64 l=8.91
XCI1N TN B1N sky130_fd_pr__cap_mim_m3_1 w=7.64 l=8.84
XCI2N TN B2N sky130_fd_pr__cap_mim_m3_1 w=7.64 l=8.91

* feedback capacitors, 16 units of 0.5 pF a side
XCFP1 SP FP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFP2 SP FP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFP3 SP FP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFP4 SP FP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFP5 SP FP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFP6 SP FP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFP7 SP FP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFP8 SP FP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFP9 SP FP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFP10 SP FP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFP11 SP FP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFP12 SP FP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFP13 SP FP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFP14 SP FP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFP15 SP FP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFP16 SP FP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFN1 SN FN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFN2 SN FN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFN3 SN FN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFN4 SN FN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFN5 SN FN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFN6 SN FN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFN7 SN FN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFN8 SN FN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFN9 SN FN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFN10 SN FN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFN11 SN FN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFN12 SN FN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFN13 SN FN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFN14 SN FN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFN15 SN FN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFN16 SN FN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

.ends ramp_core
