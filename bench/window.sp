* ramp window: reset and auto-zero, one hold cycle, 64 steps up from vstart
.include ../netlist/ramp_top.spice
.include stimulus.inc
.include settled.inc
.option klu

* controls launched at CLK falling edges: reset cycles 0 to reset_cycles - 1, a hold cycle, 64 steps
* and a hold cycle
* The deck starts from the settled reset state of its corner (bench/settled.inc, made by make settled),
* so it needs only the 3 reset cycles of a running part. A mismatch sample at tt takes its own settled
* state, which the control block picks by the sample's seed. Any other sample starts from the nominal
* state, so its common modes move by about 10 mV to their own levels and settle with a ratio of about
* 0.7 a cycle, and it keeps 24 cycles. The crossings, whose corners the settled state does not cover,
* pass reset_cycles=24.
.param reset_cycles={MC_MM_SWITCH > 0 && settled_sample == 0 ? 24 : 3}
.csparam reset_cycles={reset_cycles}
.csparam mismatch={MC_MM_SWITCH}
VRST rst_s 0 pwl(0 {vdd} {reset_cycles*1u} {vdd} {reset_cycles*1u+1n} 0)
VAZ az_s 0 pwl(0 {vdd} {reset_cycles*1u} {vdd} {reset_cycles*1u+1n} 0)
VSTEP step_s 0 pwl(0 0 {(reset_cycles+1)*1u} 0 {(reset_cycles+1)*1u+1n} {vdd} {(reset_cycles+65)*1u} {vdd}
+ {(reset_cycles+65)*1u+1n} 0)
VUP up_s 0 {vdd}

.control
* a sample keeps its mismatch draws across alterparam and reset
if mismatch > 0
  alterparam settle_sample=$rndseed
  reset
end

save v(outp) v(outn) v(xdut.sp) v(xdut.sn) v(xdut.o1p) v(xdut.o1n)
let hold = reset_cycles
let tstop = (hold + 66)*1u
tran 1n $&tstop 0 100n
let vd = v(outp) - v(outn)
let vs = v(xdut.sp) - v(xdut.sn)

* common-mode movement over the last reset cycle, to show the start has settled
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

* A stale settled state (a circuit changed without make settled) leaves the common modes moving by
* hundreds of uV a cycle, and the window would then not start from a running part's state. A good start
* reads under 2 uV, and 24 reset cycles from the nominal state gave up to 5.5 uV.
if cm_move_uv > 20
  echo "the start has not settled, run make settled"
  quit 1
end

* summing-node offset left by the release, late in phi1 of the hold cycle
* A failed measure keeps an old value, so the offset starts out of range and is only printed once set.
let offset = 1
let th = (hold + 0.99)*1u
meas tran offset find vs at=$&th
if abs(offset) > 0.1
  echo "sum_offset_uv measure failed"
  quit 1
end
let sum_offset_uv = offset*1e6
echo "sum_offset_uv = $&sum_offset_uv"

* held level late in phi1 of the 65 cycles from the first step, in uV from the first
let tf = (hold + 1.99)*1u
meas tran first find vd at=$&tf
echo "# held differential output in uV relative to the first step cycle" > levels.txt
let index = 0
while index <= 64
  let tk = (hold + 1 + index + 0.99)*1u
  meas tran level find vd at=$&tk
  let rel = (level - first)*1e6
  echo "run $&index $&rel" >> levels.txt
  let index = index + 1
end
echo "offset 0 $&sum_offset_uv" >> levels.txt
.endc
.end
