* ramp startup: supply ramp of 10 us from zero, the controller's reset released at its end
.include ../netlist/ramp_top.spice
.include stimulus.inc
.include controller.inc
.param start=0 ctrl_release=10.2u

* XSPICE lowers trtol from 7 to 1 in a deck with A devices, which doubles the time points and
* moves no level by more than 0.01 uV, so we set it back to the default of the PWL-driven decks.
* KLU takes another quarter off. It must not be used in a deck with .noise or a .nodeset.
.option klu

* The controller holds reset until fall 42 and steps from fall 43.
.control
set xtrtol=7
save v(outp) v(outn) v(xdut.o1p) v(xdut.o1n) v(xdut.ap) v(xdut.an) v(rst_s) v(az_s) v(step_s) v(up_s)
tran 1n 47u 0 100n uic
let vd = v(outp) - v(outn)
let cm1 = (v(xdut.o1p) + v(xdut.o1n))/2
let cm2 = (v(outp) + v(outn))/2

* controls launched at each fall k, common modes and held level late in phi1 of cycle k
echo "# controller outputs launched at fall k; common modes and differential output of cycle k in uV" > levels.txt
let k = 0
while k <= 46
  let tc = (k + 0.5)*1u
  let tk = (k + 0.99)*1u
  meas tran rst_v find v(rst_s) at=$&tc
  meas tran az_v find v(az_s) at=$&tc
  meas tran step_v find v(step_s) at=$&tc
  meas tran up_v find v(up_s) at=$&tc
  meas tran level1 find cm1 at=$&tk
  meas tran level2 find cm2 at=$&tk
  meas tran level find vd at=$&tk
  let rst_bit = rst_v gt 0.85
  let az_bit = az_v gt 0.85
  let step_bit = step_v gt 0.85
  let up_bit = up_v gt 0.85
  let uv1 = level1*1e6
  let uv2 = level2*1e6
  let level_uv = level*1e6
  echo "rst $&k $&rst_bit" >> levels.txt
  echo "az $&k $&az_bit" >> levels.txt
  echo "step $&k $&step_bit" >> levels.txt
  echo "up $&k $&up_bit" >> levels.txt
  echo "cm1 $&k $&uv1" >> levels.txt
  echo "cm2 $&k $&uv2" >> levels.txt
  echo "level $&k $&level_uv" >> levels.txt
  let k = k + 1
end

* amplifier input common mode in the hold cycle after release, against VCM
let incm = (v(xdut.ap) + v(xdut.an))/2
meas tran input_cm_v find incm at=42.99u
echo "input_cm_v = $&input_cm_v"
.endc
.end
