* ramp top: 32 up, a 2-cycle auto-zero refresh, 32 down from 0 V
.include ../netlist/ramp_top.spice
.include stimulus.inc
.include initial.inc

* controls from sources until the controller drives them: reset 0 to 2, hold 3, up 4 to 35,
* hold 36, refresh 37 and 38, hold 39, down 40 to 71, hold 72
VRST rst_s 0 pwl(0 {vdd} 3u {vdd} 3.001u 0)
VAZ az_s 0 pwl(0 {vdd} 3u {vdd} 3.001u 0 37u 0 37.001u {vdd} 39u {vdd} 39.001u 0)
VSTEP step_s 0 pwl(0 0 4u 0 4.001u {vdd} 36u {vdd} 36.001u 0 40u 0 40.001u {vdd} 72u {vdd} 72.001u 0)
VUP up_s 0 pwl(0 {vdd} 40u {vdd} 40.001u 0)

.control
save v(outp) v(outn) v(vdd) i(vdd)
tran 1n 73u 0 100n
let vd = v(outp) - v(outn)

* supply power over the stepping cycles
let supply = -v(vdd)*i(vdd)
meas tran power_w avg supply from=4.5u to=72.5u
let power_mw = power_w*1e3
echo "power_mw = $&power_mw"

* held level late in phi1, in uV from cycle 4
meas tran first find vd at=4.99u
echo "# held differential output in uV relative to cycle 4" > levels.txt
let k = 4
while k <= 36
  let tk = (k + 0.99)*1u
  meas tran level find vd at=$&tk
  let rel = (level - first)*1e6
  let index = k - 4
  echo "up $&index $&rel" >> levels.txt
  let k = k + 1
end
let k = 40
while k <= 72
  let tk = (k + 0.99)*1u
  meas tran level find vd at=$&tk
  let rel = (level - first)*1e6
  let index = k - 40
  echo "down $&index $&rel" >> levels.txt
  let k = k + 1
end
.endc
.end
