read_db $::env(RESULTS_DIR)/6_final.odb
read_liberty $::env(CORNER_LIB)
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

# CLK AT 1 MHZ, CODE AND TRIM STATIC
create_clock -name clk -period 1000 [get_ports CLK]
set_propagated_clock [all_clocks]
set_power_activity -input -activity 0
report_power

set supply_v 1.8
set total_w [lindex [sta::design_power [sta::cmd_scene]] 3]
puts [format "idd_logic_ua = %.3f" [expr {$total_w / $supply_v * 1e6}]]
