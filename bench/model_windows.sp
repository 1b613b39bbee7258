* model comparison: three windows of 16 steps from -0.4, 0 and +0.4 V in one run
.include ../netlist/ramp_top.spice
.include stimulus.inc
.include initial.inc
.param vstart=-0.4 vstart_late=0 preset_move=42u vstart_last=0.4 preset_move_last=65u

* controls launched at CLK falling edges:
* reset at -0.4 V 0 to 23, hold 24, steps 25 to 40, hold 41
* reset at 0 V 42 to 46, hold 47, steps 48 to 63, hold 64
* reset at +0.4 V 65 to 69, hold 70, steps 71 to 86, hold 87
* The first reset is long as in the window deck. The later ones start from a running part, which
* needs 3 cycles, and get 5 because the common modes still moved by 0.6 mV in the last of 3.
VRST rst_s 0 pwl(0 {vdd} 24u {vdd} 24.001u 0 42u 0 42.001u {vdd} 47u {vdd} 47.001u 0
+ 65u 0 65.001u {vdd} 70u {vdd} 70.001u 0)
VAZ az_s 0 pwl(0 {vdd} 24u {vdd} 24.001u 0 42u 0 42.001u {vdd} 47u {vdd} 47.001u 0
+ 65u 0 65.001u {vdd} 70u {vdd} 70.001u 0)
VSTEP step_s 0 pwl(0 0 25u 0 25.001u {vdd} 41u {vdd} 41.001u 0 48u 0 48.001u {vdd} 64u {vdd} 64.001u 0
+ 71u 0 71.001u {vdd} 87u {vdd} 87.001u 0)
VUP up_s 0 {vdd}

.control
save v(outp) v(outn) v(xdut.sp) v(xdut.sn) v(xdut.o1p) v(xdut.o1n)
tran 1n 88u 0 100n
let vd = v(outp) - v(outn)
let vs = v(xdut.sp) - v(xdut.sn)
let cm1 = (v(xdut.o1p) + v(xdut.o1n))/2
let cm2 = (v(outp) + v(outn))/2

* A failed measure keeps an old value, so every figure starts out of range and is checked once set.
echo "# per window: common-mode movement over the last reset cycle and summing-node offset in uV," > windows.txt
echo "# then held levels in uV relative to the first" >> windows.txt
let hold_cycles = vector(3)
let hold_cycles[0] = 24
let hold_cycles[1] = 47
let hold_cycles[2] = 70
let window = 0
while window < 3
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

  * summing-node offset late in phi1 of the hold cycle
  let offset = 1
  let tk = (cycle + 0.99)*1u
  meas tran offset find vs at=$&tk
  if abs(offset) > 0.1
    echo "offset measure failed"
    quit 1
  end
  let offset_uv = offset*1e6
  echo "offset $&window $&offset_uv" >> windows.txt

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
      echo "low $&k $&rel" >> windows.txt
    end
    if window eq 1
      echo "mid $&k $&rel" >> windows.txt
    end
    if window eq 2
      echo "high $&k $&rel" >> windows.txt
    end
    let k = k + 1
  end
  let window = window + 1
end
.endc
.end
