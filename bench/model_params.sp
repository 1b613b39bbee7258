* model parameters and the first window: steps at -0.4 V, near +0.4 V and back after one release
.include ../netlist/ramp_top.spice
.include stimulus.inc
.include settled.inc
.option klu
.param vstart=-0.4

* controls launched at CLK falling edges:
* reset at -0.4 V 0 to 2, hold 3, steps 4 to 19, hold 20 and 21 while the level moves up, steps 22 to 37,
* hold 38 and 39 while it moves back, steps 40 to 51, hold 52
* The reset starts from the settled reset state of the corner (bench/settled.inc), so it needs only
* the 3 cycles of a running part. The first 16 steps are also the transistor window from -0.4 V.
VRST rst_s 0 pwl(0 {vdd} 3u {vdd} 3.001u 0)
VAZ az_s 0 pwl(0 {vdd} 3u {vdd} 3.001u 0)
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
save v(outp) v(outn) v(xdut.sp) v(xdut.sn) v(xdut.o1p) v(xdut.o1n)
tran 1n 53u 0 100n
let vd = v(outp) - v(outn)
let vs = v(xdut.sp) - v(xdut.sn)
let cm1 = (v(xdut.o1p) + v(xdut.o1n))/2
let cm2 = (v(outp) + v(outn))/2

* A failed measure keeps an old value, so every figure starts out of range and is checked once set.
echo "# common-mode movement over the last reset cycle, summing-node offset and held levels in uV" > params.txt

* common-mode movement over the last reset cycle
let cm1_a = 10
let cm1_b = 10
let cm2_a = 10
let cm2_b = 10
meas tran cm1_a find cm1 at=1.99u
meas tran cm1_b find cm1 at=2.99u
meas tran cm2_a find cm2 at=1.99u
meas tran cm2_b find cm2 at=2.99u
let moved = abs(cm1_b - cm1_a)
if abs(cm2_b - cm2_a) > moved
  let moved = abs(cm2_b - cm2_a)
end
if moved > 1
  echo "common-mode measure failed"
  quit 1
end
let moved_uv = moved*1e6
echo "settle 0 $&moved_uv" >> params.txt

* summing-node offset and held level late in phi1 of the hold cycle after the release
let offset = 1
let level = 10
meas tran offset find vs at=3.99u
meas tran level find vd at=3.99u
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
echo "offset 0 $&offset_uv" >> params.txt
echo "start 0 $&level_uv" >> params.txt

* window of the first 16 steps, held levels of cycles 4 to 20 from the first, because a measure
* keeps about seven digits, which is 0.1 uV at 0.4 V
let first = 10
meas tran first find vd at=4.99u
if abs(first) > 1
  echo "level measure failed"
  quit 1
end
let moved_uv = (vd - first)*1e6
let k = 0
while k <= 16
  let rel = 1e6
  let tk = (4 + k + 0.99)*1u
  meas tran rel find moved_uv at=$&tk
  if abs(rel) > 1e5
    echo "level measure failed"
    quit 1
  end
  echo "window $&k $&rel" >> params.txt
  let k = k + 1
end

* held levels of the last 8 steps at each level, cycles 12 to 20, 30 to 38 and 44 to 52, each in uV
* from its first, which is printed apart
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
.endc
.end
