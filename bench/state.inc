* ramp_state: the whole circuit frozen in one clock state, for the AC and noise benches
.include bias_source.inc

* The phase levels are ports, so each state is one instance. The core's outputs, control inputs and
* top plates come out apart from the loads that the other blocks put on them (OPD against OP, C1L
* against C1D, TPC against TPS), so a bench can break a loop there or join the pair.
.subckt ramp_state OPD OND OP ON C1L C1D C2L C2D TPC TNC TPS TNS AP AN SP SN Q
+ P1 P1B P2 P2B BA BAB BB BBB TV TVB TS TSB AZS AZSB RUN RUNB PRE PREB VDD params: fclk=0

* references through 200 ohm, bias current into the pin
vrefp vrefps 0 1.4
rrefp vrefps vrefp 200
vrefn vrefns 0 0.4
rrefn vrefns vrefn 200
vcm vcms 0 0.9
rcm vcms vcm 200
vprep vpreps 0 0.9
rprep vpreps vprep 200
vpren vprens 0 0.9
rpren vprens vpren 200
iref ibias_ref 0 dc 10u
xibias VDD 0 ibias_ref ibias bias_source

* blocks
xbias ibias vbp vbnc vbpc vcm1 VDD 0 ramp_bias
xcore AP AN OPD OND o1p o1n C1L C2L SP SN fp fn TPC TNC b1p b2p b1n b2n ibias vbp vbnc vbpc VDD 0
+ ramp_core
xcmfb o1p o1n C1D vcm1 OP ON C2D vcm ibias vbp P1 P1B P2 P2B VDD 0 ramp_cmfb
* the amplifier-side auto-zero switches take the same static level as the summing-node ones
xazsw SP SN AP AN OP ON fp fn vcm vprep vpren AZS AZSB AZS AZSB RUN RUNB PRE PREB VDD 0 ramp_azsw
xinsw b1p b2p b1n b2n TPS TNS SP SN vrefp vrefn vcm BA BAB BB BBB TV TVB TS TSB VDD 0 ramp_inswitch

* averaged CMFB charge capacitors
* The frozen switches hide the charge capacitors' load, which costs the amplifier 4 to 5 dB of
* gain, so a bench that gives fclk gets it back here. Each capacitor of ramp_cmfb (MIM 6.92 by
* 6.92 um, 99.97 fF at nominal cap) is reset to VCM1 or VCM against VBN in phi1 and put across its
* output and control node in phi2, so over a clock it is 1/(fclk C) (10.0 Mohm at 1 MHz) from the
* output to the control node. C is taken with the kit's MIM parameters, so it follows the cap
* corner. The 1 F in series keeps it out of the operating point, because the DC closure below
* already sets the control nodes, and a plain resistor there left the first stage at a false
* operating point below ground.
.param rcharge={1/(fclk*sw_cap_mim_ca*(6.92+sw_cap_mim_dw*1e6)*(6.92+sw_cap_mim_dw*1e6)+1e-30)}
rq1p o1p xq1p {rcharge}
cq1p xq1p C1D 1
rq1n o1n xq1n {rcharge}
cq1n xq1n C1D 1
rq2p OP xq2p {rcharge}
cq2p xq2p C2D 1
rq2n ON xq2n {rcharge}
cq2n xq2n C2D 1

* The input capacitors also move charge every clock, between VCM and the summing node, but they
* are left out. The summing node is not an amplifier port, so they do not change the gain, and
* at the loop's crossover (6 MHz and up) their averaged 3.1 Mohm (324 fF a side) is negligible
* beside the 11 pF of the summing-node island. Their leak per step is in the model's ALPHA. The
* auto-zero capacitors and CF are not switched at the clock.

* column ADC load
cadcp OP 0 2p
cadcn ON 0 2p

* charge left on the input capacitors, as a voltage: top plate less the mean of its bottom plates
eq Q 0 vol='v(TPC)-(v(b1p)+v(b2p))/2-v(TNC)+(v(b1n)+v(b2n))/2'

* DC closure, open above a few Hz
* The switched capacitors leave each common mode on its target, so these sources put the control
* nodes there for the operating point. The amplifier inputs and summing nodes float while
* integrating and take their auto-zero levels. At 10 Hz the inductors are over 1e6 times the
* impedance of the nodes they hold.
ecm1 cm1 0 vol='v(ibias)+10*((v(o1p)+v(o1n))/2-v(vcm1))'
lcm1 cm1 C1L 1e15
ecm2 cm2 0 vol='v(ibias)+10*((v(OP)+v(ON))/2-v(vcm))'
lcm2 cm2 C2L 1e15
lap OP AP 1e15
lan ON AN 1e15
lsp SP vcm 1e15
lsn SN vcm 1e15

* starting point for the operating point
.nodeset v(AP)=0.9 v(AN)=0.9 v(OPD)=0.9 v(OND)=0.9 v(OP)=0.9 v(ON)=0.9 v(SP)=0.9 v(SN)=0.9
+ v(TPC)=0.9 v(TNC)=0.9 v(fp)=0.9 v(fn)=0.9 v(o1p)=0.75 v(o1n)=0.75 v(C1L)=0.77 v(C1D)=0.77
+ v(cm1)=0.77 v(C2L)=0.77 v(C2D)=0.77 v(cm2)=0.77 v(ibias)=0.78 v(vbp)=0.56 v(vbnc)=1.18
+ v(vbpc)=0.64 v(vcm1)=0.74
.ends ramp_state
