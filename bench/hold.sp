* ramp hold: RST with AZ low and STEP high, four steps, then the clock stops high for 100 us
.include ../netlist/ramp_top.spice
.include stimulus.inc
.include initial.inc
.param vstart=0.4

* the clock stops high at the rise of cycle 7
.param clock_pulses=7 clock_stop=7.5u

* RST alone in cycles 0 to 2, with AZ low and STEP high all along
VRST rst_s 0 pwl(0 {vdd} 3u {vdd} 3.001u 0)
VAZ az_s 0 0
VSTEP step_s 0 {vdd}
VUP up_s 0 {vdd}

.control
save v(outp) v(outn) v(prep_s) v(pren_s)
tran 1n 108u 0 100n
let vd = v(outp) - v(outn)

* RST must have preset the output to vstart whatever AZ and STEP said
meas tran start find vd at=3.99u
let preset = v(prep_s) - v(pren_s)
meas tran target find preset at=3.99u
let preset_error_uv = (start - target)*1e6
echo "preset_error_uv = $&preset_error_uv"

* steps taken before the clock stops, then the droop of the held level
meas tran last find vd at=7.99u
let steps_uv = (last - start)*1e6
echo "steps_uv = $&steps_uv"
meas tran late find vd at=107.99u
let droop_uv_per_ms = (late - last)*1e6/100e-3
echo "droop_uv_per_ms = $&droop_uv_per_ms"
.endc
.end
