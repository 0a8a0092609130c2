current_design cal_ctrl

set period 1000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers: a kit buffer outside for clk and en; pgood's kit inverter, dshift's, the
# comparator's and por's output inverters, each about an inv_1 (por's is weaker, timed like en)
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {clk en}]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports {cmp ok pg por_n}]

# loads: a kit buffer on vddl (2.4 fF buf_1, 2.8 fF buf_2 on cmpclk) and some 50 um of wire
set_load 0.008 [all_outputs]

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# en, ok, pg and por_n change at any time and enter two flops each; en and por_n clear the
# first two asynchronously. A whole cycle to their first flop, and no hold or removal check.
set_input_delay 0 -clock clk [get_ports {en ok pg por_n}]
set_false_path -hold -from [get_ports {en ok pg por_n}]

# cmp: the comparator's latch, set within 8 ns of cmpclk rising at 2 mV overdrive and held to
# its next rise; cmpclk is this block's own flop, through a kit buf_2
set_input_delay {*}$outside -max 100 [get_ports cmp]
set_input_delay {*}$outside -min 0.5 [get_ports cmp]

# outputs: the analog benches see each output 0.3 ns after the edge and read it to 10 ns
set_output_delay {*}$outside -max [expr {$period - 10}] [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
