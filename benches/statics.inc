Vst_hi st_hi 0 {vddl}
Rst_hi st_hi st_hi_r 1k
Rst_lo st_lo_r 0 1k
Rst_en st_hi st_en_r 1k
Xb_en en st_en_r vddl 0 sg13g2_buf_2
Xb_run run st_hi_r vddl 0 sg13g2_buf_2
Xb_eq eq st_lo_r vddl 0 sg13g2_buf_2
Xb_cclk cmpclk st_lo_r vddl 0 sg13g2_buf_2
Xb_t0 t0 st_lo_r vddl 0 sg13g2_buf_2
Xb_t1 t1 st_lo_r vddl 0 sg13g2_buf_2
Xb_t2 t2 st_lo_r vddl 0 sg13g2_buf_2
Xb_t3 t3 st_lo_r vddl 0 sg13g2_buf_2
Xb_t4 t4 st_lo_r vddl 0 sg13g2_buf_2
Xb_t5 t5 st_hi_r vddl 0 sg13g2_buf_2
Xl_cmp cmpout_l cmpout vddl 0 sg13g2_buf_1
Xl_ok ok_l ok vddl 0 sg13g2_buf_1
Xl_pg pg_l pg vddl 0 sg13g2_buf_1
