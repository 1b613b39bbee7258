* ramp_state: the whole circuit frozen in one clock state, for the AC and noise benches
.include bias_source.inc

* The phase levels are ports, so each state is one instance. The core's outputs, control inputs and
* top plates come out apart from the loads that the other blocks put on them (OPD against OP, C1L
* against C1D, TPC against TPS), so a bench can break a loop there or join the pair.
.subckt ramp_state OPD OND OP ON C1L C1D C2L C2D TPC TNC TPS TNS AP AN SP SN Q
+ P1 P1B P2 P2B BA BAB BB BBB TV TVB TS TSB AZS AZSB RUN RUNB PRE PREB VDD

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
