* Bench model of the chip's bias source: a PMOS mirror on the rippled supply, wired to the IBIAS pin
.subckt bias_source VDD VSS REF OUT

* 1:1 mirror, diode side on REF
* Long channels keep the output resistance near 7 Mohm, so supply ripple moves the pin current little.
* At 10 uA each device runs about 0.24 V above its 1.0 to 1.1 V threshold. At ss_cold (1.71 V) this
* leaves 0.37 V for the reference sink and 0.9 V across the output device with the pin near 0.8 V.
XMREF REF REF VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOUT mirror_out REF VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wire to the IBIAS pin, 500 um of metal2 from the chip's bias block
CWOUT1 mirror_out VSS 25f
RWOUT mirror_out OUT sky130_fd_pr__res_generic_m2 w=0.14 l=500
CWOUT2 OUT VSS 25f
.ends bias_source
