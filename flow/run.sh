#!/bin/sh
# pll_ctrl through the kit's stock OpenROAD flow: flow/run.sh RUN_DIR
# Copies the RTL, flow/config.mk, flow/constraint.sdc and flow/post_cts.tcl into RUN_DIR/src and
# runs the flow in $FLOW_HOME from there into RUN_DIR (results/, reports/, logs/), then the
# platform's KLayout DRC on the final GDS. Exits non-zero when any step fails.
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
[ $# -eq 1 ] || { echo "usage: $0 RUN_DIR" >&2; exit 2; }
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "no OpenROAD flow at FLOW_HOME=${FLOW_HOME:-}" >&2; exit 1; }
mkdir -p "$1"
run=$(cd "$1" && pwd)
rm -rf "$run/src" "$run/results" "$run/reports" "$run/logs" "$run/objects"
mkdir -p "$run/src"
cp "$root/rtl/pll_ctrl.sv" "$root/flow/config.mk" "$root/flow/constraint.sdc" \
   "$root/flow/post_cts.tcl" "$run/src/"
cd "$run"
# Yosys's abc hangs with a long TMPDIR; the flow's own seed is OR_SEED (config.mk)
TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$run/src/config.mk" WORK_HOME="$run" finish drc
