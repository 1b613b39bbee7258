* ramp refresh: reset and auto-zero at vstart, 4 steps up, a 2-cycle auto-zero refresh, 8 steps up
.include ../netlist/ramp_top.spice
.include stimulus.inc
.include initial.inc

* controls launched at CLK falling edges: reset 0 to 2, hold 3, steps 4 to 7, hold 8, refresh 9 and 10,
* hold 11, steps 12 to 19, hold 20
VRST rst_s 0 pwl(0 {vdd} 3u {vdd} 3.001u 0)
VAZ az_s 0 pwl(0 {vdd} 3u {vdd} 3.001u 0 9u 0 9.001u {vdd} 11u {vdd} 11.001u 0)
VSTEP step_s 0 pwl(0 0 4u 0 4.001u {vdd} 8u {vdd} 8.001u 0 12u 0 12.001u {vdd} 20u {vdd} 20.001u 0)
VUP up_s 0 {vdd}

.control
save v(outp) v(outn) v(xdut.sp) v(xdut.sn)
tran 1n 21u 0 100n
let vd = v(outp) - v(outn)
let vs = v(xdut.sp) - v(xdut.sn)

* summing-node offset left by the refresh, late in phi1 of the hold cycle after it
* A failed measure keeps an old value, so the offset starts out of range and is only printed once set.
let offset = 1
meas tran offset find vs at=11.99u
if abs(offset) > 0.1
  echo "sum_offset_uv measure failed"
  quit 1
end
let sum_offset_uv = offset*1e6
echo "sum_offset_uv = $&sum_offset_uv"

* held level late in phi1 of cycles 12 to 20, in uV from the first
meas tran first find vd at=12.99u
echo "# held differential output in uV relative to cycle 12" > levels.txt
let k = 12
while k <= 20
  let tk = (k + 0.99)*1u
  meas tran level find vd at=$&tk
  let rel = (level - first)*1e6
  let index = k - 12
  echo "after $&index $&rel" >> levels.txt
  let k = k + 1
end
.endc
.end
