* model parameters: steps at -0.4 V, near +0.4 V and back after one release, offsets after releases at -0.4, 0 and +0.4 V, held level
.include ../netlist/ramp_top.spice
.include stimulus.inc
.include initial.inc
.param vstart=-0.4 vstart_late=0 preset_move=74u vstart_last=0.4 preset_move_last=80u

* controls launched at CLK falling edges:
* reset at -0.4 V 0 to 23, hold 24, steps 25 to 40, hold 41 and 42 while the level moves up, steps 43 to 58,
* hold 59 and 60 while it moves back, steps 61 to 72, hold 73
* reset at 0 V 74 to 78, hold 79
* reset at +0.4 V 80 to 84, hold 85, then the clock stops high at the rise of 86
* The first reset is long for the same reason as in the window deck. The later ones start from a
* running part, which needs 3 cycles, and get 5 because the common modes still moved by 0.6 mV
* in the last of 3 after the move from -0.4 V.
.param clock_pulses=86 clock_stop=86.5u
VRST rst_s 0 pwl(0 {vdd} 24u {vdd} 24.001u 0 74u 0 74.001u {vdd} 79u {vdd} 79.001u 0
+ 80u 0 80.001u {vdd} 85u {vdd} 85.001u 0)
VAZ az_s 0 pwl(0 {vdd} 24u {vdd} 24.001u 0 74u 0 74.001u {vdd} 79u {vdd} 79.001u 0
+ 80u 0 80.001u {vdd} 85u {vdd} 85.001u 0)
VSTEP step_s 0 pwl(0 0 25u 0 25.001u {vdd} 41u {vdd} 41.001u 0 43u 0 43.001u {vdd} 59u {vdd} 59.001u 0
+ 61u 0 61.001u {vdd} 73u {vdd} 73.001u 0)
VUP up_s 0 {vdd}

* Level moves without a release: model_bench.py places a current source on each summing node inside
* ramp_top, which takes move_charge off SP and puts it on SN from move_up for move_time, and the other
* way from move_down. The amplifier holds the summing nodes, so the charge lands on CF and the output
* moves by about 2 move_charge / CF, from -0.4 V to about +0.37 V and back, while the release offset
* stays that of -0.4 V. After each move the step settles over 4 to 10 cycles, and after the release
* it keeps rising for about 40 cycles, so only the last 8 steps at each level count, and the two
* levels at -0.4 V, before and after, take out a drift that goes on at the same rate.
.param move_up=42.1u move_down=60.1u move_time=1.8u move_charge=3.2p

.control
save v(outp) v(outn) v(xdut.sp) v(xdut.sn)
tran 1n 107u 0 100n
let vd = v(outp) - v(outn)
let vs = v(xdut.sp) - v(xdut.sn)

* A failed measure keeps an old value, so every figure starts out of range and is checked once set.
echo "# summing-node offsets and held levels in uV" > params.txt

* summing-node offset and held level late in phi1 of each hold cycle after a release
let hold_cycles = vector(3)
let hold_cycles[0] = 24
let hold_cycles[1] = 79
let hold_cycles[2] = 85
let index = 0
while index < 3
  let offset = 1
  let level = 10
  let tk = (hold_cycles[index] + 0.99)*1u
  meas tran offset find vs at=$&tk
  meas tran level find vd at=$&tk
  if abs(offset) > 0.1
    echo "offset measure failed"
    quit 1
  end
  if abs(level) > 1
    echo "level measure failed"
    quit 1
  end
  let offset_uv = offset*1e6
  let level_uv = level*1e6
  echo "offset $&index $&offset_uv" >> params.txt
  echo "start $&index $&level_uv" >> params.txt
  let index = index + 1
end

* held levels of the last 8 steps at each level, cycles 33 to 41, 51 to 59 and 65 to 73, each in uV
* from its first, which is printed apart. Each is measured on the difference, because a measure
* keeps about seven digits, which is 0.1 uV at 0.4 V.
let first_cycles = vector(3)
let first_cycles[0] = 33
let first_cycles[1] = 51
let first_cycles[2] = 65
let window = 0
while window < 3
  let first = 10
  let tk = (first_cycles[window] + 0.99)*1u
  meas tran first find vd at=$&tk
  if abs(first) > 1
    echo "level measure failed"
    quit 1
  end
  let first_uv = first*1e6
  echo "level $&window $&first_uv" >> params.txt
  let moved_uv = (vd - first)*1e6
  let k = 0
  while k <= 8
    let rel = 1e6
    let tk = (first_cycles[window] + k + 0.99)*1u
    meas tran rel find moved_uv at=$&tk
    if abs(rel) > 1e5
      echo "level measure failed"
      quit 1
    end
    if window eq 0
      echo "low $&k $&rel" >> params.txt
    end
    if window eq 1
      echo "high $&k $&rel" >> params.txt
    end
    if window eq 2
      echo "back $&k $&rel" >> params.txt
    end
    let k = k + 1
  end
  let window = window + 1
end

* held level with the clock stopped high, at 86.99 us and 106.99 us
let first = 10
meas tran first find vd at=86.99u
let moved_uv = (vd - first)*1e6
let drift = 1e6
meas tran drift find moved_uv at=106.99u
if abs(first) > 1
  echo "hold measure failed"
  quit 1
end
if abs(drift) > 1e5
  echo "hold measure failed"
  quit 1
end
echo "stopped 0 0" >> params.txt
echo "stopped 1 $&drift" >> params.txt
.endc
.end
