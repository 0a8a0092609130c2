ramp: en high through a slow VIN ramp; the trim must not run on a starved first stage

.include ip/ldo.spice
.include sim/cal_ctrl.spice

Vvin vin_s 0 PWL(0 0 1m {vdd} 1.1m {vdd})
Rvin vin_s vin 0.5
Vvddl vddl_s 0 {vddl}
Rvddl vddl_s vddl 1
Vref vref_s 0 0.6
Rref vref_s vref 1k noisy=0
Vclk clk_s 0 PULSE(0 {vddl} 0.5u 5n 5n 495n 1u)
Rclk clk_s clk 100
Ven en_s 0 PWL(0 0 1u 0 1.01u {vddl})
Ren en_s en 1k

Xdut vin 0 vout vref vddl en run eqc cmpclk cmpout ok pg t0 t1 t2 t3 t4 t5 por_n ldo
Xlogic vddl 0 clk en cmpout ok pg por_n run eqc cmpclk t0 t1 t2 t3 t4 t5 ready cal_ctrl_sim
Xl_rdy ready_l ready vddl 0 sg13g2_buf_1
XCL vout 0 cap_cmim w=258u l=258u
Rload vout 0 1.2k

.control
save vout vin ready xdut.ok_h t0 t1 t2 t3 t4 t5
tran 100n 1.1m 0 20n
meas tran v_end find v(vout) at=1.05m
meas tran t_ok when v(xdut.ok_h)=0.6 rise=1
meas tran vin_ok find v(vin) at=t_ok
let okh_vin_v = vin_ok
meas tran t_rdy when v(ready)=0.6 rise=1
meas tran vin_rdy find v(vin) at=t_rdy
let ready_vin_v = vin_rdy
meas tran v_rdy find v(vout) at=t_rdy
let vout_at_ready_mv = abs(v_rdy - 1.2) * 1000
meas tran b0 find v(t0) at=1.05m
meas tran b1 find v(t1) at=1.05m
meas tran b2 find v(t2) at=1.05m
meas tran b3 find v(t3) at=1.05m
meas tran b4 find v(t4) at=1.05m
meas tran b5 find v(t5) at=1.05m
let half = vddl_c / 2
let code = (b0 gt half) + 2 * (b1 gt half) + 4 * (b2 gt half) + 8 * (b3 gt half) + 16 * (b4 gt half) + 32 * (b5 gt half)
let vout_err_mv = abs(v_end - 1.2) * 1000
echo "vout_err_mv = $&vout_err_mv"
echo "okh_vin_v = $&okh_vin_v"
echo "ready_vin_v = $&ready_vin_v"
echo "vout_at_ready_mv = $&vout_at_ready_mv"
echo "code = $&code"
.endc
.csparam vddl_c = {vddl}
.end
