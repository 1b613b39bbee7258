ramp core gain bench: amplifier DC gain with the core's own capacitors as load
.include ../netlist/ramp_core.spice
.include ../netlist/ramp_bias.spice

* supply, bias current into the pin, common mode
vdd vdd 0 {vdd}
ib vdd ibias dc 10u
vvcm vcm 0 0.9
vref ref 0 0.9

xbias ibias vbp vbnc vbpc vcm1 vdd 0 ramp_bias

* Integrating state: F joined to the outputs, the top plates to the summing nodes and
* the bottom plates held, so CF and Ci load the amplifier as in a step.
xcore ap an op on o1p o1n cmc1 cmc2 sp sn op on sp sn ref ref ref ref ibias vbp vbnc vbpc vdd 0 ramp_core

* auto-zero capacitors and the column ADC load, from the bench
cazp sp apc 2p
cazn sn anc 2p
cadcp op 0 2p
cadcn on 0 2p

* The amplifier inputs sit behind the auto-zero capacitors. The inductors give them and the
* summing nodes their auto-zero levels for the operating point and are open in AC, and the
* AC drive reaches the inputs through 1 F.
lap op ap 1e15
lan on an 1e15
lsp sp vcm 1e15
lsn sn vcm 1e15
rapc apc ap 1
ranc anc an 1
vinp inp 0 dc 0 ac 0.5
vinn inn 0 dc 0 ac -0.5
cinp inp ap 1
cinn inn an 1

* The switched capacitors leave each common mode on its target. These sources put the
* control nodes there for the operating point, through inductors that are open in AC.
ecm1 cm1 0 vol='v(ibias)+10*((v(o1p)+v(o1n))/2-v(vcm1))'
lcm1 cm1 cmc1 1e15
ecm2 cm2 0 vol='v(ibias)+10*((v(op)+v(on))/2-v(vcm))'
lcm2 cm2 cmc2 1e15

.nodeset v(ap)=0.9 v(an)=0.9 v(op)=0.9 v(on)=0.9 v(sp)=0.9 v(sn)=0.9
.nodeset v(o1p)=0.75 v(o1n)=0.75 v(cmc1)=0.77 v(cm1)=0.77 v(cmc2)=0.77 v(cm2)=0.77 v(ibias)=0.78 v(vbp)=0.56 v(vbnc)=1.18 v(vbpc)=0.64 v(vcm1)=0.74

.control
set noaskquit
ac dec 10 1 100
let gain = db((v(op)-v(on))/(v(ap)-v(an)))
meas ac gain_db find gain at=1
.endc
.end
