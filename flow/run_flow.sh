#!/usr/bin/env bash
# SERTEL controller through the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2), in build/flow/:
# synthesis, floorplan, placement, clock tree, routing, then its own timing of the routed design at the slow and
# fast corners with a 5% derate (flow/sta.tcl). Prints route_violations, setup_slack_ns and hold_slack_ns
# (flow/flow_report.py). Any failing step exits non-zero: a figure is printed only from complete reports.
set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
WORK=$ROOT/build/flow
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
PYTHON=${PYTHON:-python3}
CORES=${NUM_CORES:-$(nproc)}
[ "$CORES" -gt 4 ] && CORES=4
for tool in make openroad yosys "$PYTHON"; do
  command -v "$tool" >/dev/null || { echo "flow: $tool not found"; exit 1; }
done
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no ORFS Makefile in $FLOW_HOME"; exit 1; }

KIT_LIB=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export SLOW_LIB_FILES=$KIT_LIB/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES=$KIT_LIB/sg13g2_stdcell_fast_1p32V_m40C.lib

rm -rf "$WORK"
mkdir -p "$WORK"
echo "flow: ORFS in $WORK (log flow.log, $CORES cores)"
if ! (cd "$FLOW_HOME" && timeout "${FLOW_TIMEOUT:-3600}" make -f "$FLOW_HOME/Makefile" \
      DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" SERTEL_ROOT="$ROOT" NUM_CORES="$CORES" \
      > "$WORK/flow.log" 2>&1); then
  tail -40 "$WORK/flow.log"
  echo "flow: ORFS failed"
  exit 1
fi

RES=$WORK/results/ihp-sg13g2/sertel_ctrl/base
LOGS=$WORK/logs/ihp-sg13g2/sertel_ctrl/base
REP=$WORK/reports/ihp-sg13g2/sertel_ctrl/base

SERTEL_RESULTS=$RES SERTEL_SDC=$ROOT/flow/constraint.sdc \
  timeout 900 openroad -no_init -no_splash -exit "$ROOT/flow/sta.tcl" > "$WORK/sta.log" 2>&1 || {
  tail -20 "$WORK/sta.log"; echo "flow: timing failed"; exit 1; }

"$PYTHON" "$ROOT/flow/flow_report.py" --route-log "$LOGS/5_2_route.log" --drc "$REP/5_route_drc.rpt" \
  --sta "$WORK/sta.log"
