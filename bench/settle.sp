* settled reset state: the whole circuit held in reset and auto-zero for 40 cycles, written at a CLK-low phase
.include ../netlist/ramp_top.spice
.include stimulus.inc
.include initial.inc
.option klu

VRST rst_s 0 {vdd}
VAZ az_s 0 {vdd}
VSTEP step_s 0 0
VUP up_s 0 {vdd}

* Only the last 1.1 us is written, 0.3 us into the CLK-low phase as at time 0 of a deck, and a cycle
* before it, which bench/settled_state.py compares to show the state has settled.
.control
set filetype=ascii
tran 1n 40.3u 39.2u 100n
write state.raw
echo "settle_cycles = 40"
.endc
.end
