current_design test_control

# test clock of 20 MHz at most
set period 50.0
create_clock -name sclk -period $period [get_ports sclk]
set_clock_uncertainty 0.1 [get_clocks sclk]

# tester budget: inputs settle within 20% of the period after the rising edge
set control_inputs [get_ports {sdi load reset_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_input_delay -clock sclk -max [expr {0.2 * $period}] $control_inputs
set_input_delay -clock sclk -min 0.0 $control_inputs

# sdo is sampled by the tester, the enables by the switch drivers
set_load 0.01 [all_outputs]
set_output_delay -clock sclk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock sclk -min 0.0 [all_outputs]
