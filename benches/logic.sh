#!/bin/bash
# the logic's self-checking bench and its reset test, compiled from rtl/cal_ctrl.sv
set -u
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out" || exit 1

for tb in logic_tb logic_reset_tb; do
  iverilog -g2012 -Wall -o "$out/$tb.vvp" -s "$tb" rtl/cal_ctrl.sv "benches/$tb.sv" || exit 1
  timeout 600 vvp -n "$out/$tb.vvp" >"$out/$tb.log" 2>&1
  rc=$?
  cat "$out/$tb.log"
  if [ $rc -ne 0 ]; then
    echo "logic: $tb ended with status $rc" >&2
    exit 1
  fi
done

# each figure printed exactly once
for fig in "logic_tb failures" "logic_reset_tb reset_unknowns"; do
  set -- $fig
  if [ "$(grep -c "^$2 = [0-9][0-9]*\$" "$out/$1.log")" != 1 ]; then
    echo "logic: $1 did not print $2" >&2
    exit 1
  fi
done
