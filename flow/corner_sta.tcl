# LOAD
# One corner per session, so no latency of the other corner reaches a check.
set corner $::env(SEQ_FLOW_CORNER)
read_liberty $::env(SEQ_FLOW_LIB)
read_db $::env(SEQ_FLOW_RESULTS)/6_final.odb
read_sdc $::env(SEQ_FLOW_SDC)
read_spef $::env(SEQ_FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# REPORTS
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
check_setup -verbose
report_check_types -max_slew -max_capacitance -max_fanout -violators

# FIGURES
foreach {name sense} {setup max hold min} {
  set slack [sta::worst_slack -$sense]
  if {![string is double -strict $slack] || abs($slack) > 1e6} {
    error "no constrained $name path at $corner"
  }
  puts [format "%s_slack_%s_ns = %.3f" $name $corner $slack]
}
