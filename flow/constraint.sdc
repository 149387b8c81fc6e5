current_design arl_ctrl

# CLOCK
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# CONTROL BUS BUDGETS
# The bus launches load, code and rst_n from its own registers on clk, and its
# gate drivers take q on the next edge. The budgets count from the mean clock
# arrival at our registers, so they stay true once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set bus_inputs [get_ports {rst_n load code[*]}]
set_input_delay {*}$outside -max 4.0 $bus_inputs
set_input_delay {*}$outside -min 0.5 $bus_inputs
set_output_delay {*}$outside -max 4.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
