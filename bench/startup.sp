* ramp startup: supply ramp of 10 us from zero, reset and auto-zero for 32 cycles after it, 3 steps
.include ../netlist/ramp_top.spice
.include stimulus.inc
.param start=0

* reset 0 to 41, hold 42, steps 43 to 45, hold 46
VRST rst_s 0 pwl(0 {vdd} 42u {vdd} 42.001u 0)
VAZ az_s 0 pwl(0 {vdd} 42u {vdd} 42.001u 0)
VSTEP step_s 0 pwl(0 0 43u 0 43.001u {vdd} 46u {vdd} 46.001u 0)
VUP up_s 0 {vdd}

.control
save v(outp) v(outn) v(xdut.o1p) v(xdut.o1n) v(xdut.ap) v(xdut.an)
tran 1n 47u 0 100n uic
let vd = v(outp) - v(outn)
let cm1 = (v(xdut.o1p) + v(xdut.o1n))/2
let cm2 = (v(outp) + v(outn))/2

* common modes late in phi1 of every cycle, in uV
echo "# common modes in uV, cycle k sampled at (k + 0.99) us" > levels.txt
let k = 0
while k <= 46
  let tk = (k + 0.99)*1u
  meas tran level1 find cm1 at=$&tk
  meas tran level2 find cm2 at=$&tk
  let uv1 = level1*1e6
  let uv2 = level2*1e6
  echo "cm1 $&k $&uv1" >> levels.txt
  echo "cm2 $&k $&uv2" >> levels.txt
  let k = k + 1
end

* amplifier input common mode in the hold cycle after release, against VCM
let incm = (v(xdut.ap) + v(xdut.an))/2
meas tran input_cm_v find incm at=42.99u
echo "input_cm_v = $&input_cm_v"

* held differential level of cycles 43 to 46, in uV from cycle 43
meas tran first find vd at=43.99u
let k = 43
while k <= 46
  let tk = (k + 0.99)*1u
  meas tran level find vd at=$&tk
  let rel = (level - first)*1e6
  let index = k - 43
  echo "run $&index $&rel" >> levels.txt
  let k = k + 1
end
.endc
.end
