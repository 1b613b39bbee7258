ramp noise bench: noise stored by each step, an estimate from .noise and the sampled kT/C
.include ../netlist/ramp_top.spice

* supply and static phase levels
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0

*** phi2 of a step: top plates on the summing nodes, bottom plates swapped

* references through 200 ohm, bias current into the pin
vvrefp_2 vrefps_2 0 1.4
rvrefp_2 vrefps_2 vrefp_2 200
vvrefn_2 vrefns_2 0 0.4
rvrefn_2 vrefns_2 vrefn_2 200
vvcm_2 vcms_2 0 0.9
rvcm_2 vcms_2 vcm_2 200
vvprep_2 vpreps_2 0 0.9
rvprep_2 vpreps_2 vprep_2 200
vvpren_2 vprens_2 0 0.9
rvpren_2 vprens_2 vpren_2 200
ib_2 vdd ibias_2 dc 10u

* blocks, run switches closed, CMFB charge capacitors across the hold capacitors
xbias_2 ibias_2 vbp_2 vbnc_2 vbpc_2 vcm1_2 vdd 0 ramp_bias
xcore_2 ap_2 an_2 op_2 on_2 o1p_2 o1n_2 c1_2 c2_2 sp_2 sn_2 fp_2 fn_2 tpc_2 tnc_2
+ b1p_2 b2p_2 b1n_2 b2n_2 ibias_2 vbp_2 vbnc_2 vbpc_2 vdd 0 ramp_core
xcmfb_2 o1p_2 o1n_2 c1_2 vcm1_2 op_2 on_2 c2_2 vcm_2 ibias_2 vbp_2 lo hi hi lo vdd 0 ramp_cmfb
xazsw_2 sp_2 sn_2 ap_2 an_2 op_2 on_2 fp_2 fn_2 vcm_2 vprep_2 vpren_2 lo hi lo hi hi lo lo hi vdd 0 ramp_azsw
xinsw_2 b1p_2 b2p_2 b1n_2 b2n_2 tps_2 tns_2 sp_2 sn_2 vrefp_2 vrefn_2 vcm_2
+ lo hi hi lo lo hi hi lo vdd 0 ramp_inswitch
cadcp_2 op_2 0 2p
cadcn_2 on_2 0 2p

* series sources at the top plates, for the charge gain
vtp_2 tps_2 tpc_2 dc 0 ac 0.5
vtn_2 tns_2 tnc_2 dc 0 ac 0.5 180

* charge left on the input capacitors, as a voltage: top plate less the mean of its bottom plates
eq_2 q_2 0 vol='v(tpc_2)-(v(b1p_2)+v(b2p_2))/2-v(tnc_2)+(v(b1n_2)+v(b2n_2))/2'

* Bench-only DC closure, open above a few Hz: the control nodes go where the switched
* capacitors would leave them, and the floating inputs take their auto-zero levels.
ecm1_2 cm1_2 0 vol='v(ibias_2)+10*((v(o1p_2)+v(o1n_2))/2-v(vcm1_2))'
lcm1_2 cm1_2 c1_2 1e15
ecm2_2 cm2_2 0 vol='v(vbp_2)+10*((v(op_2)+v(on_2))/2-v(vcm_2))'
lcm2_2 cm2_2 c2_2 1e15
lap_2 op_2 ap_2 1e15
lan_2 on_2 an_2 1e15
lsp_2 sp_2 vcm_2 1e15
lsn_2 sn_2 vcm_2 1e15
.nodeset v(ap_2)=0.9 v(an_2)=0.9 v(op_2)=0.9 v(on_2)=0.9 v(sp_2)=0.9 v(sn_2)=0.9
.nodeset v(o1p_2)=0.75 v(o1n_2)=0.75 v(c1_2)=0.77 v(c2_2)=0.56 v(fp_2)=0.9 v(fn_2)=0.9

*** phi1: top plates on VCM, bottom plates sampling

* references through 200 ohm, bias current into the pin
vvrefp_1 vrefps_1 0 1.4
rvrefp_1 vrefps_1 vrefp_1 200
vvrefn_1 vrefns_1 0 0.4
rvrefn_1 vrefns_1 vrefn_1 200
vvcm_1 vcms_1 0 0.9
rvcm_1 vcms_1 vcm_1 200
vvprep_1 vpreps_1 0 0.9
rvprep_1 vpreps_1 vprep_1 200
vvpren_1 vprens_1 0 0.9
rvpren_1 vprens_1 vpren_1 200
ib_1 vdd ibias_1 dc 10u

* blocks, run switches closed, CMFB charge capacitors across the hold capacitors
xbias_1 ibias_1 vbp_1 vbnc_1 vbpc_1 vcm1_1 vdd 0 ramp_bias
xcore_1 ap_1 an_1 op_1 on_1 o1p_1 o1n_1 c1_1 c2_1 sp_1 sn_1 fp_1 fn_1 tpc_1 tnc_1
+ b1p_1 b2p_1 b1n_1 b2n_1 ibias_1 vbp_1 vbnc_1 vbpc_1 vdd 0 ramp_core
xcmfb_1 o1p_1 o1n_1 c1_1 vcm1_1 op_1 on_1 c2_1 vcm_1 ibias_1 vbp_1 lo hi hi lo vdd 0 ramp_cmfb
xazsw_1 sp_1 sn_1 ap_1 an_1 op_1 on_1 fp_1 fn_1 vcm_1 vprep_1 vpren_1 lo hi lo hi hi lo lo hi vdd 0 ramp_azsw
xinsw_1 b1p_1 b2p_1 b1n_1 b2n_1 tps_1 tns_1 sp_1 sn_1 vrefp_1 vrefn_1 vcm_1
+ hi lo lo hi hi lo lo hi vdd 0 ramp_inswitch
cadcp_1 op_1 0 2p
cadcn_1 on_1 0 2p

* series sources at the top plates, for the charge gain
vtp_1 tps_1 tpc_1 dc 0 ac 0.5
vtn_1 tns_1 tnc_1 dc 0 ac 0.5 180

* charge left on the input capacitors, as a voltage: top plate less the mean of its bottom plates
eq_1 q_1 0 vol='v(tpc_1)-(v(b1p_1)+v(b2p_1))/2-v(tnc_1)+(v(b1n_1)+v(b2n_1))/2'

* Bench-only DC closure, open above a few Hz: the control nodes go where the switched
* capacitors would leave them, and the floating inputs take their auto-zero levels.
ecm1_1 cm1_1 0 vol='v(ibias_1)+10*((v(o1p_1)+v(o1n_1))/2-v(vcm1_1))'
lcm1_1 cm1_1 c1_1 1e15
ecm2_1 cm2_1 0 vol='v(vbp_1)+10*((v(op_1)+v(on_1))/2-v(vcm_1))'
lcm2_1 cm2_1 c2_1 1e15
lap_1 op_1 ap_1 1e15
lan_1 on_1 an_1 1e15
lsp_1 sp_1 vcm_1 1e15
lsn_1 sn_1 vcm_1 1e15
.nodeset v(ap_1)=0.9 v(an_1)=0.9 v(op_1)=0.9 v(on_1)=0.9 v(sp_1)=0.9 v(sn_1)=0.9
.nodeset v(o1p_1)=0.75 v(o1n_1)=0.75 v(c1_1)=0.77 v(c2_1)=0.56 v(fp_1)=0.9 v(fn_1)=0.9

* Each step stores the noise on its input capacitors twice: when phi1a opens the top plates
* from VCM, and when phi2a opens them from the summing node. Both are integrated from 10 kHz,
* below which the auto-zero of each window takes the noise out, to 100 GHz, well past every
* switch pole. The charge gain from the top plates to the differential output scales them.
.control
set noaskquit

ac lin 1 10k 10k
let ratio = mag(v(op_2)-v(on_2))

noise v(q_2) vtp_2 dec 10 10k 100g
setplot noise2
let sample_2 = onoise_total
noise v(q_1) vtp_1 dec 10 10k 100g
setplot noise4
let sample_1 = onoise_total
noise v(op_1,on_1) vtp_1 dec 10 10k 100g
setplot noise6
let held = onoise_total

let step_noise_uv = ac1.ratio*sqrt(noise2.sample_2^2 + noise4.sample_1^2)*1e6
let held_noise_uv = held*1e6
let charge_gain = ac1.ratio
echo "charge_gain = $&charge_gain"
echo "held_noise_uv = $&held_noise_uv"
echo "step_noise_uv = $&step_noise_uv"
.endc
.end
