# ------------------------------------------------------------------------------
# bomvar: timing of the routed sequencer at one library corner (openroad, one corner a run)
# ------------------------------------------------------------------------------
# Env: BOMVAR_LIB (the corner's Liberty), BOMVAR_ODB (the routed design), BOMVAR_RCX (the flow's
# extraction rules), BOMVAR_RC (the corner's scale on them), BOMVAR_SPEF (written here), BOMVAR_SDC. Prints, for run.sh to read: setup_slack = N, hold_slack = N,
# the violation counts, the check_setup warnings and the block's cells and area.
read_liberty $::env(BOMVAR_LIB)
read_db $::env(BOMVAR_ODB)
# The flow's rules are nominal: the slow corner takes them 11 % high, the fast one 11 % low.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(BOMVAR_RCX)
adjust_rc -res_factor $::env(BOMVAR_RC) -cc_factor $::env(BOMVAR_RC) -gndc_factor $::env(BOMVAR_RC)
write_spef $::env(BOMVAR_SPEF)
read_spef $::env(BOMVAR_SPEF)
set ::clock_tree_built 1
source $::env(BOMVAR_SDC)
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
# check_setup's findings but missing input delays: rst_n has none, being asynchronous (its
# bound is a set_max_delay); unconstrained endpoints, missing output delays, clocks, loops.
set findings [sta::check_timing_cmd 0 1 1 1 1 1 1]
foreach finding $findings { puts "check_setup: $finding" }
puts "unconstrained = [llength $findings]"
puts "setup_slack = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
puts "slew_violations = [sta::max_slew_violation_count]"
puts "cap_violations = [sta::max_capacitance_violation_count]"
puts "fanout_violations = [sta::max_fanout_violation_count]"
puts "antenna_violations = [check_antennas]"
set block [ord::get_db_block]
set cells 0
set dbu [$block getDbUnitsPerMicron]
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[string match "sg13g2_fill*" [$master getName]]} continue
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
puts "cells = $cells"
puts "area_um2 = [format %.1f $area]"
