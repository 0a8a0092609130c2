discharge: enable and calibration at no load, then en falling and VOUT's discharge

.include ip/ldo.spice
.include sim/cal_ctrl.spice

* supplies, through source resistances
Vvin vin_s 0 PWL(0 0 2u {vdd} 55u {vdd})
Rvin vin_s vin 0.5
Vvddl vddl_s 0 PWL(0 0 3u 0 5u {vddl} 55u {vddl})
Rvddl vddl_s vddl 1
* noiseless 0.6 V reference through 1 kOhm
Vref vref_s 0 0.6
Rref vref_s vref 1k noisy=0

* clock (1 MHz, 5 ns edges) from 5 us; en high from 6 us to 45 us
Vclk clk_s 0 PULSE(0 {vddl} 5u 5n 5n 495n 1u)
Rclk clk_s clk 100
Ven en_s 0 PWL(0 0 6u 0 6.01u {vddl} 45u {vddl} 45.01u 0)
Ren en_s en 1k

* the regulator and its logic (the equaliser's net is eqc: 'eq' is an operator in ngspice)
Xdut vin 0 vout vref vddl en run eqc cmpclk cmpout ok pg t0 t1 t2 t3 t4 t5 por_n ldo
Xlogic vddl 0 clk en cmpout ok pg por_n run eqc cmpclk t0 t1 t2 t3 t4 t5 ready cal_ctrl_sim
Xl_rdy ready_l ready vddl 0 sg13g2_buf_1

* 100 pF of cap_cmim, and the hv NMOS sink of the regulator bench with no reference: no load
XCL vout 0 cap_cmim w=258u l=258u
Iref 0 nref 0
XMR nref nref 0 0 sg13_hv_nmos w=10u l=0.5u ad=3.4e-12 as=3.4e-12 pd=20.68e-6 ps=20.68e-6
XML vout nref 0 0 sg13_hv_nmos w=1000u l=0.5u ng=100 ad=1.9e-10 as=1.93e-10 pd=1.038e-3 ps=1.06e-3

.csparam vddl_c = {vddl}

.control
save vout en_s ready run xdut.en_hb
tran 20n 55u 0 20n
let vddl_v = vddl_c
let hv = vddl_v/2
* the sequence: the run reached its end, VOUT regulated and ready high before en falls, run
* and ready low after it
let seq_ok = 1
let t_end = time[length(time)-1]
if t_end < 54.9u
  let seq_ok = 0
end
let v_on = -1
let rdy_on = -1
let run_off = 99
let rdy_off = 99
meas tran v_on find v(vout) at=44.5u
meas tran rdy_on find v(ready) at=44.5u
meas tran run_off max v(run) from=47u to=55u
meas tran rdy_off max v(ready) from=47u to=55u
if abs(v_on - 1.2) > 0.012
  let seq_ok = 0
end
if rdy_on < 0.8*vddl_v
  let seq_ok = 0
end
if run_off > 0.1*vddl_v
  let seq_ok = 0
end
if rdy_off > 0.1*vddl_v
  let seq_ok = 0
end
* en's source past half vddl to VOUT at 0.1 V
let t_enf = 999
let t_dis = -1
meas tran t_enf when v(en_s)=$&hv fall=1 from=44u
meas tran t_dis when v(vout)=0.1 fall=1 from=44u
let discharge_us = 999
if t_dis > t_enf
  let discharge_us = (t_dis - t_enf)*1e6
end
* the discharge device off before run rises: en_hb low from 5 us before run's rise
let t_run = 999
meas tran t_run when v(run)=$&hv rise=1
let tb = t_run - 5u
let enhb_at_run = 99
meas tran enhb_at_run max v(xdut.en_hb) from=$&tb to=$&t_run
if enhb_at_run > 0.1
  let seq_ok = 0
end
let v_end = 99
meas tran v_end find v(vout) at=55u
let vout_end_mv = v_end*1000
if seq_ok = 0
  let discharge_us = 999
end
print seq_ok v_on rdy_on run_off rdy_off enhb_at_run
print discharge_us vout_end_mv
.endc
.end
