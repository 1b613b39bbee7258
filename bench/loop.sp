ramp loop bench: differential and common-mode loop gains of the amplifier
.include ../netlist/ramp_top.spice

* supply and static phase levels
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0

*** integrating state

* references through 200 ohm, bias current into the pin
vvrefp_i vrefps_i 0 1.4
rvrefp_i vrefps_i vrefp_i 200
vvrefn_i vrefns_i 0 0.4
rvrefn_i vrefns_i vrefn_i 200
vvcm_i vcms_i 0 0.9
rvcm_i vcms_i vcm_i 200
vvprep_i vpreps_i 0 0.9
rvprep_i vpreps_i vprep_i 200
vvpren_i vprens_i 0 0.9
rvpren_i vprens_i vpren_i 200
ib_i vdd ibias_i dc 10u

* blocks
xbias_i ibias_i vbp_i vbnc_i vbpc_i vcm1_i vdd 0 ramp_bias
xcore_i ap_i an_i opd_i ond_i o1p_i o1n_i c1l_i c2l_i sp_i sn_i fp_i fn_i tp_i tn_i b1p_i b2p_i b1n_i b2n_i ibias_i vbp_i vbnc_i vbpc_i vdd 0 ramp_core
xcmfb_i o1p_i o1n_i c1d_i vcm1_i op_i on_i c2d_i vcm_i ibias_i vbp_i lo hi hi lo vdd 0 ramp_cmfb
xazsw_i sp_i sn_i ap_i an_i op_i on_i fp_i fn_i vcm_i vprep_i vpren_i lo hi lo hi hi lo lo hi vdd 0 ramp_azsw
xinsw_i b1p_i b2p_i b1n_i b2n_i tp_i tn_i sp_i sn_i vrefp_i vrefn_i vcm_i hi lo lo hi lo hi hi lo vdd 0 ramp_inswitch

* column ADC load
cadcp_i op_i 0 2p
cadcn_i on_i 0 2p

* loop breaks at the outputs and at both control nodes
vzp_i opd_i op_i dc 0 ac 0
vzn_i ond_i on_i dc 0 ac 0
izp_i 0 op_i dc 0 ac 0
izn_i 0 on_i dc 0 ac 0
vc1_i c1d_i c1l_i dc 0 ac 0
ic1_i 0 c1l_i dc 0 ac 0
vc2_i c2d_i c2l_i dc 0 ac 0
ic2_i 0 c2l_i dc 0 ac 0

* The switched capacitors leave each common mode on its target. These sources put the
* control nodes there for the operating point, through inductors that are open in AC.
ecm1_i cm1_i 0 vol='v(ibias_i)+10*((v(o1p_i)+v(o1n_i))/2-v(vcm1_i))'
lcm1_i cm1_i c1l_i 1e15
ecm2_i cm2_i 0 vol='v(vbp_i)+10*((v(op_i)+v(on_i))/2-v(vcm_i))'
lcm2_i cm2_i c2l_i 1e15

* starting point for the operating point
.nodeset v(ap_i)=0.9 v(an_i)=0.9 v(opd_i)=0.9 v(ond_i)=0.9 v(op_i)=0.9 v(on_i)=0.9 v(sp_i)=0.9 v(sn_i)=0.9 v(tp_i)=0.9 v(tn_i)=0.9 v(fp_i)=0.9 v(fn_i)=0.9
.nodeset v(o1p_i)=0.75 v(o1n_i)=0.75 v(c1l_i)=0.77 v(c1d_i)=0.77 v(cm1_i)=0.77 v(c2l_i)=0.56 v(c2d_i)=0.56 v(cm2_i)=0.56 v(ibias_i)=0.78 v(vbp_i)=0.56 v(vbnc_i)=1.18 v(vbpc_i)=0.64 v(vcm1_i)=0.74

* The amplifier inputs and summing nodes float while integrating. These inductors give
* them their auto-zero levels for the operating point and are open in AC.
lap_i op_i ap_i 1e15
lan_i on_i an_i 1e15
lsp_i sp_i vcm_i 1e15
lsn_i sn_i vcm_i 1e15

*** auto-zero state

* references through 200 ohm, bias current into the pin
vvrefp_a vrefps_a 0 1.4
rvrefp_a vrefps_a vrefp_a 200
vvrefn_a vrefns_a 0 0.4
rvrefn_a vrefns_a vrefn_a 200
vvcm_a vcms_a 0 0.9
rvcm_a vcms_a vcm_a 200
vvprep_a vpreps_a 0 0.9
rvprep_a vpreps_a vprep_a 200
vvpren_a vprens_a 0 0.9
rvpren_a vprens_a vpren_a 200
ib_a vdd ibias_a dc 10u

* blocks
xbias_a ibias_a vbp_a vbnc_a vbpc_a vcm1_a vdd 0 ramp_bias
xcore_a ap_a an_a opd_a ond_a o1p_a o1n_a c1l_a c2l_a sp_a sn_a fp_a fn_a tp_a tn_a b1p_a b2p_a b1n_a b2n_a ibias_a vbp_a vbnc_a vbpc_a vdd 0 ramp_core
xcmfb_a o1p_a o1n_a c1d_a vcm1_a op_a on_a c2d_a vcm_a ibias_a vbp_a lo hi hi lo vdd 0 ramp_cmfb
xazsw_a sp_a sn_a ap_a an_a op_a on_a fp_a fn_a vcm_a vprep_a vpren_a hi lo hi lo lo hi hi lo vdd 0 ramp_azsw
xinsw_a b1p_a b2p_a b1n_a b2n_a tp_a tn_a sp_a sn_a vrefp_a vrefn_a vcm_a hi lo lo hi hi lo lo hi vdd 0 ramp_inswitch

* column ADC load
cadcp_a op_a 0 2p
cadcn_a on_a 0 2p

* loop breaks at the outputs and at both control nodes
vzp_a opd_a op_a dc 0 ac 0
vzn_a ond_a on_a dc 0 ac 0
izp_a 0 op_a dc 0 ac 0
izn_a 0 on_a dc 0 ac 0
vc1_a c1d_a c1l_a dc 0 ac 0
ic1_a 0 c1l_a dc 0 ac 0
vc2_a c2d_a c2l_a dc 0 ac 0
ic2_a 0 c2l_a dc 0 ac 0

* The switched capacitors leave each common mode on its target. These sources put the
* control nodes there for the operating point, through inductors that are open in AC.
ecm1_a cm1_a 0 vol='v(ibias_a)+10*((v(o1p_a)+v(o1n_a))/2-v(vcm1_a))'
lcm1_a cm1_a c1l_a 1e15
ecm2_a cm2_a 0 vol='v(vbp_a)+10*((v(op_a)+v(on_a))/2-v(vcm_a))'
lcm2_a cm2_a c2l_a 1e15

* starting point for the operating point
.nodeset v(ap_a)=0.9 v(an_a)=0.9 v(opd_a)=0.9 v(ond_a)=0.9 v(op_a)=0.9 v(on_a)=0.9 v(sp_a)=0.9 v(sn_a)=0.9 v(tp_a)=0.9 v(tn_a)=0.9 v(fp_a)=0.9 v(fn_a)=0.9
.nodeset v(o1p_a)=0.75 v(o1n_a)=0.75 v(c1l_a)=0.77 v(c1d_a)=0.77 v(cm1_a)=0.77 v(c2l_a)=0.56 v(c2d_a)=0.56 v(cm2_a)=0.56 v(ibias_a)=0.78 v(vbp_a)=0.56 v(vbnc_a)=1.18 v(vbpc_a)=0.64 v(vcm1_a)=0.74

*** first-stage common-mode loop, amplifier inputs held

* references through 200 ohm, bias current into the pin
vvrefp_f vrefps_f 0 1.4
rvrefp_f vrefps_f vrefp_f 200
vvrefn_f vrefns_f 0 0.4
rvrefn_f vrefns_f vrefn_f 200
vvcm_f vcms_f 0 0.9
rvcm_f vcms_f vcm_f 200
vvprep_f vpreps_f 0 0.9
rvprep_f vpreps_f vprep_f 200
vvpren_f vprens_f 0 0.9
rvpren_f vprens_f vpren_f 200
ib_f vdd ibias_f dc 10u

* blocks
xbias_f ibias_f vbp_f vbnc_f vbpc_f vcm1_f vdd 0 ramp_bias
xcore_f ap_f an_f opd_f ond_f o1p_f o1n_f c1l_f c2l_f sp_f sn_f fp_f fn_f tp_f tn_f b1p_f b2p_f b1n_f b2n_f ibias_f vbp_f vbnc_f vbpc_f vdd 0 ramp_core
xcmfb_f o1p_f o1n_f c1d_f vcm1_f op_f on_f c2d_f vcm_f ibias_f vbp_f lo hi hi lo vdd 0 ramp_cmfb
xazsw_f sp_f sn_f ap_f an_f op_f on_f fp_f fn_f vcm_f vprep_f vpren_f lo hi lo hi hi lo lo hi vdd 0 ramp_azsw
xinsw_f b1p_f b2p_f b1n_f b2n_f tp_f tn_f sp_f sn_f vrefp_f vrefn_f vcm_f hi lo lo hi lo hi hi lo vdd 0 ramp_inswitch

* column ADC load
cadcp_f op_f 0 2p
cadcn_f on_f 0 2p

* loop breaks at the outputs and at both control nodes
vzp_f opd_f op_f dc 0 ac 0
vzn_f ond_f on_f dc 0 ac 0
izp_f 0 op_f dc 0 ac 0
izn_f 0 on_f dc 0 ac 0
vc1_f c1d_f c1l_f dc 0 ac 0
ic1_f 0 c1l_f dc 0 ac 0
vc2_f c2d_f c2l_f dc 0 ac 0
ic2_f 0 c2l_f dc 0 ac 0

* The switched capacitors leave each common mode on its target. These sources put the
* control nodes there for the operating point, through inductors that are open in AC.
ecm1_f cm1_f 0 vol='v(ibias_f)+10*((v(o1p_f)+v(o1n_f))/2-v(vcm1_f))'
lcm1_f cm1_f c1l_f 1e15
ecm2_f cm2_f 0 vol='v(vbp_f)+10*((v(op_f)+v(on_f))/2-v(vcm_f))'
lcm2_f cm2_f c2l_f 1e15

* starting point for the operating point
.nodeset v(ap_f)=0.9 v(an_f)=0.9 v(opd_f)=0.9 v(ond_f)=0.9 v(op_f)=0.9 v(on_f)=0.9 v(sp_f)=0.9 v(sn_f)=0.9 v(tp_f)=0.9 v(tn_f)=0.9 v(fp_f)=0.9 v(fn_f)=0.9
.nodeset v(o1p_f)=0.75 v(o1n_f)=0.75 v(c1l_f)=0.77 v(c1d_f)=0.77 v(cm1_f)=0.77 v(c2l_f)=0.56 v(c2d_f)=0.56 v(cm2_f)=0.56 v(ibias_f)=0.78 v(vbp_f)=0.56 v(vbnc_f)=1.18 v(vbpc_f)=0.64 v(vcm1_f)=0.74

* The amplifier inputs and summing nodes float while integrating. These inductors give
* them their auto-zero levels for the operating point and are open in AC.
lap_f op_f ap_f 1e15
lan_f on_f an_f 1e15
lsp_f sp_f vcm_f 1e15
lsn_f sn_f vcm_f 1e15

* inputs held in AC, so the output common mode cannot return through the input pair
cfixp_f ap_f 0 1
cfixn_f an_f 0 1

* Each loop is broken by Tian double injection, so the loading of the break drops out exactly.
* The outputs are broken as a pair and injected on the P side only. By symmetry the difference
* gives the differential loop and the sum the output common-mode loop. The first-stage loop is
* taken with the amplifier inputs held. With that loop open, the output common mode returns
* through the input pair and its tail with a gain above one, and no margin can be read there.
* At 10 Hz the bench inductors are over 1e6 times the impedance of the nodes they hold.
.control
set noaskquit

* voltage injection
alter @vc1_f[acmag]=1
alter @vzp_a[acmag]=1
alter @vzp_i[acmag]=1
ac dec 20 1 1g
let tv_dmi = -(v(opd_i)-v(ond_i))/(v(op_i)-v(on_i))
let tv_ocmi = -(v(opd_i)+v(ond_i))/(v(op_i)+v(on_i))
let tv_dma = -(v(opd_a)-v(ond_a))/(v(op_a)-v(on_a))
let tv_ocma = -(v(opd_a)+v(ond_a))/(v(op_a)+v(on_a))
let tv_c1f = -v(c1d_f)/v(c1l_f)
let gain = db((v(opd_i)-v(ond_i))/(v(ap_i)-v(an_i)))
let gain_lf = 0
meas ac gain_lf find gain at=1
set gain = "$&gain_lf"

* current injection
alter @vc1_f[acmag]=0
alter @vzp_a[acmag]=0
alter @vzp_i[acmag]=0
alter @ic1_f[acmag]=1
alter @izp_a[acmag]=1
alter @izp_i[acmag]=1
ac dec 20 1 1g

* integrating state, differential loop
let ti_dmi = -(vzp_i#branch-vzn_i#branch)/(vzp_i#branch-vzn_i#branch+1)
let t_dmi = (ac1.tv_dmi*ti_dmi-1)/(ac1.tv_dmi+ti_dmi+2)
let db_dmi = db(t_dmi)
let ph_dmi = cph(t_dmi)*180/pi
let re_dmi = real(t_dmi)
let fu_dmi = 0
let pu_dmi = -360
let lo_dmi = -1
meas ac fu_dmi when db_dmi=0 fall=1
meas ac pu_dmi find ph_dmi at=fu_dmi
meas ac lo_dmi find re_dmi at=10
let pm_dmi = 180+pu_dmi
* a loop whose low-frequency gain is not positive feeds back positively
if lo_dmi <= 0
  let pm_dmi = -180
end
set dmi = "$&pm_dmi"

* integrating state, output common-mode loop
let ti_ocmi = -(vzp_i#branch+vzn_i#branch)/(vzp_i#branch+vzn_i#branch+1)
let t_ocmi = (ac1.tv_ocmi*ti_ocmi-1)/(ac1.tv_ocmi+ti_ocmi+2)
let db_ocmi = db(t_ocmi)
let ph_ocmi = cph(t_ocmi)*180/pi
let re_ocmi = real(t_ocmi)
let fu_ocmi = 0
let pu_ocmi = -360
let lo_ocmi = -1
meas ac fu_ocmi when db_ocmi=0 fall=1
meas ac pu_ocmi find ph_ocmi at=fu_ocmi
meas ac lo_ocmi find re_ocmi at=10
let pm_ocmi = 180+pu_ocmi
* a loop whose low-frequency gain is not positive feeds back positively
if lo_ocmi <= 0
  let pm_ocmi = -180
end
set ocmi = "$&pm_ocmi"

* auto-zero state, differential loop
let ti_dma = -(vzp_a#branch-vzn_a#branch)/(vzp_a#branch-vzn_a#branch+1)
let t_dma = (ac1.tv_dma*ti_dma-1)/(ac1.tv_dma+ti_dma+2)
let db_dma = db(t_dma)
let ph_dma = cph(t_dma)*180/pi
let re_dma = real(t_dma)
let fu_dma = 0
let pu_dma = -360
let lo_dma = -1
meas ac fu_dma when db_dma=0 fall=1
meas ac pu_dma find ph_dma at=fu_dma
meas ac lo_dma find re_dma at=10
let pm_dma = 180+pu_dma
* a loop whose low-frequency gain is not positive feeds back positively
if lo_dma <= 0
  let pm_dma = -180
end
set dma = "$&pm_dma"

* auto-zero state, output common-mode loop
let ti_ocma = -(vzp_a#branch+vzn_a#branch)/(vzp_a#branch+vzn_a#branch+1)
let t_ocma = (ac1.tv_ocma*ti_ocma-1)/(ac1.tv_ocma+ti_ocma+2)
let db_ocma = db(t_ocma)
let ph_ocma = cph(t_ocma)*180/pi
let re_ocma = real(t_ocma)
let fu_ocma = 0
let pu_ocma = -360
let lo_ocma = -1
meas ac fu_ocma when db_ocma=0 fall=1
meas ac pu_ocma find ph_ocma at=fu_ocma
meas ac lo_ocma find re_ocma at=10
let pm_ocma = 180+pu_ocma
* a loop whose low-frequency gain is not positive feeds back positively
if lo_ocma <= 0
  let pm_ocma = -180
end
set ocma = "$&pm_ocma"

* first-stage common-mode loop, amplifier inputs held, first-stage common-mode loop
let ti_c1f = -vc1_f#branch/(vc1_f#branch+1)
let t_c1f = (ac1.tv_c1f*ti_c1f-1)/(ac1.tv_c1f+ti_c1f+2)
let db_c1f = db(t_c1f)
let ph_c1f = cph(t_c1f)*180/pi
let re_c1f = real(t_c1f)
let fu_c1f = 0
let pu_c1f = -360
let lo_c1f = -1
meas ac fu_c1f when db_c1f=0 fall=1
meas ac pu_c1f find ph_c1f at=fu_c1f
meas ac lo_c1f find re_c1f at=10
let pm_c1f = 180+pu_c1f
* a loop whose low-frequency gain is not positive feeds back positively
if lo_c1f <= 0
  let pm_c1f = -180
end
set c1f = "$&pm_c1f"

* smallest common-mode margin
set cm_pm = $ocmi
if $ocma < $cm_pm
  set cm_pm = $ocma
end
if $c1f < $cm_pm
  set cm_pm = $c1f
end

* figures
echo "gain_db = $gain"
echo "pm_deg = $dmi"
echo "pm_az_deg = $dma"
echo "cm_pm_deg = $cm_pm"
.endc
.end
