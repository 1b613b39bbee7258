ramp noise bench: noise stored by each step, an estimate from .noise and the sampled kT/C
.include ../netlist/ramp_top.spice
.include state.inc

* supply and static phase levels
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0

* phi2 of a step: top plates on the summing nodes, bottom plates swapped, run switches closed,
* CMFB charge capacitors across the hold capacitors
xphi2 op_2 on_2 op_2 on_2 c1_2 c1_2 c2_2 c2_2 tpc_2 tnc_2 tps_2 tns_2 ap_2 an_2 sp_2 sn_2 q_2
+ lo hi hi lo  lo hi hi lo lo hi hi lo  lo hi hi lo lo hi  vdd ramp_state

* phi1: top plates on VCM, bottom plates sampling
xphi1 op_1 on_1 op_1 on_1 c1_1 c1_1 c2_1 c2_1 tpc_1 tnc_1 tps_1 tns_1 ap_1 an_1 sp_1 sn_1 q_1
+ lo hi hi lo  hi lo lo hi hi lo lo hi  lo hi hi lo lo hi  vdd ramp_state

* series sources at the top plates, for the charge gain
vtp_2 tps_2 tpc_2 dc 0 ac 0.5
vtn_2 tns_2 tnc_2 dc 0 ac 0.5 180
vtp_1 tps_1 tpc_1 dc 0 ac 0.5
vtn_1 tns_1 tnc_1 dc 0 ac 0.5 180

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

* The same held output as the column ADC sees it. We take its comparator's noise bandwidth as
* 1 MHz, the step rate, and integrate the output noise up to there.
noise v(op_1,on_1) vtp_1 dec 10 10k 1meg
setplot noise8
let held_adc = onoise_total

let step_noise_uv = ac1.ratio*sqrt(noise2.sample_2^2 + noise4.sample_1^2)*1e6
let held_noise_uv = noise6.held*1e6
let charge_gain = ac1.ratio
echo "charge_gain = $&charge_gain"
echo "held_noise_uv = $&held_noise_uv"
let held_adc_noise_uv = noise8.held_adc*1e6
echo "held_adc_noise_uv = $&held_adc_noise_uv"
echo "step_noise_uv = $&step_noise_uv"
.endc
.end
