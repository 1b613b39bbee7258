* model comparison: three windows of 16 steps from -0.4, 0 and +0.4 V in one run
.include ../netlist/ramp_top.spice
.include stimulus.inc
.include settled.inc
.option klu
.param vstart=-0.4 vstart_late=0 preset_move=26u vstart_last=0.4 preset_move_last=49u

* controls launched at CLK falling edges:
* reset at -0.4 V 0 to 7, hold 8, steps 9 to 24, hold 25
* reset at 0 V 26 to 30, hold 31, steps 32 to 47, hold 48
* reset at +0.4 V 49 to 53, hold 54, steps 55 to 70, hold 71
* The first reset starts from the settled state and is as long as the window deck's. The later ones
* start from a running part, which needs 3 cycles, and get 5 because the common modes still moved by
* 0.6 mV in the last of 3.
VRST rst_s 0 pwl(0 {vdd} 8u {vdd} 8.001u 0 26u 0 26.001u {vdd} 31u {vdd} 31.001u 0
+ 49u 0 49.001u {vdd} 54u {vdd} 54.001u 0)
VAZ az_s 0 pwl(0 {vdd} 8u {vdd} 8.001u 0 26u 0 26.001u {vdd} 31u {vdd} 31.001u 0
+ 49u 0 49.001u {vdd} 54u {vdd} 54.001u 0)
VSTEP step_s 0 pwl(0 0 9u 0 9.001u {vdd} 25u {vdd} 25.001u 0 32u 0 32.001u {vdd} 48u {vdd} 48.001u 0
+ 55u 0 55.001u {vdd} 71u {vdd} 71.001u 0)
VUP up_s 0 {vdd}

.control
save v(outp) v(outn) v(xdut.sp) v(xdut.sn) v(xdut.o1p) v(xdut.o1n)
tran 1n 72u 0 100n
let vd = v(outp) - v(outn)
let vs = v(xdut.sp) - v(xdut.sn)
let cm1 = (v(xdut.o1p) + v(xdut.o1n))/2
let cm2 = (v(outp) + v(outn))/2

* A failed measure keeps an old value, so every figure starts out of range and is checked once set.
echo "# per window: common-mode movement over the last reset cycle and summing-node offset in uV," > windows.txt
echo "# then held levels in uV relative to the first" >> windows.txt
let hold_cycles = vector(3)
let hold_cycles[0] = 8
let hold_cycles[1] = 31
let hold_cycles[2] = 54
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
