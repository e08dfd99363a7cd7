current_design ambsar_ctrl

set period 250.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# 5 % on every delay, late and early
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# cmp settles within 100 ns of the falling edge, and moves no sooner than the comparator's reset
# that follows the rising edge through rst
set_input_delay -max [expr {0.9 * $period}] -clock clk [get_ports cmp]
set_input_delay -min 2.0 -clock clk [get_ports cmp]
set_input_delay [expr {0.2 * $period}] -clock clk [get_ports rst_n]

# the drivers' inputs and their wires
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {cmp rst_n}]
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
set_load 0.02 [all_outputs]
