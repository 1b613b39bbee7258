* ramp_ctrl in Icarus, driving RST, AZ, STEP and UP from a bench quantizer on OUTP - OUTN
* The quantizer's code is 32 steps of 273 uV wide, and code 512 starts 0.75 step below 0 V, so
* a run from a 0 V preset goes up about 33 steps and down about 35 with one step in flight.
* The deck sets ctrl_release, where the controller's reset is released.
.param code_width={32*273u} code_low={-512*code_width - 0.75*273u}

VRSTN rstn_s 0 pwl(0 0 {ctrl_release} 0 {ctrl_release+1n} {vdd})

* bench quantizer, standing in for the column ADC
.func codebit(c, i) {floor(c/pow(2, i)) - 2*floor(c/pow(2, i + 1))}
BCODE code 0 V = max(0, min(1023, floor((v(outp) - v(outn) - code_low)/code_width)))
BQ9 q9 0 V = {vdd}*codebit(v(code), 9)
BQ8 q8 0 V = {vdd}*codebit(v(code), 8)
BQ7 q7 0 V = {vdd}*codebit(v(code), 7)
BQ6 q6 0 V = {vdd}*codebit(v(code), 6)
BQ5 q5 0 V = {vdd}*codebit(v(code), 5)
BQ4 q4 0 V = {vdd}*codebit(v(code), 4)
BQ3 q3 0 V = {vdd}*codebit(v(code), 3)
BQ2 q2 0 V = {vdd}*codebit(v(code), 2)
BQ1 q1 0 V = {vdd}*codebit(v(code), 1)
BQ0 q0 0 V = {vdd}*codebit(v(code), 0)

* one input and one output vector, most significant bit first
ACTRLIN [clk_s rstn_s q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] [dclk drstn d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] ctrl_in
.model ctrl_in adc_bridge(in_low={vdd/2} in_high={vdd/2})
ACTRL [dclk drstn d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] [drst daz dstep dup] ctrl_model
.model ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/ctrl_cosim.vvp"]
ACTRLOUT [drst daz dstep dup] [rst_s az_s step_s up_s] ctrl_out
.model ctrl_out dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
