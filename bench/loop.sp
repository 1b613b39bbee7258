ramp loop bench: differential and common-mode loop gains of the amplifier
.include ../netlist/ramp_top.spice

.include state.inc

* supply and static phase levels, with the CMFB charge capacitors averaged at the 1 MHz clock
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0

* integrating state, outputs broken
xint opd_i ond_i op_i on_i c1_i c1_i c2_i c2_i tp_i tn_i tp_i tn_i ap_i an_i sp_i sn_i q_i
+ lo hi hi lo  hi lo lo hi  lo hi hi lo  lo hi hi lo lo hi  vdd ramp_state fclk=1meg
vzp_i opd_i op_i dc 0 ac 0
vzn_i ond_i on_i dc 0 ac 0
izp_i 0 op_i dc 0 ac 0
izn_i 0 on_i dc 0 ac 0

* auto-zero state, outputs broken
xaz opd_a ond_a op_a on_a c1_a c1_a c2_a c2_a tp_a tn_a tp_a tn_a ap_a an_a sp_a sn_a q_a
+ lo hi hi lo  hi lo lo hi  hi lo lo hi  hi lo lo hi hi lo  vdd ramp_state fclk=1meg
vzp_a opd_a op_a dc 0 ac 0
vzn_a ond_a on_a dc 0 ac 0
izp_a 0 op_a dc 0 ac 0
izn_a 0 on_a dc 0 ac 0

* integrating state, first-stage common-mode control broken, amplifier inputs held in AC
xcm1 op_f on_f op_f on_f c1l_f c1d_f c2_f c2_f tp_f tn_f tp_f tn_f ap_f an_f sp_f sn_f q_f
+ lo hi hi lo  hi lo lo hi  lo hi hi lo  lo hi hi lo lo hi  vdd ramp_state fclk=1meg
vc1_f c1d_f c1l_f dc 0 ac 0
ic1_f 0 c1l_f dc 0 ac 0
cfixp_f ap_f 0 1
cfixn_f an_f 0 1

* Each loop is broken by Tian double injection, so the loading of the break drops out exactly.
* The outputs are broken as a pair and injected on the P side only. By symmetry the difference
* gives the differential loop and the sum the output common-mode loop. The first-stage loop is
* taken with the amplifier inputs held. With that loop open, the output common mode returns
* through the input pair and its tail with a gain above one, and no margin can be read there.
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

* differential loop gain and phase of both states, for the datasheet
set wr_singlescale
wrdata loop.txt db_dmi ph_dmi db_dma ph_dma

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
