* ramp window: reset and auto-zero, one hold cycle, 64 steps up from vstart
.include ../netlist/ramp_top.spice
.include stimulus.inc
.include initial.inc

* controls launched at CLK falling edges: reset cycles 0 to 23, hold 24, steps 25 to 88, hold 89
* The deck starts from estimated levels, not settled ones, so RST and AZ stay high for 24 cycles
* where a running part needs 3. With 3, a mismatch sample whose output common mode started 25 mV
* off drifted its first steps by 0.8 % while the second-stage CMFB caught up, and at ss with res and
* cap low the outputs start at a rail and the common modes take about 20 cycles.
VRST rst_s 0 pwl(0 {vdd} 24u {vdd} 24.001u 0)
VAZ az_s 0 pwl(0 {vdd} 24u {vdd} 24.001u 0)
VSTEP step_s 0 pwl(0 0 25u 0 25.001u {vdd} 89u {vdd} 89.001u 0)
VUP up_s 0 {vdd}

.control
save v(outp) v(outn) v(xdut.sp) v(xdut.sn) v(xdut.o1p) v(xdut.o1n)
tran 1n 90u 0 100n
let vd = v(outp) - v(outn)
let vs = v(xdut.sp) - v(xdut.sn)

* common-mode movement over the last reset cycle, to show the start has settled
let cm1 = (v(xdut.o1p) + v(xdut.o1n))/2
let cm2 = (v(outp) + v(outn))/2
meas tran cm1_a find cm1 at=22.99u
meas tran cm1_b find cm1 at=23.99u
meas tran cm2_a find cm2 at=22.99u
meas tran cm2_b find cm2 at=23.99u
let cm_move_uv = abs(cm1_b - cm1_a)*1e6
if abs(cm2_b - cm2_a)*1e6 > cm_move_uv
  let cm_move_uv = abs(cm2_b - cm2_a)*1e6
end
echo "cm_move_uv = $&cm_move_uv"

* summing-node offset left by the release, late in phi1 of the hold cycle
* A failed measure keeps an old value, so the offset starts out of range and is only printed once set.
let offset = 1
meas tran offset find vs at=24.99u
if abs(offset) > 0.1
  echo "sum_offset_uv measure failed"
  quit 1
end
let sum_offset_uv = offset*1e6
echo "sum_offset_uv = $&sum_offset_uv"

* held level late in phi1 of cycles 25 to 89, in uV from the first
meas tran first find vd at=25.99u
echo "# held differential output in uV relative to cycle 25" > levels.txt
let k = 25
while k <= 89
  let tk = (k + 0.99)*1u
  meas tran level find vd at=$&tk
  let rel = (level - first)*1e6
  let index = k - 25
  echo "run $&index $&rel" >> levels.txt
  let k = k + 1
end
echo "offset 0 $&sum_offset_uv" >> levels.txt
.endc
.end
