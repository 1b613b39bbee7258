* ramp top: the controller steps about 33 up, refreshes auto-zero, steps about 35 down, from 0 V
.include ../netlist/ramp_top.spice
.include stimulus.inc
.include initial.inc
.include controller.inc
.param ctrl_release=0.2u

* XSPICE lowers trtol from 7 to 1 in a deck with A devices, which doubles the time points and
* moves no level by more than 0.01 uV, so we set it back to the default of the PWL-driven decks.
* KLU takes another quarter off. It must not be used in a deck with .noise or a .nodeset.
.option klu

* The controller holds reset for 32 cycles and ends after two reversals, about cycle 105.
.control
set xtrtol=7
save v(outp) v(outn) v(vdd) i(vdd) v(rst_s) v(az_s) v(step_s) v(up_s)
tran 1n 107u 0 100n
let vd = v(outp) - v(outn)

* supply power from the first step to the last
let supply = -v(vdd)*i(vdd)
meas tran first_step when v(step_s)=0.85 rise=1
meas tran last_step when v(step_s)=0.85 fall=last
let power_from = first_step + 0.5u
let power_to = last_step + 0.5u
meas tran power_w avg supply from=$&power_from to=$&power_to
let power_mw = power_w*1e3
echo "power_mw = $&power_mw"

* controls launched at each fall k, read mid-cycle, and the held level late in phi1 of cycle k
echo "# controller outputs launched at fall k, and held differential output of cycle k in uV" > levels.txt
let k = 0
while k <= 105
  let tc = (k + 0.5)*1u
  let tk = (k + 0.99)*1u
  meas tran rst_v find v(rst_s) at=$&tc
  meas tran az_v find v(az_s) at=$&tc
  meas tran step_v find v(step_s) at=$&tc
  meas tran up_v find v(up_s) at=$&tc
  meas tran level find vd at=$&tk
  let rst_bit = rst_v gt 0.85
  let az_bit = az_v gt 0.85
  let step_bit = step_v gt 0.85
  let up_bit = up_v gt 0.85
  let level_uv = level*1e6
  echo "rst $&k $&rst_bit" >> levels.txt
  echo "az $&k $&az_bit" >> levels.txt
  echo "step $&k $&step_bit" >> levels.txt
  echo "up $&k $&up_bit" >> levels.txt
  echo "level $&k $&level_uv" >> levels.txt
  let k = k + 1
end
.endc
.end
