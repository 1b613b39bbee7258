* model parameters: steps at -0.4 V, near +0.4 V and back after one release, offsets after releases at -0.4, 0 and +0.4 V, held level
.include ../netlist/ramp_top.spice
.include stimulus.inc
.include settled.inc
.option klu
.param vstart=-0.4 vstart_late=0 preset_move=58u vstart_last=0.4 preset_move_last=64u

* controls launched at CLK falling edges:
* reset at -0.4 V 0 to 7, hold 8, steps 9 to 24, hold 25 and 26 while the level moves up, steps 27 to 42,
* hold 43 and 44 while it moves back, steps 45 to 56, hold 57
* reset at 0 V 58 to 62, hold 63
* reset at +0.4 V 64 to 68, hold 69, then the clock stops high at the rise of 70
* The first reset starts from the settled state and is as long as the window deck's. The later ones
* start from a running part, which needs 3 cycles, and get 5 because the common modes still moved by
* 0.6 mV in the last of 3 after the move from -0.4 V.
.param clock_pulses=70 clock_stop=70.5u
VRST rst_s 0 pwl(0 {vdd} 8u {vdd} 8.001u 0 58u 0 58.001u {vdd} 63u {vdd} 63.001u 0
+ 64u 0 64.001u {vdd} 69u {vdd} 69.001u 0)
VAZ az_s 0 pwl(0 {vdd} 8u {vdd} 8.001u 0 58u 0 58.001u {vdd} 63u {vdd} 63.001u 0
+ 64u 0 64.001u {vdd} 69u {vdd} 69.001u 0)
VSTEP step_s 0 pwl(0 0 9u 0 9.001u {vdd} 25u {vdd} 25.001u 0 27u 0 27.001u {vdd} 43u {vdd} 43.001u 0
+ 45u 0 45.001u {vdd} 57u {vdd} 57.001u 0)
VUP up_s 0 {vdd}

* Level moves without a release: model_bench.py places a current source on each summing node inside
* ramp_top, which takes move_charge off SP and puts it on SN from move_up for move_time, and the other
* way from move_down. The amplifier holds the summing nodes, so the charge lands on CF and the output
* moves by about 2 move_charge / CF, from -0.4 V to about +0.37 V and back, while the release offset
* stays that of -0.4 V. After each move the step settles over 4 to 10 cycles, and after the release
* it keeps rising for about 40 cycles, so only the last 8 steps at each level count, and the two
* levels at -0.4 V, before and after, take out a drift that goes on at the same rate.
.param move_up=26.1u move_down=44.1u move_time=1.8u move_charge=3.2p

.control
save v(outp) v(outn) v(xdut.sp) v(xdut.sn)
tran 1n 91u 0 100n
let vd = v(outp) - v(outn)
let vs = v(xdut.sp) - v(xdut.sn)

* A failed measure keeps an old value, so every figure starts out of range and is checked once set.
echo "# summing-node offsets and held levels in uV" > params.txt

* summing-node offset and held level late in phi1 of each hold cycle after a release
let hold_cycles = vector(3)
let hold_cycles[0] = 8
let hold_cycles[1] = 63
let hold_cycles[2] = 69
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

* held levels of the last 8 steps at each level, cycles 17 to 25, 35 to 43 and 49 to 57, each in uV
* from its first, which is printed apart. Each is measured on the difference, because a measure
* keeps about seven digits, which is 0.1 uV at 0.4 V.
let first_cycles = vector(3)
let first_cycles[0] = 17
let first_cycles[1] = 35
let first_cycles[2] = 49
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

* held level with the clock stopped high, at 70.99 us and 90.99 us
let first = 10
meas tran first find vd at=70.99u
let moved_uv = (vd - first)*1e6
let drift = 1e6
meas tran drift find moved_uv at=90.99u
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
