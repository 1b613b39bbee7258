* model parameters: steps at -0.4 V, near +0.4 V and back after one release, offsets after releases at -0.4, 0 and +0.4 V, held level
.include ../netlist/ramp_top.spice
.include stimulus.inc
.include settled.inc
.option klu
.param vstart=-0.4 vstart_late=0 preset_move=53u vstart_last=0.4 preset_move_last=59u

* controls launched at CLK falling edges:
* reset at -0.4 V 0 to 2, hold 3, steps 4 to 19, hold 20 and 21 while the level moves up, steps 22 to 37,
* hold 38 and 39 while it moves back, steps 40 to 51, hold 52
* reset at 0 V 53 to 57, hold 58
* reset at +0.4 V 59 to 63, hold 64, then the clock stops high at the rise of 65
* The first reset starts from the settled reset state of the corner (bench/settled.inc), so it needs
* only the 3 cycles of a running part. The later ones get 5 because the common modes still moved by
* 0.6 mV in the last of 3 after the move from -0.4 V.
.param clock_pulses=65 clock_stop=65.5u
VRST rst_s 0 pwl(0 {vdd} 3u {vdd} 3.001u 0 53u 0 53.001u {vdd} 58u {vdd} 58.001u 0
+ 59u 0 59.001u {vdd} 64u {vdd} 64.001u 0)
VAZ az_s 0 pwl(0 {vdd} 3u {vdd} 3.001u 0 53u 0 53.001u {vdd} 58u {vdd} 58.001u 0
+ 59u 0 59.001u {vdd} 64u {vdd} 64.001u 0)
VSTEP step_s 0 pwl(0 0 4u 0 4.001u {vdd} 20u {vdd} 20.001u 0 22u 0 22.001u {vdd} 38u {vdd} 38.001u 0
+ 40u 0 40.001u {vdd} 52u {vdd} 52.001u 0)
VUP up_s 0 {vdd}

* Level moves without a release: model_bench.py places a current source on each summing node inside
* ramp_top, which takes move_charge off SP and puts it on SN from move_up for move_time, and the other
* way from move_down. The amplifier holds the summing nodes, so the charge lands on CF and the output
* moves by about 2 move_charge / CF, from -0.4 V to about +0.37 V and back, while the release offset
* stays that of -0.4 V. After each move the step settles over 4 to 10 cycles, and after the release
* it keeps rising for about 40 cycles, so only the last 8 steps at each level count, and the two
* levels at -0.4 V, before and after, take out a drift that goes on at the same rate.
.param move_up=21.1u move_down=39.1u move_time=1.8u move_charge=3.2p

.control
save v(outp) v(outn) v(xdut.sp) v(xdut.sn)
tran 1n 86u 0 100n
let vd = v(outp) - v(outn)
let vs = v(xdut.sp) - v(xdut.sn)

* A failed measure keeps an old value, so every figure starts out of range and is checked once set.
echo "# summing-node offsets and held levels in uV" > params.txt

* summing-node offset and held level late in phi1 of each hold cycle after a release
let hold_cycles = vector(3)
let hold_cycles[0] = 3
let hold_cycles[1] = 58
let hold_cycles[2] = 64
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

* held levels of the last 8 steps at each level, cycles 12 to 20, 30 to 38 and 44 to 52, each in uV
* from its first, which is printed apart. Each is measured on the difference, because a measure
* keeps about seven digits, which is 0.1 uV at 0.4 V.
let first_cycles = vector(3)
let first_cycles[0] = 12
let first_cycles[1] = 30
let first_cycles[2] = 44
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

* held level with the clock stopped high, at 65.99 us and 85.99 us
let first = 10
meas tran first find vd at=65.99u
let moved_uv = (vd - first)*1e6
let drift = 1e6
meas tran drift find moved_uv at=85.99u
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
