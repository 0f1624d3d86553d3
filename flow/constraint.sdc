# SAR control constraints

current_design sar_control

set period 1000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Set drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.025 [get_ports {trial[*]}]
set_load 0.010 [get_ports {code[*] done}]

# Count port delays from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The comparator may take up to 500 ns after the edge to settle comp (overload
# recovery at ss_cold), so the logic gets only the second half of the period.
set_input_delay {*}$outside -max 500.0 [get_ports comp]
set_input_delay {*}$outside -min 0.0 [get_ports comp]

set_input_delay {*}$outside -max 500.0 [get_ports rst_n]
set_input_delay {*}$outside -min 0.0 [get_ports rst_n]

# The select drivers, the string and the comparator share those 500 ns, which
# start at the clock edge, so trial must be valid within 20 ns of it.
set_output_delay {*}$outside -max 980.0 [get_ports {trial[*]}]
set_output_delay {*}$outside -min 0.0 [get_ports {trial[*]}]

set_output_delay {*}$outside -max 500.0 [get_ports {code[*] done}]
set_output_delay {*}$outside -min 0.0 [get_ports {code[*] done}]
