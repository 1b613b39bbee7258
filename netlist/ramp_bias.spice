* ramp_bias: mirrors, cascode biases and the VCM1 replica
.subckt ramp_bias IBIAS VBP VBNC VBPC VCM1 VDD VSS

* input diode, 2 units of 5 uA, whose gate net is VBN for the core and the cmfb
XMB01 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB02 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pmos reference, 10 uA
XMB11 VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB12 VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB21 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB22 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pmos cascode bias, 5 uA into a weak lvt diode, about 1.15 V below VDD
XMB31 VBPC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB4 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1.6 ad=0.145 as=0.145 pd=1.58 ps=1.58

* nmos cascode bias, 5 uA into a weak diode, leaves about 0.37 V across the sinks
XMB51 VBNC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB6 VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* VCM1 replica, one second-stage driver finger at 1/8 of its current
XMB71 VCM1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB72 VCM1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB8 VCM1 VCM1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58

* wire estimates to the floorplan sketch, 0.1 fF per um, until the block is drawn
* The block sits north of the core beside ramp_cmfb, with the IBIAS pin on that edge. VBP and
* IBIAS (VBN) run to both the core and ramp_cmfb.
CWIBIAS IBIAS VSS 10f
CWVBP VBP VSS 6f
CWVBNC VBNC VSS 3f
CWVBPC VBPC VSS 3f
CWVCM1 VCM1 VSS 3f
.ends ramp_bias
