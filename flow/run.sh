#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow
rpt=$work/reports/ihp-sg13g2/cal_ctrl/base
res=$work/results/ihp-sg13g2/cal_ctrl/base
lib=$flow_home/platforms/ihp-sg13g2/lib

fail() { echo "flow: $*" >&2; exit 1; }

# a fresh run, so that no report is left from an earlier one
rm -rf "$work"
mkdir -p "$work"
cd "$work"
unset MAKEFLAGS MFLAGS MAKELEVEL
orfs=(make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" NUM_CORES=2)

"${orfs[@]}" finish >flow.log 2>&1 || { tail -30 flow.log >&2; fail "make finish failed (build/flow/flow.log)"; }

# the kit deck's global density rules are for a whole chip and its fill, in 800 um windows;
# its own switch leaves them out of this 104 by 106 um block
"${orfs[@]}" KLAYOUT_CMD="klayout -rd densityRules=false" drc >drc.log 2>&1 \
  || { tail -30 drc.log >&2; fail "make drc failed (build/flow/drc.log)"; }

# routing and DRC violations, from the flow's own reports
[ -f "$rpt/5_route_drc.rpt" ] || fail "no 5_route_drc.rpt"
route=$(grep -c 'violation type:' "$rpt/5_route_drc.rpt" || true)
antenna=$(grep -o 'Found [0-9]* net violations' "$work/logs/ihp-sg13g2/cal_ctrl/base/5_2_route.log" \
  | tail -1 | grep -o '[0-9]*' || true)
[[ $antenna =~ ^[0-9]+$ ]] || fail "no antenna count in 5_2_route.log"
drc=$(cat "$rpt/6_drc_count.rpt" 2>/dev/null || true)
[[ $drc =~ ^[0-9]+$ ]] || fail "no count in 6_drc_count.rpt"
grep -q 'Number of DRC errors' drc.log || fail "KLayout did not finish its deck"

# the final design at each corner alone, 5% derate
for corner in slow fast; do
  case $corner in
    slow) liberty=$lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  RESULTS_DIR=$res STA_CORNER=$corner LIB=$liberty SDC=$root/flow/cal_ctrl.sdc \
    sta -no_init -no_splash -exit "$root/flow/sta.tcl" >"sta_$corner.log" 2>&1 \
    || fail "OpenSTA failed at $corner (build/flow/sta_$corner.log)"
done
slack() {
  local v
  v=$(sed -n "s/^$1 = //p" "sta_$2.log")
  [[ $v =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "no $1 in sta_$2.log"
  echo "$v"
}
setup_slow=$(slack setup_slack_slow_ns slow)
setup_fast=$(slack setup_slack_fast_ns fast)
hold_slow=$(slack hold_slack_slow_ns slow)
hold_fast=$(slack hold_slack_fast_ns fast)
min() { awk -v a="$1" -v b="$2" 'BEGIN { print (a < b) ? a : b }'; }

# the final netlist as the kit's transistor cells, for the shutdown bench
cd "$root"
python3 scripts/vlog2spice.py build/flow/results/ihp-sg13g2/cal_ctrl/base/6_final.v \
  build/flow/cal_ctrl_cells.spice || fail "vlog2spice failed"
cd "$work"

cells=$(grep -c '^ *sg13g2_' "$res/6_final.v" || true)
echo "route_drc = $route"
echo "antenna_nets = $antenna"
echo "klayout_drc = $drc"
echo "violations = $((route + antenna + drc))"
echo "cells = $cells"
echo "setup_slack_slow_ns = $setup_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_slow_ns = $hold_slow"
echo "hold_slack_fast_ns = $hold_fast"
echo "setup_slack_ns = $(min "$setup_slow" "$setup_fast")"
echo "hold_slack_ns = $(min "$hold_slow" "$hold_fast")"
