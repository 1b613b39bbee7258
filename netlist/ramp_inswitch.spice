* ramp_inswitch: input capacitor switches with dummies
.subckt ramp_inswitch B1P B2P B1N B2N TP TN SP SN VREFP VREFN VCM BA BAB BB BBB TV TVB TS TSB VDD VSS

* bottom plates, P side
* 1.26 kohm at ss with Vsg 1.4 V, so tau with 155 fF and the 200 ohm reference is about 0.23 ns
XMP1 B2P BAB VREFP VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP2 B1P BBB VREFP VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 0.46 kohm at ss with Vgs 1.3 V
XMN1 B1P BA VREFN VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN2 B2P BB VREFN VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* bottom plates, N side
XMP3 B1N BAB VREFP VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP4 B2N BBB VREFP VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN3 B2N BA VREFN VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN4 B1N BB VREFN VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* The top-plate gates pass mid-rail, where standard-Vt devices are nearly off at ss and 0 C,
* so they use low-Vt devices. The shared inner diffusion of TV faces TP or TN.

* top plate to VCM, P side
* 1.6 kohm at ss, 0.46 ns with 281 fF, kept narrow for less injection
XMTV1 TP TV VCM VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMTV2 TP TVB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* half-width dummies on TP
XMTV3 TP TVB TP VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMTV4 TP TV TP VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

* top plate to VCM, N side
XMTV5 TN TV VCM VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMTV6 TN TVB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMTV7 TN TVB TN VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMTV8 TN TV TN VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

* TS is a minimum transmission gate with no dummies. While it opens, the amplifier answers its
* channel charge differently on the two sides, and the difference follows the output level. At
* 6 um a side this added 28 uV to each step at +0.4 V of output, at minimum size 0.3 uV. It only
* has to settle 0.3 pF within phi2 (about 23 kohm at ss, scaled from the 6 um gate).

* top plate to summing node
XMTS1 SP TS TP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTS2 SP TSB TP VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTS3 SN TS TN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTS4 SN TSB TN VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire estimates to the floorplan sketch, 0.1 fF per um, until the block is drawn
* The block sits between the Ci quad and ramp_azsw, so its plate and summing-node runs are short.
* The reference and VCM runs come from the pins past ramp_clkgen and ramp_azsw.
CWB1P B1P VSS 4f
CWB2P B2P VSS 4f
CWB1N B1N VSS 4f
CWB2N B2N VSS 4f
CWTP TP VSS 4f
CWTN TN VSS 4f
CWSP SP VSS 4f
CWSN SN VSS 4f
CWVREFP VREFP VSS 16f
CWVREFN VREFN VSS 16f
CWVCM VCM VSS 16f
.ends ramp_inswitch
