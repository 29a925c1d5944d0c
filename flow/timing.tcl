read_db $::env(RESULTS_DIR)/6_final.odb
read_liberty $::env(CORNER_LIB)
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# DERATED SLACK
set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_checks -path_delay min_max -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -violators

# Slack comes back in seconds. An empty design or a lost clock would read as infinite slack.
foreach {name delay} {setup_slack_ns max hold_slack_ns min} {
  set slack [expr {[sta::worst_slack_cmd $delay] * 1e9}]
  if {abs($slack) > 1e6} {
    error "no constrained $delay path"
  }
  puts [format "%s = %.3f" $name $slack]
}
