* ramp window: reset and auto-zero, one hold cycle, 64 steps up from vstart
.include ../netlist/ramp_top.spice
.include stimulus.inc
.include initial.inc

* controls launched at CLK falling edges: reset cycles 0 to 11, hold 12, steps 13 to 76, hold 77
* The deck starts from estimated levels, not settled ones, so RST and AZ stay high for 12 cycles
* where a running part needs 3. With 3, a mismatch sample whose output common mode started 25 mV
* off drifted its first steps by 0.8 % while the second-stage CMFB caught up.
VRST rst_s 0 pwl(0 {vdd} 12u {vdd} 12.001u 0)
VAZ az_s 0 pwl(0 {vdd} 12u {vdd} 12.001u 0)
VSTEP step_s 0 pwl(0 0 13u 0 13.001u {vdd} 77u {vdd} 77.001u 0)
VUP up_s 0 {vdd}

.control
save v(outp) v(outn) v(xdut.sp) v(xdut.sn) v(xdut.o1p) v(xdut.o1n)
tran 1n 78u 0 100n
let vd = v(outp) - v(outn)
let vs = v(xdut.sp) - v(xdut.sn)

* common-mode movement over the last reset cycle, to show the start has settled
let cm1 = (v(xdut.o1p) + v(xdut.o1n))/2
let cm2 = (v(outp) + v(outn))/2
meas tran cm1_a find cm1 at=10.99u
meas tran cm1_b find cm1 at=11.99u
meas tran cm2_a find cm2 at=10.99u
meas tran cm2_b find cm2 at=11.99u
let cm_move_uv = abs(cm1_b - cm1_a)*1e6
if abs(cm2_b - cm2_a)*1e6 > cm_move_uv
  let cm_move_uv = abs(cm2_b - cm2_a)*1e6
end
echo "cm_move_uv = $&cm_move_uv"

* summing-node offset left by the release, late in phi1 of the hold cycle
* A failed measure keeps an old value, so the offset starts out of range and is only printed once set.
let offset = 1
meas tran offset find vs at=12.99u
if abs(offset) > 0.1
  echo "sum_offset_uv measure failed"
  quit 1
end
let sum_offset_uv = offset*1e6
echo "sum_offset_uv = $&sum_offset_uv"

* held level late in phi1 of cycles 13 to 77, in uV from the first
meas tran first find vd at=13.99u
echo "# held differential output in uV relative to cycle 13" > levels.txt
let k = 13
while k <= 77
  let tk = (k + 0.99)*1u
  meas tran level find vd at=$&tk
  let rel = (level - first)*1e6
  let index = k - 13
  echo "run $&index $&rel" >> levels.txt
  let k = k + 1
end
echo "offset 0 $&sum_offset_uv" >> levels.txt
.endc
.end
