* ramp psr: 16 steps quiet, then the same with 30 mV supply ripple from before reset
.include ../netlist/ramp_top.spice
.include stimulus.inc
.include settled.inc
.option klu

* reset and auto-zero 0 to 2, hold 3, steps 4 to 19, hold 20
VRST rst_s 0 pwl(0 {vdd} 3u {vdd} 3.001u 0)
VAZ az_s 0 pwl(0 {vdd} 3u {vdd} 3.001u 0)
VSTEP step_s 0 pwl(0 0 4u 0 4.001u {vdd} 20u {vdd} 20.001u 0)
VUP up_s 0 {vdd}

* ripple phases, as the delay of the rising ripple edge after time 0 (the falling edge
* follows 500 ns later); a negative delay is not run
* The worst phases of the 1 ns sweeps of the three worst samples of make ripple-mismatch and of ss_cold
* (doc/ripple.md): every one peaks at 999 ns, then 998, 499 and 498 ns, 1 to 2 ns before a CLK edge.
.param ripple_edge1=999n ripple_edge2=499n ripple_edge3=998n ripple_edge4=498n
.csparam ripple_edge1={ripple_edge1}
.csparam ripple_edge2={ripple_edge2}
.csparam ripple_edge3={ripple_edge3}
.csparam ripple_edge4={ripple_edge4}
.csparam mismatch={MC_MM_SWITCH}

.control
* a mismatch sample at tt starts from its own settled state (bench/settled.inc), picked by its seed,
* and keeps its draws across alterparam and reset
if mismatch > 0
  alterparam settle_sample=$rndseed
  reset
end

save v(outp) v(outn)
echo "# held differential output in uV relative to cycle 4 of each run" > levels.txt
compose runs values 0 ripple_edge1 ripple_edge2 ripple_edge3 ripple_edge4

* The count of ripple runs goes first, so a file cut short by a stopped run is refused.
let planned = 0
let slot = 1
while slot < length(runs)
  if runs[slot] >= 0
    let planned = planned + 1
  end
  let slot = slot + 1
end
echo "planned 0 $&planned" >> levels.txt

let slot = 0
while slot < length(runs)
  let edge = runs[slot]
  let wanted = 1
  if slot = 0
    set segment = quiet
  else
    if edge < 0
      let wanted = 0
    else
      let edge_ns = edge*1e9
      set segment = ripple_{$&edge_ns}
      * set in place, which spares a parse of the whole netlist (about 5 s) for each segment
      alter @vdd[pulse] = [ 0 0.03 $&edge 1n 1n 499n 1u ]
    end
  end
  if wanted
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
  let slot = slot + 1
end
.endc
.end
