current_design olpf_ctrl

set clock_period 100.0
create_clock -name clk -period $clock_period [get_ports CLK]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# CODE and RST_N only reach synchronizer flops, but they are timed against CLK anyway so that
# their ports are buffered and their hold is repaired like any other input.
set inputs [get_ports {CODE* RST_N}]
set_input_delay -max [expr {0.2 * $clock_period}] -clock clk $inputs
set_input_delay -min 0 -clock clk $inputs

set_output_delay -max [expr {0.2 * $clock_period}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
set_load 0.05 [all_outputs]
