enable: VIN and VDDL up, then en, calibration and run into a resistive load (iload, 0 is no load)

.include ip/ldo.spice
.include sim/cal_ctrl.spice

* supplies, through source resistances
Vvin vin_s 0 PWL(0 0 5u {vdd} 70u {vdd})
Rvin vin_s vin 0.5
Vvddl vddl_s 0 PWL(0 0 5u 0 8u {vddl} 70u {vddl})
Rvddl vddl_s vddl 1
* noiseless 0.6 V reference through 1 kOhm
Vref vref_s 0 0.6
Rref vref_s vref 1k noisy=0

* clock (1 MHz, 5 ns edges, from 9 us) and en at 10 us, through source resistances; the bias is
* left to start from en
Vclk clk_s 0 PULSE(0 {vddl} 9u 5n 5n 495n 1u)
Rclk clk_s clk 100
Ven en_s 0 PWL(0 0 10u 0 10.01u {vddl} 70u {vddl})
Ren en_s en 1k

* the regulator and its logic (the equaliser's net is eqc: 'eq' is an operator in ngspice)
Xdut vin 0 vout vref vddl en run eqc cmpclk cmpout ok pg t0 t1 t2 t3 t4 t5 por_n ldo
Xlogic vddl 0 clk en cmpout ok pg por_n run eqc cmpclk t0 t1 t2 t3 t4 t5 ready cal_ctrl_sim
Xl_rdy ready_l ready vddl 0 sg13g2_buf_1

* load: 100 pF of cap_cmim and a resistor; iload = 0 is no load, the IP's own currents alone
XCL vout 0 cap_cmim w=258u l=258u
.if (iload > 0)
Rload vout 0 {1.2/iload}
.endif

.control
save vout run ready
tran 50n 70u 0 10n
let hv = vddl_c / 2
* run's rise; not found, every figure is void
let t_run = 0
meas tran t_run when v(run)=$&hv rise=1 from=10u
let vout_peak_enable_v = 99
let vout_ring_mv = 9999
let vout_end_v = 0
meas tran vout_end_v avg v(vout) from=60u to=70u
if t_run > 0
  meas tran vpk max v(vout) from=$&t_run to=70u
  meas tran vr_max max v(vout) from=60u to=70u
  meas tran vr_min min v(vout) from=60u to=70u
  let vout_peak_enable_v = vpk
  let vout_ring_mv = (vr_max - vr_min) * 1000
  let run_us = (t_run - 10u) * 1e6
  echo "run_us = $&run_us"
end
* VOUT out of regulation at the end voids the figures
if abs(vout_end_v - 1.2) > 0.012
  let vout_peak_enable_v = 99
  let vout_ring_mv = 9999
end
echo "vout_peak_enable_v = $&vout_peak_enable_v"
echo "vout_ring_mv = $&vout_ring_mv"
echo "vout_end_v = $&vout_end_v"
.endc
.param iload=0
.csparam vddl_c = {vddl}
.end
