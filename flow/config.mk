# pll_ctrl through the kit's stock OpenROAD flow (ORFS in $FLOW_HOME, platform sky130hd).
# flow/run.sh copies this file, rtl/pll_ctrl.sv and flow/constraint.sdc into the run folder's src/
# and runs the flow there (WORK_HOME); nothing of the flow lives in the repository.
export DESIGN_NAME     = pll_ctrl
export DESIGN_NICKNAME = pll_ctrl
export PLATFORM        = sky130hd

# the SystemVerilog through Yosys's built-in read_slang
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(DESIGN_DIR)/pll_ctrl.sv
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc

# the stock flow repairs every corner it is given: the kit's slow (ss, 100 C, 1.60 V) and fast
# (ff, -40 C, 1.95 V) Liberty, both beyond the product's 1.71-1.89 V; the kit has no 125 C view
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# hold repaired past zero: the flow estimates wires from placement and global routes, the bench
# times the extracted routes with min RC at the fast corner
export HOLD_SLACK_MARGIN = 0.1

# ~1,100 cells: a small core at half utilisation routes in one pass
export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.60

# one seed for the whole flow (the detailed router's; placement is deterministic), two threads
export OR_SEED   = 1
export NUM_CORES = 2

# port budgets follow the clock tree: the flow's repair after the tree runs in flow/post_cts.tcl,
# which sources the constraints again (SDC_FILE is unset by then, hence a name of our own)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DESIGN_DIR)/post_cts.tcl
export PLL_CTRL_SDC           = $(DESIGN_DIR)/constraint.sdc
