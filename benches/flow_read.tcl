# The flow bench's reading of pll_ctrl's routed database at one corner (benches/flow.py runs it once
# for slow and once for fast, each in its own openroad session, so that one corner is loaded at a
# time). Environment: FLOW_ODB (6_final.odb), FLOW_LIB (the corner's Liberty), FLOW_RCX (the kit's
# OpenRCX rules for the corner: max RC at slow, min RC at fast), FLOW_SDC (flow/constraint.sdc),
# FLOW_CORNER, FLOW_OUT (folder for the reports). Writes FLOW_OUT/CORNER_*.rpt, the parasitics it
# extracted and the constraints as the timer holds them (CORNER_back.sdc), and ends with the line
# 'flow_read done CORNER'.
foreach v {FLOW_ODB FLOW_LIB FLOW_RCX FLOW_SDC FLOW_CORNER FLOW_OUT} {
  if {![info exists ::env($v)] || $::env($v) eq ""} { error "flow_read.tcl: $v is not set" }
}
set c $::env(FLOW_CORNER)
set out $::env(FLOW_OUT)

proc report_to {file body} {
  sta::redirect_file_begin $file
  set rc [catch {uplevel 1 $body} msg]
  sta::redirect_file_end
  if {$rc} { error $msg }
}

read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)
# the constraints with the tree built (port budgets from the clock's mean arrival, as the flow had
# them after its clock tree), the loads before the parasitics are read
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
# parasitics of the routed wires at this corner
define_process_corner -ext_model_index 0 $c
extract_parasitics -ext_model_file $::env(FLOW_RCX)
write_spef $out/$c.spef
read_spef $out/$c.spef

report_to $out/${c}_slack.rpt {
  report_worst_slack -max -digits 4
  report_worst_slack -min -digits 4
  report_tns -digits 4
}
report_to $out/${c}_paths_max.rpt {
  report_checks -path_delay max -group_path_count 3 -format full_clock_expanded \
    -fields {slew cap fanout} -digits 4
}
report_to $out/${c}_paths_min.rpt {
  report_checks -path_delay min -group_path_count 3 -format full_clock_expanded \
    -fields {slew cap fanout} -digits 4
}
report_to $out/${c}_check_setup.rpt { check_setup -verbose }
report_to $out/${c}_drv.rpt {
  report_check_types -max_slew -max_capacitance -max_fanout -violators
}
report_to $out/${c}_cells.rpt { report_cell_usage }
# the constraints as the timer now holds them: the derates read back
write_sdc -no_timestamp $out/${c}_back.sdc
puts "flow_read done $c"
