* model parameters: amplifier DC gain under its load, and the capacitors of the core and its switches
.include ../netlist/ramp_core.spice
.include ../netlist/ramp_bias.spice
.include ../netlist/ramp_inswitch.spice
.include ../netlist/ramp_azsw.spice

vdd vdd 0 {vdd}
vvcm vcm 0 0.9
vref ref 0 0.9

* gain: as the core_gain deck, integrating state with the core's own CF and Ci, and the CMFB load
ibg vdd ibias_g dc 10u
xbias_g ibias_g vbp_g vbnc_g vbpc_g vcm1_g vdd 0 ramp_bias
xcore_g ap an op on o1p o1n cmc1 cmc2 sp sn op on sp sn ref ref ref ref ibias_g vbp_g vbnc_g vbpc_g vdd 0
+ ramp_core
cazp sp apc 2p
cazn sn anc 2p
cadcp op 0 2p
cadcn on 0 2p

* CMFB charge capacitors, averaged at the 1 MHz clock as in state.inc
.param rcharge={1/(1e6*sw_cap_mim_ca*(6.92+sw_cap_mim_dw*1e6)*(6.92+sw_cap_mim_dw*1e6))}
rq1p o1p xq1p {rcharge}
cq1p xq1p cmc1 1
rq1n o1n xq1n {rcharge}
cq1n xq1n cmc1 1
rq2p op xq2p {rcharge}
cq2p xq2p cmc2 1
rq2n on xq2n {rcharge}
cq2n xq2n cmc2 1

* The inductors give the floating nodes their auto-zero levels for the operating point and are
* open in AC, and the drive reaches the inputs through 1 F.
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
ecm1 cm1 0 vol='v(ibias_g)+10*((v(o1p)+v(o1n))/2-v(vcm1_g))'
lcm1 cm1 cmc1 1e15
ecm2 cm2 0 vol='v(ibias_g)+10*((v(op)+v(on))/2-v(vcm))'
lcm2 cm2 cmc2 1e15
.nodeset v(ap)=0.9 v(an)=0.9 v(op)=0.9 v(on)=0.9 v(sp)=0.9 v(sn)=0.9
.nodeset v(o1p)=0.75 v(o1n)=0.75 v(cmc1)=0.77 v(cm1)=0.77 v(cmc2)=0.77 v(cm2)=0.77 v(ibias_g)=0.78
+ v(vbp_g)=0.56 v(vbnc_g)=1.18 v(vbpc_g)=0.64 v(vcm1_g)=0.74

* capacitors: the core with its switch blocks, every signal port held by a source and every
* switch open, so each current read at one port is the capacitance to the driven one
ibc vdd ibias_c dc 10u
xbias_c ibias_c vbp_c vbnc_c vbpc_c vcm1_c vdd 0 ramp_bias
xcore_c cap can cop con co1p co1n ccmc1 ccmc2 csp csn cfp cfn ctp ctn cb1p cb2p cb1n cb2n
+ ibias_c vbp_c vbnc_c vbpc_c vdd 0 ramp_core
xinsw_c cb1p cb2p cb1n cb2n ctp ctn csp csn crefp crefn vcm 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 ramp_inswitch
xazsw_c csp csn cap can cop con cfp cfn vcm vcm vcm 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 ramp_azsw
vcrefp crefp 0 1.4
vcrefn crefn 0 0.4
vb1p cb1p 0 dc 0.4 ac 0
vb2p cb2p 0 dc 1.4 ac 0
vb1n cb1n 0 dc 1.4 ac 0
vb2n cb2n 0 dc 0.4 ac 0
vtp ctp 0 dc 0.9 ac 0
vtn ctn 0 dc 0.9 ac 0
vsp csp 0 dc 0.9 ac 0
vsn csn 0 dc 0.9 ac 0
vfp cfp 0 dc 0.9 ac 0
vfn cfn 0 dc 0.9 ac 0
vap cap 0 dc 0.9 ac 0
van can 0 dc 0.9 ac 0
vop cop 0 dc 0.9 ac 0
von con 0 dc 0.9 ac 0
vo1p co1p 0 dc 0.74 ac 0
vo1n co1n 0 dc 0.74 ac 0
vcmc1 ccmc1 0 dc 0.763 ac 0
vcmc2 ccmc2 0 dc 0.759 ac 0

.control
set noaskquit
echo "# amplifier gain in dB, then capacitances in fF as drive node, row of the other nodes" > amp.txt

ac dec 10 1 100
let gain = db((v(op)-v(on))/(v(ap)-v(an)))
let gain_db = 0
meas ac gain_db find gain at=1
if gain_db < 20
  echo "gain measure failed"
  quit 1
end
echo "gain 0 $&gain_db" >> amp.txt
alter vinp ac=0
alter vinn ac=0

* Each node in turn is driven with 1 V at 100 kHz. A source's current is positive into its plus
* terminal, so the driven node reads minus its total and every other node its coupling to it.
foreach drive tp tn sp sn ap an
  alter v$drive ac=1
  ac lin 1 100k 100k
  let omega = 2*pi*1e5
  let k = 0
  foreach node tp tn sp sn fp fn b1p b2p b1n b2n ap an
    let value = imag(i(v$node))/omega*1e15
    echo "$drive $&k $&value" >> amp.txt
    let k = k + 1
  end
  alter v$drive ac=0
end
.endc
.end
