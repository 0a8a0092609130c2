.subckt cal_ctrl_sim vddl vss clk en cmp ok pg por_n run eq cmpclk t0 t1 t2 t3 t4 t5 ready

* inputs at vddl/2, one threshold so that no input is ever unknown
Ain [clk en cmp ok pg por_n] [d_clk d_en d_cmp d_ok d_pg d_por_n] cal_in
.model cal_in adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=10p fall_delay=10p

* one input vector and one output vector, in the module's port order, t[5:0] msb first
Acal [d_clk d_en d_cmp d_ok d_pg d_por_n] [d_run d_eq d_cmpclk d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_ready] cal_vlog
.model cal_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_ctrl.vvp"] delay=0.3n

* 200 ps edges, a kit flop's own: a 50 ps edge kicked an unloaded buffer 0.13 V past its rails
Aout [d_run d_eq d_cmpclk d_t0 d_t1 d_t2 d_t3 d_t4 d_t5 d_ready]
+ [a_run a_eq a_cmpclk a_t0 a_t1 a_t2 a_t3 a_t4 a_t5 a_ready] cal_out
.model cal_out dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=200p t_fall=200p

* kit output buffers on vddl; cmpclk drives the comparator's clock inverter and wiring
Xb_run run a_run vddl vss sg13g2_buf_1
Xb_eq eq a_eq vddl vss sg13g2_buf_1
Xb_ck cmpclk a_cmpclk vddl vss sg13g2_buf_2
Xb_t0 t0 a_t0 vddl vss sg13g2_buf_1
Xb_t1 t1 a_t1 vddl vss sg13g2_buf_1
Xb_t2 t2 a_t2 vddl vss sg13g2_buf_1
Xb_t3 t3 a_t3 vddl vss sg13g2_buf_1
Xb_t4 t4 a_t4 vddl vss sg13g2_buf_1
Xb_t5 t5 a_t5 vddl vss sg13g2_buf_1
Xb_rdy ready a_ready vddl vss sg13g2_buf_1
.ends cal_ctrl_sim
