* ramp_azsw: auto-zero capacitors, auto-zero, run and preset switches
.subckt ramp_azsw SP SN AP AN OP ON FP FN VCM VPREP VPREN AZA AZAB AZS AZSB RUN RUNB PRE PREB VDD VSS

* auto-zero capacitors, top plate on the amplifier gate
* 2.0 pF
XCAZP AP SP sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCAZN AN SN sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* Every switch here passes mid-rail levels, where standard-Vt devices are nearly off at ss and 0 C,
* so they use low-Vt devices. The shared inner diffusion faces the node that keeps the charge.

* amplifier input to output, P side
* 0.37 kohm at ss
XMAO1 AP AZA OP VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMAO2 AP AZAB OP VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* half-width dummies on AP
XMAO3 AP AZAB AP VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMAO4 AP AZA AP VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* amplifier input to output, N side
XMAO5 AN AZA ON VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMAO6 AN AZAB ON VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMAO7 AN AZAB AN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMAO8 AN AZA AN VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* summing node to VCM, P side
* 0.19 kohm at ss. The summing node is the far end of C_AZ while the amplifier-side switch opens,
* and any impedance it shows there through CF depends on the preset level, so this switch is wide.
XMSV1 SP AZS VCM VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMSV2 SP AZSB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* half-width dummies on SP
XMSV3 SP AZSB SP VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMSV4 SP AZS SP VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* summing node to VCM, N side
XMSV5 SN AZS VCM VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMSV6 SN AZSB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMSV7 SN AZSB SN VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMSV8 SN AZS SN VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* run switches
* under 300 ohm at ss across VCM +/- 0.25 V
XMRU1 FP RUN OP VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMRU2 FP RUNB OP VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMRU3 FN RUN ON VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMRU4 FN RUNB ON VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* The charge left on F when RUN opens for an auto-zero refresh stays on CF, and it follows
* the output level, so the F side carries half-width dummies.
XMRU5 FP RUNB FP VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMRU6 FP RUN FP VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMRU7 FN RUNB FN VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMRU8 FN RUN FN VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* preset switches
* up to 2.3 kohm at ss, so 8 pF settles in about 25 ns
XMPR1 FP PRE VPREP VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMPR2 FP PREB VPREP VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMPR3 FN PRE VPREN VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMPR4 FN PREB VPREN VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* half-width dummies on F, the window start follows VPREP minus VPREN
XMPR5 FP PREB FP VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPR6 FP PRE FP VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPR7 FN PREB FN VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPR8 FN PRE FN VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

* wire estimates to the floorplan sketch, 0.1 fF per um, until the block is drawn
* The summing-node and F runs cross ramp_inswitch to the core's south edge. The A and O runs go on to
* the amplifier's inputs and outputs in the core's north half.
CWSP SP VSS 8f
CWSN SN VSS 8f
CWFP FP VSS 8f
CWFN FN VSS 8f
CWAP AP VSS 23f
CWAN AN VSS 23f
CWOP OP VSS 28f
CWON ON VSS 28f
CWVCM VCM VSS 10f
CWVPREP VPREP VSS 10f
CWVPREN VPREN VSS 10f
.ends ramp_azsw
