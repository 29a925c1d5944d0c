current_design olpf_ctrl

set clock_period 100.0
create_clock -name clk -period $clock_period [get_ports CLK]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# CODE, TRIM and RST_N only reach synchronizer flops, but they are timed against CLK anyway so
# that their ports are buffered and their hold is repaired like any other input.
set inputs [get_ports {CODE* TRIM* RST_N}]
set_input_delay -max [expr {0.2 * $clock_period}] -clock clk $inputs
set_input_delay -min 0 -clock clk $inputs

set_output_delay -max [expr {0.2 * $clock_period}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
set_load 0.05 [all_outputs]

# READY compares the CODE and TRIM pins with the applied pair without a clock, so that it falls
# while CLK is stopped. Those paths belong to no clock and get a budget of their own, 10 ns, well
# under the 100 ns of the fastest CLK. OpenSTA still adds the input and output delays above to a
# max delay, so they are put back on top of the budget.
set pins_to_ready 10.0
set_max_delay [expr {$pins_to_ready + 0.4 * $clock_period}] -from [get_ports {CODE* TRIM*}] -to [get_ports READY]
