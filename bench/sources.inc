* Shared bench sources around ramp_top, and the device without its output load

* supply ramp (start = 1 for a supply already up) in series with an optional square ripple
.param start=1 ramp=10u ripple=0 ripple_delay=0.5u
VDD vdd vdd_ramp pulse(0 {ripple} {ripple_delay} 1n 1n 499n 1u)
VDDRAMP vdd_ramp 0 pwl(0 {vdd*start} {ramp} {vdd})
VSS vss 0 0
VDDB vddb 0 {vdd}

* references through 200 ohm
* The preset moves from vstart to vstart_late at preset_move, and on to vstart_last at
* preset_move_last, which a deck sets to compare two or three starts in one run.
.param vstart=0 vstart_late=0 preset_move=1 vstart_last=0 preset_move_last=2
VREFPS refp_s 0 pwl(0 {1.4*start} {ramp} 1.4)
RREFP refp_s refp 200
VREFNS refn_s 0 pwl(0 {0.4*start} {ramp} 0.4)
RREFN refn_s refn 200
VCMS vcm_s 0 pwl(0 {0.9*start} {ramp} 0.9)
RVCM vcm_s vcm 200
VPREPS prep_s 0 pwl(0 {(0.9+vstart/2)*start} {ramp} {0.9+vstart/2} {preset_move} {0.9+vstart/2}
+ {preset_move+1n} {0.9+vstart_late/2} {preset_move_last} {0.9+vstart_late/2}
+ {preset_move_last+1n} {0.9+vstart_last/2})
RPREP prep_s prep 200
VPRENS pren_s 0 pwl(0 {(0.9-vstart/2)*start} {ramp} {0.9-vstart/2} {preset_move} {0.9-vstart/2}
+ {preset_move+1n} {0.9-vstart_late/2} {preset_move_last} {0.9-vstart_late/2}
+ {preset_move_last+1n} {0.9-vstart_last/2})
RPREN pren_s pren 200

* bias current into the pin through the bench's bias source
* The 10 uA reference is an ideal sink that ramps with the supply.
.include bias_source.inc
IREF ibias_ref vss pwl(0 {10u*start} {ramp} 10u)
XIBIAS vdd vss ibias_ref ibias bias_source

* clock: rises at 0.5 us + k us, so cycle k starts there; clock_pulses = 0 runs it on, any other
* count stops it high at clock_stop
.param clock_pulses=0 clock_stop=1
VCLKS clk_s clk_hold pulse(0 {vdd} 0.5u 1n 1n 499n 1u {clock_pulses})
VCLKHOLD clk_hold 0 pwl(0 0 {clock_stop} 0 {clock_stop+1n} {vdd})

* digital inputs through kit buffers on the bench supply
XBCLK clk_s vss vss vddb vddb clk sky130_fd_sc_hd__buf_2
XBRST rst_s vss vss vddb vddb rst sky130_fd_sc_hd__buf_2
XBAZ az_s vss vss vddb vddb az sky130_fd_sc_hd__buf_2
XBSTEP step_s vss vss vddb vddb step sky130_fd_sc_hd__buf_2
XBUP up_s vss vss vddb vddb up sky130_fd_sc_hd__buf_2

* the device
XDUT vdd vss refp refn vcm prep pren ibias clk rst az step up outp outn ramp_top
