* ramp window into 16 column samplers: reset and auto-zero, one hold cycle, 64 steps up from vstart
.include ../netlist/ramp_top.spice
.include sources.inc
.include column_sampler.inc
.include settled.inc
.option klu

* ramp controls as in the window deck, from the settled reset state of the corner
.param reset_cycles=3
.csparam reset_cycles={reset_cycles}
VRST rst_s 0 pwl(0 {vdd} {reset_cycles*1u} {vdd} {reset_cycles*1u+1n} 0)
VAZ az_s 0 pwl(0 {vdd} {reset_cycles*1u} {vdd} {reset_cycles*1u+1n} 0)
VSTEP step_s 0 pwl(0 0 {(reset_cycles+1)*1u} 0 {(reset_cycles+1)*1u+1n} {vdd} {(reset_cycles+65)*1u} {vdd}
+ {(reset_cycles+65)*1u+1n} 0)
VUP up_s 0 {vdd}

* column controls
* Each column samples from 250 ns after the CLK rise to the CLK fall, and resets to VCM from 5 ns
* after the fall to the next rise.
VSAMPLE sample_s 0 pulse(0 {vdd} 0.75u 1n 1n 249n 1u)
VSAMPLEB sampleb_s 0 pulse({vdd} 0 0.75u 1n 1n 249n 1u)
VCRESET creset_s 0 pulse({vdd} 0 0.5u 1n 1n 504n 1u)
VCRESETB cresetb_s 0 pulse(0 {vdd} 0.5u 1n 1n 504n 1u)
XBSAMPLE sample_s vss vss vddb vddb sample sky130_fd_sc_hd__buf_2
XBSAMPLEB sampleb_s vss vss vddb vddb sampleb sky130_fd_sc_hd__buf_2
XBCRESET creset_s vss vss vddb vddb creset sky130_fd_sc_hd__buf_2
XBCRESETB cresetb_s vss vss vddb vddb cresetb sky130_fd_sc_hd__buf_2

* The columns reset to their own VCM line, so the charge they dump there does not reach the ramp's VCM pin.
RVCMC vcm_s vcmc 200

* 16 columns in place of the 2 pF on each output
XCOL0 outp outn vcmc sample sampleb creset cresetb vddb vss column_sampler
XCOL1 outp outn vcmc sample sampleb creset cresetb vddb vss column_sampler
XCOL2 outp outn vcmc sample sampleb creset cresetb vddb vss column_sampler
XCOL3 outp outn vcmc sample sampleb creset cresetb vddb vss column_sampler
XCOL4 outp outn vcmc sample sampleb creset cresetb vddb vss column_sampler
XCOL5 outp outn vcmc sample sampleb creset cresetb vddb vss column_sampler
XCOL6 outp outn vcmc sample sampleb creset cresetb vddb vss column_sampler
XCOL7 outp outn vcmc sample sampleb creset cresetb vddb vss column_sampler
XCOL8 outp outn vcmc sample sampleb creset cresetb vddb vss column_sampler
XCOL9 outp outn vcmc sample sampleb creset cresetb vddb vss column_sampler
XCOL10 outp outn vcmc sample sampleb creset cresetb vddb vss column_sampler
XCOL11 outp outn vcmc sample sampleb creset cresetb vddb vss column_sampler
XCOL12 outp outn vcmc sample sampleb creset cresetb vddb vss column_sampler
XCOL13 outp outn vcmc sample sampleb creset cresetb vddb vss column_sampler
XCOL14 outp outn vcmc sample sampleb creset cresetb vddb vss column_sampler
XCOL15 outp outn vcmc sample sampleb creset cresetb vddb vss column_sampler

.control
save v(outp) v(outn) v(xdut.sp) v(xdut.sn) v(xdut.o1p) v(xdut.o1n)
save v(xcol0.hp) v(xcol0.hn) v(xcol1.hp) v(xcol1.hn) v(xcol2.hp) v(xcol2.hn) v(xcol3.hp) v(xcol3.hn)
save v(xcol4.hp) v(xcol4.hn) v(xcol5.hp) v(xcol5.hn) v(xcol6.hp) v(xcol6.hn) v(xcol7.hp) v(xcol7.hn)
save v(xcol8.hp) v(xcol8.hn) v(xcol9.hp) v(xcol9.hn) v(xcol10.hp) v(xcol10.hn) v(xcol11.hp) v(xcol11.hn)
save v(xcol12.hp) v(xcol12.hn) v(xcol13.hp) v(xcol13.hn) v(xcol14.hp) v(xcol14.hn) v(xcol15.hp) v(xcol15.hn)
let hold = reset_cycles
let tstop = (hold + 66)*1u
tran 1n $&tstop 0 100n
let vd = v(outp) - v(outn)
let vs = v(xdut.sp) - v(xdut.sn)

* common-mode movement over the last reset cycle
let cm1 = (v(xdut.o1p) + v(xdut.o1n))/2
let cm2 = (v(outp) + v(outn))/2
let ta = (hold - 2 + 0.99)*1u
let tb = (hold - 1 + 0.99)*1u
meas tran cm1_a find cm1 at=$&ta
meas tran cm1_b find cm1 at=$&tb
meas tran cm2_a find cm2 at=$&ta
meas tran cm2_b find cm2 at=$&tb
let cm_move_uv = abs(cm1_b - cm1_a)*1e6
if abs(cm2_b - cm2_a)*1e6 > cm_move_uv
  let cm_move_uv = abs(cm2_b - cm2_a)*1e6
end
echo "cm_move_uv = $&cm_move_uv"
if cm_move_uv > 20
  echo "the start has not settled, run make settled"
  quit 1
end

* summing-node offset left by the release
let offset = 1
let th = (hold + 0.99)*1u
meas tran offset find vs at=$&th
if abs(offset) > 0.1
  echo "sum_offset_uv measure failed"
  quit 1
end
let sum_offset_uv = offset*1e6
echo "sum_offset_uv = $&sum_offset_uv"

* differential charge of each column
let column0 = v(xcol0.hp) - v(xcol0.hn)
let column1 = v(xcol1.hp) - v(xcol1.hn)
let column2 = v(xcol2.hp) - v(xcol2.hn)
let column3 = v(xcol3.hp) - v(xcol3.hn)
let column4 = v(xcol4.hp) - v(xcol4.hn)
let column5 = v(xcol5.hp) - v(xcol5.hn)
let column6 = v(xcol6.hp) - v(xcol6.hn)
let column7 = v(xcol7.hp) - v(xcol7.hn)
let column8 = v(xcol8.hp) - v(xcol8.hn)
let column9 = v(xcol9.hp) - v(xcol9.hn)
let column10 = v(xcol10.hp) - v(xcol10.hn)
let column11 = v(xcol11.hp) - v(xcol11.hn)
let column12 = v(xcol12.hp) - v(xcol12.hn)
let column13 = v(xcol13.hp) - v(xcol13.hn)
let column14 = v(xcol14.hp) - v(xcol14.hn)
let column15 = v(xcol15.hp) - v(xcol15.hn)

* For each of the 65 levels from the first step: the held level late in phi1 (as the window deck
* reads it), the held level 1 ns before the samplers close, and what each column holds 1 ns before
* its gate starts to open, all in uV from the first held level. A failed measure keeps an old value,
* so each starts out of range.
let tf = (hold + 1.99)*1u
meas tran first find vd at=$&tf
echo "# held differential output and column charge in uV relative to the first step cycle" > levels.txt
let index = 0
while index <= 64
  let cycle = (hold + 1 + index)*1u
  let tk = cycle + 0.99u
  let level = 1e3
  meas tran level find vd at=$&tk
  let rel = (level - first)*1e6
  echo "run $&index $&rel" >> levels.txt
  let tk = cycle + 0.749u
  let level = 1e3
  meas tran level find vd at=$&tk
  let rel = (level - first)*1e6
  echo "ahead $&index $&rel" >> levels.txt
  let tk = cycle + 0.999u
  foreach column column0 column1 column2 column3 column4 column5 column6 column7 column8 column9 column10 column11 column12 column13 column14 column15
    let held = 1e3
    meas tran held find $column at=$&tk
    let rel = (held - first)*1e6
    echo "$column $&index $&rel" >> levels.txt
  end
  let index = index + 1
end
echo "offset 0 $&sum_offset_uv" >> levels.txt
.endc
.end
