# After the clock tree (ORFS's POST_CTS_TCL, with SKIP_CTS_REPAIR_TIMING = 1): the port budgets
# count from the tree's mean arrival (flow/constraint.sdc), known only now. Source the constraints
# again with the tree built, estimate the wires for the new loads, then the flow's own timing repair
# and legalisation, as cts.tcl would have run them.
set ::clock_tree_built 1
source $::env(PLL_CTRL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
