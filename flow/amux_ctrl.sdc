source /opt/signoff/sdc.tcl

# CLOCK
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n req channel[*]}]
set_load 0.02 [all_outputs]

# PORT BUDGETS
# The ADC sequencer that drives req and channel and reads ready is clocked from the same
# tree, so the budgets count from the mean clock arrival. Its own logic takes 6 ns (30 %
# of the period) on each side, and its flip-flops add at least 0.2 ns to an input. sel
# drives the switch drivers of the analog core through 20 fF of wire and buffer input.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 6.0 [get_ports {req channel[*]}]
set_input_delay {*}$outside -min 0.2 [get_ports {req channel[*]}]
set_output_delay {*}$outside -max 6.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# rst_n is asynchronous and is released through the two-flop synchroniser. It keeps a
# bound of half a period to the synchroniser, and no hold check.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
