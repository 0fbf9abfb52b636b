# CLOCK
create_clock -name clk -period 10000 [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# The comparators decide in the strobe that follows the CLK fall and hold their latches
# until the next strobe.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_input_delay -clock clk -max 5300 [get_ports {cmp_h cmp_l}]
set_input_delay -clock clk -min 5000 [get_ports {cmp_h cmp_l}]

# The release of rst_n and every change of pd may come at any time, which the synchronisers
# are for, so only the bound on their delay is kept.
set_input_delay -clock clk -max 5000 [get_ports {rst_n pd}]
set_input_delay -clock clk -min 0 [get_ports {rst_n pd}]
set_false_path -hold -from [get_ports {rst_n pd}]

# OUTPUTS
# The phase lines and the decision must settle before the CLK fall, where phase 1 strobes.
set_load 0.015 [all_outputs]
set_output_delay -clock clk -max 5000 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
