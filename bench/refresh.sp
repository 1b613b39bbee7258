* ramp refresh: starts and auto-zero refreshes at -0.4 and +0.4 V, then 8 steps up
.include ../netlist/ramp_top.spice
.include stimulus.inc
.include initial.inc
.param vstart=-0.4 vstart_late=0.4 preset_move=16u

* controls launched at CLK falling edges: reset at -0.4 V 0 to 11, hold 12, refresh 13 and 14, hold 15,
* reset at +0.4 V 16 to 18, hold 19, refresh 20 and 21, hold 22, steps 23 to 30, hold 31
VRST rst_s 0 pwl(0 {vdd} 12u {vdd} 12.001u 0 16u 0 16.001u {vdd} 19u {vdd} 19.001u 0)
VAZ az_s 0 pwl(0 {vdd} 12u {vdd} 12.001u 0 13u 0 13.001u {vdd} 15u {vdd} 15.001u 0
+ 16u 0 16.001u {vdd} 19u {vdd} 19.001u 0 20u 0 20.001u {vdd} 22u {vdd} 22.001u 0)
VSTEP step_s 0 pwl(0 0 23u 0 23.001u {vdd} 31u {vdd} 31.001u 0)
VUP up_s 0 {vdd}

.control
save v(outp) v(outn) v(xdut.sp) v(xdut.sn)
tran 1n 32u 0 100n
let vd = v(outp) - v(outn)
let vs = v(xdut.sp) - v(xdut.sn)

* summing-node offset late in phi1 of each hold cycle after a release
* A failed measure keeps an old value, so each offset starts out of range and is only printed once set.
let start_low = 1
let refresh_low = 1
let start_high = 1
let refresh_high = 1
meas tran start_low find vs at=12.99u
meas tran refresh_low find vs at=15.99u
meas tran start_high find vs at=19.99u
meas tran refresh_high find vs at=22.99u
let offsets = vector(4)
let offsets[0] = start_low
let offsets[1] = refresh_low
let offsets[2] = start_high
let offsets[3] = refresh_high
if maximum(abs(offsets)) > 0.1
  echo "offset measure failed"
  quit 1
end
let offsets = offsets*1e6
let start_low_offset_uv = offsets[0]
let refresh_low_offset_uv = offsets[1]
let start_high_offset_uv = offsets[2]
let refresh_high_offset_uv = offsets[3]
let offset_spread_uv = maximum(offsets) - minimum(offsets)
echo "start_low_offset_uv = $&start_low_offset_uv"
echo "refresh_low_offset_uv = $&refresh_low_offset_uv"
echo "start_high_offset_uv = $&start_high_offset_uv"
echo "refresh_high_offset_uv = $&refresh_high_offset_uv"
echo "offset_spread_uv = $&offset_spread_uv"

* held level late in phi1 of cycles 23 to 31, in uV from the first
meas tran first find vd at=23.99u
echo "# held differential output in uV relative to cycle 23" > levels.txt
let k = 23
while k <= 31
  let tk = (k + 0.99)*1u
  meas tran level find vd at=$&tk
  let rel = (level - first)*1e6
  let index = k - 23
  echo "after $&index $&rel" >> levels.txt
  let k = k + 1
end
.endc
.end
