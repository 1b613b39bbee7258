# ramp_ctrl at 1 MHz
set clock_period 1000.0
create_clock -name clk -period $clock_period [get_ports clk]
# Hold keeps a small uncertainty of its own, because jitter cancels on a same-edge path and the
# derate covers the tree.
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
set_clock_transition 1.0 [get_clocks clk]

# drive and load
# Inputs come through kit buffers. Each output drives one sky130_fd_sc_hd__buf_2 at the clock
# generator across the IP, so we allow 20 fF of wire with it.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# column ADC code
# The ADC samples the held ramp after the CLK rise and its code must be settled 200 ns before the
# fall that reads it. It may change right after the rise.
set adc_ports [get_ports {code[*]}]
set_input_delay -max 300.0 -clock clk $adc_ports
set_input_delay -min 0.0 -clock clk $adc_ports

# test registers and reset release
# Written from the CLK rise over the register bus. rst_n asserts asynchronously and is released by the
# SoC's reset synchroniser on the same edge.
set register_ports [get_ports {target[*] excursions[*] refresh rst_n}]
set_input_delay -max 50.0 -clock clk $register_ports
set_input_delay -min 0.0 -clock clk $register_ports

# controls to the clock generator
# Launched at the CLK fall and latched in the non-overlap gap after the next rise. The latch window
# opens a few ns after the rise, so we ask for the controls 20 ns before it and hold them 10 ns past it.
set control_ports [get_ports {ramp_rst ramp_az ramp_step ramp_up}]
set_output_delay -max 20.0 -clock clk $control_ports
set_output_delay -min -10.0 -clock clk $control_ports

# status to the test registers, read at the CLK rise
set status_ports [get_ports {done limit_hit hits[*]}]
set_output_delay -max 50.0 -clock clk $status_ports
set_output_delay -min 0.0 -clock clk $status_ports
