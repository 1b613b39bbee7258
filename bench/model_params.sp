* model parameters: release offsets and steps at -0.4, 0 and +0.4 V, then the held level with the clock stopped
.include ../netlist/ramp_top.spice
.include stimulus.inc
.include initial.inc
.param vstart=-0.4 vstart_late=0 preset_move=30u vstart_last=0.4 preset_move_last=41u

* controls launched at CLK falling edges:
* reset at -0.4 V 0 to 23, hold 24, steps 25 to 28, hold 29
* reset at 0 V 30 to 34, hold 35, steps 36 to 39, hold 40
* reset at +0.4 V 41 to 45, hold 46, steps 47 to 50, hold 51, then the clock stops high at the rise of 52
* The first reset is long for the same reason as in the window deck. The later ones start from a
* running part, which needs 3 cycles, and get 5 because the common modes still moved by 0.6 mV
* in the last of 3 after the move from -0.4 V.
.param clock_pulses=52 clock_stop=52.5u
VRST rst_s 0 pwl(0 {vdd} 24u {vdd} 24.001u 0 30u 0 30.001u {vdd} 35u {vdd} 35.001u 0
+ 41u 0 41.001u {vdd} 46u {vdd} 46.001u 0)
VAZ az_s 0 pwl(0 {vdd} 24u {vdd} 24.001u 0 30u 0 30.001u {vdd} 35u {vdd} 35.001u 0
+ 41u 0 41.001u {vdd} 46u {vdd} 46.001u 0)
VSTEP step_s 0 pwl(0 0 25u 0 25.001u {vdd} 29u {vdd} 29.001u 0 36u 0 36.001u {vdd} 40u {vdd} 40.001u 0
+ 47u 0 47.001u {vdd} 51u {vdd} 51.001u 0)
VUP up_s 0 {vdd}

.control
save v(outp) v(outn) v(xdut.sp) v(xdut.sn)
tran 1n 73u 0 100n
let vd = v(outp) - v(outn)
let vs = v(xdut.sp) - v(xdut.sn)

* A failed measure keeps an old value, so every figure starts out of range and is checked once set.
echo "# summing-node offsets and held levels in uV" > params.txt

* summing-node offset late in phi1 of each hold cycle after a release
let hold_cycles = vector(3)
let hold_cycles[0] = 24
let hold_cycles[1] = 35
let hold_cycles[2] = 46
let index = 0
while index < 3
  let offset = 1
  let tk = (hold_cycles[index] + 0.99)*1u
  meas tran offset find vs at=$&tk
  if abs(offset) > 0.1
    echo "offset measure failed"
    quit 1
  end
  let offset_uv = offset*1e6
  echo "offset $&index $&offset_uv" >> params.txt
  let index = index + 1
end

* held levels of the four steps after each release, cycles 25 to 29, 36 to 40 and 47 to 51, each in
* uV from its first, which is printed apart. Each is measured on the difference, because a measure
* keeps about seven digits, which is 0.1 uV at 0.4 V.
let first_cycles = vector(3)
let first_cycles[0] = 25
let first_cycles[1] = 36
let first_cycles[2] = 47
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
  echo "start $&window $&first_uv" >> params.txt
  let moved_uv = (vd - first)*1e6
  let k = 0
  while k <= 4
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
      echo "mid $&k $&rel" >> params.txt
    end
    if window eq 2
      echo "high $&k $&rel" >> params.txt
    end
    let k = k + 1
  end
  let window = window + 1
end

* held level with the clock stopped high, at 52.99 us and 72.99 us
let first = 10
meas tran first find vd at=52.99u
let moved_uv = (vd - first)*1e6
let drift = 1e6
meas tran drift find moved_uv at=72.99u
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
