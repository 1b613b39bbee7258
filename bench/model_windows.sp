* model comparison and release parameters: windows of 16 steps from 0 and +0.4 V, then the held level
.include ../netlist/ramp_top.spice
.include stimulus.inc
.include settled.inc
.option klu
.param vstart=0 vstart_late=0.4 preset_move=21u

* controls launched at CLK falling edges:
* reset at 0 V 0 to 2, hold 3, steps 4 to 19, hold 20
* reset at +0.4 V 21 to 26, hold 27, steps 28 to 43, hold 44, then the clock stops high at the rise of 45
* The first reset starts from the settled reset state of the corner (bench/settled.inc), so it needs
* only the 3 cycles of a running part. The second gets 6. The common modes still moved by 0.6 mV in
* the last of 3 and by 27 uV in the last of 5 (tt), and by 16 uV in the last of 6.
.param clock_pulses=45 clock_stop=45.5u
VRST rst_s 0 pwl(0 {vdd} 3u {vdd} 3.001u 0 21u 0 21.001u {vdd} 27u {vdd} 27.001u 0)
VAZ az_s 0 pwl(0 {vdd} 3u {vdd} 3.001u 0 21u 0 21.001u {vdd} 27u {vdd} 27.001u 0)
VSTEP step_s 0 pwl(0 0 4u 0 4.001u {vdd} 20u {vdd} 20.001u 0 28u 0 28.001u {vdd} 44u {vdd} 44.001u 0)
VUP up_s 0 {vdd}

.control
save v(outp) v(outn) v(xdut.sp) v(xdut.sn) v(xdut.o1p) v(xdut.o1n)
tran 1n 66u 0 100n
let vd = v(outp) - v(outn)
let vs = v(xdut.sp) - v(xdut.sn)
let cm1 = (v(xdut.o1p) + v(xdut.o1n))/2
let cm2 = (v(outp) + v(outn))/2

* A failed measure keeps an old value, so every figure starts out of range and is checked once set.
echo "# per window: common-mode movement over the last reset cycle, summing-node offset and held level" > windows.txt
echo "# in uV after the release, then held levels in uV relative to the first" >> windows.txt
let hold_cycles = vector(2)
let hold_cycles[0] = 3
let hold_cycles[1] = 27
let window = 0
while window < 2
  let cycle = hold_cycles[window]

  * common-mode movement over the last reset cycle
  let cm1_a = 10
  let cm1_b = 10
  let cm2_a = 10
  let cm2_b = 10
  let ta = (cycle - 2 + 0.99)*1u
  let tb = (cycle - 1 + 0.99)*1u
  meas tran cm1_a find cm1 at=$&ta
  meas tran cm1_b find cm1 at=$&tb
  meas tran cm2_a find cm2 at=$&ta
  meas tran cm2_b find cm2 at=$&tb
  let moved = abs(cm1_b - cm1_a)
  if abs(cm2_b - cm2_a) > moved
    let moved = abs(cm2_b - cm2_a)
  end
  if moved > 1
    echo "common-mode measure failed"
    quit 1
  end
  let moved_uv = moved*1e6
  echo "settle $&window $&moved_uv" >> windows.txt

  * summing-node offset and held level late in phi1 of the hold cycle
  let offset = 1
  let level = 10
  let tk = (cycle + 0.99)*1u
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
  echo "offset $&window $&offset_uv" >> windows.txt
  echo "start $&window $&level_uv" >> windows.txt

  * held levels from the first step cycle to the hold after the last step, measured on the
  * difference from the first, because a measure keeps about seven digits
  let first = 10
  let tk = (cycle + 1 + 0.99)*1u
  meas tran first find vd at=$&tk
  if abs(first) > 1
    echo "level measure failed"
    quit 1
  end
  let moved_uv = (vd - first)*1e6
  let k = 0
  while k <= 16
    let rel = 1e6
    let tk = (cycle + 1 + k + 0.99)*1u
    meas tran rel find moved_uv at=$&tk
    if abs(rel) > 1e5
      echo "level measure failed"
      quit 1
    end
    if window eq 0
      echo "mid $&k $&rel" >> windows.txt
    end
    if window eq 1
      echo "high $&k $&rel" >> windows.txt
    end
    let k = k + 1
  end
  let window = window + 1
end

* held level with the clock stopped high, at 45.99 us and 65.99 us
let first = 10
meas tran first find vd at=45.99u
let moved_uv = (vd - first)*1e6
let drift = 1e6
meas tran drift find moved_uv at=65.99u
if abs(first) > 1
  echo "hold measure failed"
  quit 1
end
if abs(drift) > 1e5
  echo "hold measure failed"
  quit 1
end
echo "stopped 0 0" >> windows.txt
echo "stopped 1 $&drift" >> windows.txt
.endc
.end
