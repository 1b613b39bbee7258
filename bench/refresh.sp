* ramp refresh: starts and auto-zero refreshes at -0.4 and +0.4 V, then 8 steps up
.include ../netlist/ramp_top.spice
.include stimulus.inc
.include initial.inc
.param vstart=-0.4 vstart_late=0.4 preset_move=28u

* controls launched at CLK falling edges: reset at -0.4 V 0 to 23 (long, as in the window deck), hold 24,
* refresh 25 and 26, hold 27, reset at +0.4 V 28 to 30, hold 31, refresh 32 and 33, hold 34, steps 35 to 42,
* hold 43
VRST rst_s 0 pwl(0 {vdd} 24u {vdd} 24.001u 0 28u 0 28.001u {vdd} 31u {vdd} 31.001u 0)
VAZ az_s 0 pwl(0 {vdd} 24u {vdd} 24.001u 0 25u 0 25.001u {vdd} 27u {vdd} 27.001u 0
+ 28u 0 28.001u {vdd} 31u {vdd} 31.001u 0 32u 0 32.001u {vdd} 34u {vdd} 34.001u 0)
VSTEP step_s 0 pwl(0 0 35u 0 35.001u {vdd} 43u {vdd} 43.001u 0)
VUP up_s 0 {vdd}

.control
save v(outp) v(outn) v(xdut.sp) v(xdut.sn)
tran 1n 44u 0 100n
let vd = v(outp) - v(outn)
let vs = v(xdut.sp) - v(xdut.sn)

* summing-node offset late in phi1 of each hold cycle after a release
* A failed measure keeps an old value, so each offset starts out of range and is only printed once set.
let start_low = 1
let refresh_low = 1
let start_high = 1
let refresh_high = 1
meas tran start_low find vs at=24.99u
meas tran refresh_low find vs at=27.99u
meas tran start_high find vs at=31.99u
meas tran refresh_high find vs at=34.99u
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

* held level late in phi1 of cycles 35 to 43, in uV from the first
meas tran first find vd at=35.99u
echo "# held differential output in uV relative to cycle 35" > levels.txt
let k = 35
while k <= 43
  let tk = (k + 0.99)*1u
  meas tran level find vd at=$&tk
  let rel = (level - first)*1e6
  let index = k - 35
  echo "after $&index $&rel" >> levels.txt
  let k = k + 1
end
.endc
.end
