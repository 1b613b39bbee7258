* whole-span traverse: reset and auto-zero at -0.4 V, one hold cycle, then traverse_steps steps up
.include ../netlist/ramp_top.spice
.include stimulus.inc
.include settled.inc
.option klu
.param vstart=-0.4

* A short signoff sim run writes the deck and cells, and make traverse raises the count to the whole
* span (2,930 steps of about 273 uV) and runs ngspice on them, since a sim run stops at 30 minutes.
.param traverse_steps=8
.csparam traverse_steps={traverse_steps}

* controls launched at CLK falling edges: reset cycles 0 to 7 from the settled state, hold 8, steps from 9,
* then a hold
VRST rst_s 0 pwl(0 {vdd} 8u {vdd} 8.001u 0)
VAZ az_s 0 pwl(0 {vdd} 8u {vdd} 8.001u 0)
VSTEP step_s 0 pwl(0 0 9u 0 9.001u {vdd} {(9+traverse_steps)*1u} {vdd} {(9+traverse_steps)*1u+1n} 0)
VUP up_s 0 {vdd}

.control
save v(outp) v(outn) v(xdut.sp) v(xdut.sn)
let last = 9 + traverse_steps
let tstop = (last + 1)*1u
tran 1n $&tstop 0 100n
let vd = v(outp) - v(outn)
let vs = v(xdut.sp) - v(xdut.sn)

* summing-node offset left by the release, late in phi1 of the hold cycle
* A failed measure keeps an old value, so every figure starts out of range and is checked once set.
let offset = 1
meas tran offset find vs at=8.99u
if abs(offset) > 0.1
  echo "offset measure failed"
  quit 1
end
let offset_uv = offset*1e6

* held level late in phi1 of each cycle from the first step cycle to the hold after the last step,
* in uV from the first, because a measure keeps about seven digits
let first = 10
meas tran first find vd at=9.99u
if abs(first) > 1
  echo "level measure failed"
  quit 1
end
let first_uv = first*1e6
echo "# held differential output in uV relative to cycle 9, and the summing-node offset" > traverse.txt
echo "start 0 $&first_uv" >> traverse.txt
echo "offset 0 $&offset_uv" >> traverse.txt
let moved_uv = (vd - first)*1e6
let k = 9
while k <= last
  let rel = 1e7
  let tk = (k + 0.99)*1u
  meas tran rel find moved_uv at=$&tk
  if abs(rel) > 1e6
    echo "level measure failed"
    quit 1
  end
  let index = k - 9
  echo "up $&index $&rel" >> traverse.txt
  let k = k + 1
end
echo "traverse_levels = $&index"
.endc
.end
