# ramp_array_ctrl at 1 MHz, with the tester's shift clock at up to 10 MHz
set clock_period 1000.0
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
set_clock_transition 1.0 [get_clocks clk]

set shift_period 100.0
create_clock -name shift_clk -period $shift_period [get_ports shift_clk]
set_clock_uncertainty -setup 0.5 [get_clocks shift_clk]
set_clock_uncertainty -hold 0.1 [get_clocks shift_clk]
set_clock_transition 1.0 [get_clocks shift_clk]

# The two clocks come from different sources. Only single-bit toggles and the list-done flag cross, each
# through two flops, and the wide list and frame registers are static while the other side reads them.
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks shift_clk]

# drive and load, as for ramp_ctrl
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# column ADC codes, settled 200 ns before the CLK fall that reads them
set adc_ports [get_ports {codes[*]}]
set_input_delay -max 300.0 -clock clk $adc_ports
set_input_delay -min 0.0 -clock clk $adc_ports

# test registers from the CLK rise
# rst_n also clears the shift-clock flops asynchronously, and is released there by its own synchroniser,
# so it is constrained against both clocks.
set register_ports [get_ports {column_enable[*] excursions[*] refresh}]
set_input_delay -max 50.0 -clock clk $register_ports
set_input_delay -min 0.0 -clock clk $register_ports
set_input_delay -max 50.0 -clock clk [get_ports rst_n]
set_input_delay -min 0.0 -clock clk [get_ports rst_n]
set_input_delay -max 20.0 -clock shift_clk -add_delay [get_ports rst_n]
set_input_delay -min 0.0 -clock shift_clk -add_delay [get_ports rst_n]

# tester's serial ports, launched and captured on the rising shift clock
set list_ports [get_ports {list_load list_in}]
set_input_delay -max 20.0 -clock shift_clk $list_ports
set_input_delay -min 0.0 -clock shift_clk $list_ports
set read_ports [get_ports {read_valid read_data}]
set_output_delay -max 20.0 -clock shift_clk $read_ports
set_output_delay -min 0.0 -clock shift_clk $read_ports

# controls to the clock generator, as for ramp_ctrl
set control_ports [get_ports {ramp_rst ramp_az ramp_step ramp_up}]
set_output_delay -max 20.0 -clock clk $control_ports
set_output_delay -min -10.0 -clock clk $control_ports

# status to the test registers, read at the CLK rise
set status_ports [get_ports {done error}]
set_output_delay -max 50.0 -clock clk $status_ports
set_output_delay -min 0.0 -clock clk $status_ports
