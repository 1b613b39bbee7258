* ramp psr: 16 steps quiet, then the same with 30 mV supply ripple from before reset
.include ../netlist/ramp_top.spice
.include stimulus.inc
.include initial.inc

* reset and auto-zero 0 to 2, hold 3, steps 4 to 19, hold 20
VRST rst_s 0 pwl(0 {vdd} 3u {vdd} 3.001u 0)
VAZ az_s 0 pwl(0 {vdd} 3u {vdd} 3.001u 0)
VSTEP step_s 0 pwl(0 0 4u 0 4.001u {vdd} 20u {vdd} 20.001u 0)
VUP up_s 0 {vdd}

.control
save v(outp) v(outn)
echo "# held differential output in uV relative to cycle 4 of each run" > levels.txt

* quiet run first, then ripple edges 2 ns after and 20 ns before the CLK edges
foreach delay 0 502e-9 480e-9
  if $delay = 0
    set segment = quiet
  else
    set segment = ripple_$delay
    alterparam ripple=0.03
    alterparam ripple_delay=$delay
    reset
  end
  tran 1n 21u 0 100n
  let vd = v(outp) - v(outn)
  meas tran first find vd at=4.99u
  let k = 4
  while k <= 20
    let tk = (k + 0.99)*1u
    meas tran level find vd at=$&tk
    let rel = (level - first)*1e6
    let index = k - 4
    echo "$segment $&index $&rel" >> levels.txt
    let k = k + 1
  end
end
.endc
.end
