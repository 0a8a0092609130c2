set results $::env(RESULTS_DIR)
set corner $::env(STA_CORNER)

read_liberty $::env(LIB)
read_verilog $results/6_final.v
link_design cal_ctrl
read_spef $results/6_final.spef

set ::clock_tree_built 1
source $::env(SDC)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -violators

set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold [sta::time_sta_ui [sta::worst_slack_cmd min]]
# an unconstrained design reports an infinite slack
if {abs($setup) > 1e3 || abs($hold) > 1e3} {
  error "no constrained path at $corner"
}
puts "setup_slack_${corner}_ns = [format %.4f $setup]"
puts "hold_slack_${corner}_ns = [format %.4f $hold]"
