* ramp window: reset and auto-zero, one hold cycle, 64 steps up from vstart
.include ../netlist/ramp_top.spice
.include stimulus.inc
.include initial.inc

* controls launched at CLK falling edges: reset cycles 0 to 2, hold 3, steps 4 to 67, hold 68
VRST rst_s 0 pwl(0 {vdd} 3u {vdd} 3.001u 0)
VAZ az_s 0 pwl(0 {vdd} 3u {vdd} 3.001u 0)
VSTEP step_s 0 pwl(0 0 4u 0 4.001u {vdd} 68u {vdd} 68.001u 0)
VUP up_s 0 {vdd}

.control
save v(outp) v(outn) v(xdut.sp) v(xdut.sn)
tran 1n 69u 0 100n
let vd = v(outp) - v(outn)
let vs = v(xdut.sp) - v(xdut.sn)

* summing-node offset left by the release, late in phi1 of the hold cycle
* A failed measure keeps an old value, so the offset starts out of range and is only printed once set.
let offset = 1
meas tran offset find vs at=3.99u
if abs(offset) > 0.1
  echo "sum_offset_uv measure failed"
  quit 1
end
let sum_offset_uv = offset*1e6
echo "sum_offset_uv = $&sum_offset_uv"

* held level late in phi1 of cycles 4 to 68, in uV from the first
meas tran first find vd at=4.99u
echo "# held differential output in uV relative to cycle 4" > levels.txt
let k = 4
while k <= 68
  let tk = (k + 0.99)*1u
  meas tran level find vd at=$&tk
  let rel = (level - first)*1e6
  let index = k - 4
  echo "run $&index $&rel" >> levels.txt
  let k = k + 1
end
echo "offset 0 $&sum_offset_uv" >> levels.txt
.endc
.end
