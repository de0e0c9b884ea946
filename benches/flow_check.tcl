# The flow bench's checks of pll_ctrl's final database, once (no corner bears on them): the detailed
# router's own checker over the whole layout and the antenna check. Environment: FLOW_ODB
# (6_final.odb), FLOW_OUT (folder for the reports). Writes FLOW_OUT/final_drc.rpt (empty when clean)
# and FLOW_OUT/antenna.rpt; the antenna counts are in the log. Ends with the line 'flow_check done'.
foreach v {FLOW_ODB FLOW_OUT} {
  if {![info exists ::env($v)] || $::env($v) eq ""} { error "flow_check.tcl: $v is not set" }
}
read_db $::env(FLOW_ODB)
drt::check_drc -output_file $::env(FLOW_OUT)/final_drc.rpt
check_antennas -report_file $::env(FLOW_OUT)/antenna.rpt
puts "flow_check done"
