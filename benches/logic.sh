#!/bin/bash
# the logic's self-checking bench and its reset test, compiled from rtl/cal_ctrl.sv
set -u
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out" || exit 1

# the kit's clock gate from its own Verilog; Icarus apologises for each ifnone of the kit's
# specify blocks, which it ignores
kit=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
for tb in logic_tb logic_reset_tb; do
  iverilog -g2012 -Wall -o "$out/$tb.vvp" -s "$tb" rtl/cal_ctrl.sv "benches/$tb.sv" \
    -l "$kit/sg13g2_stdcell.v" -l "$kit/sg13g2_udp.v" 2>"$out/$tb.iverilog.log"
  rc=$?
  grep -v 'sorry: ifnone with an edge-sensitive path' "$out/$tb.iverilog.log" >&2
  [ $rc -eq 0 ] || exit 1
  timeout 600 vvp -n "$out/$tb.vvp" >"$out/$tb.log" 2>&1
  rc=$?
  cat "$out/$tb.log"
  if [ $rc -ne 0 ]; then
    echo "logic: $tb ended with status $rc" >&2
    exit 1
  fi
done

# each figure printed exactly once
for fig in "logic_tb failures" "logic_tb gated_clock_edges" "logic_reset_tb reset_unknowns"; do
  set -- $fig
  if [ "$(grep -c "^$2 = [0-9][0-9]*\$" "$out/$1.log")" != 1 ]; then
    echo "logic: $1 did not print $2" >&2
    exit 1
  fi
done
