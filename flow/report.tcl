# Routed kd_seq timing and checks

set results $::env(FLOW_RESULTS)
set corners {slow fast}

# Load both library corners, the routed design and its extracted wiring
define_corners {*}$corners
foreach corner $corners {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}
read_db $results/6_final.odb
read_spef $results/6_final.spef
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# Print the worst slack of each corner
foreach corner $corners {
  set setup [sta::worst_slack -corner $corner -max]
  set hold [sta::worst_slack -corner $corner -min]
  puts [format "flow: %s setup_slack_ns %.4f" $corner $setup]
  puts [format "flow: %s hold_slack_ns %.4f" $corner $hold]
}

# Count the library's design rule checks and the antenna rule. The violators are listed first,
# because the fanout count crashes OpenROAD when it is the first check of the session.
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "flow: max_slew_violations [sta::max_slew_violation_count]"
puts "flow: max_capacitance_violations [sta::max_capacitance_violation_count]"
puts "flow: max_fanout_violations [sta::max_fanout_violation_count]"
puts "flow: antenna_violations [check_antennas]"

# Count the endpoints that no constraint reaches, listing them first
check_setup -unconstrained_endpoints -verbose
set unconstrained 0
foreach error [sta::check_timing_cmd 0 0 0 0 1 0 0] {
  incr unconstrained [expr {[llength $error] - 1}]
}
puts "flow: unconstrained_endpoints $unconstrained"

# Count the instantiated cells, the output stage and the clock gates, that the flow changed or removed
set changed 0
foreach {name master} {u_trk_and sg13g2_and2_2 u_trk_nand sg13g2_nand2_2 u_trk_buf sg13g2_buf_8 u_trk_n_buf sg13g2_buf_8 u_pd_buf sg13g2_buf_8 u_hold_gate sg13g2_lgcp_1 u_settle_gate sg13g2_lgcp_1} {
  set instance [[ord::get_db_block] findInst $name]
  if { $instance == "NULL" || [[$instance getMaster] getName] != $master } {
    puts "kept cell: $name is no longer $master"
    incr changed
  }
}
puts "flow: kept_cell_changes $changed"
