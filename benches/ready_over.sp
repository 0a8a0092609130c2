ready_over: ready falls when VOUT is held about 5% high, with the logic acting

.include ip/ldo.spice
.include sim/cal_ctrl.spice

* supplies, through source resistances
Vvin vin_s 0 PWL(0 0 10u {vdd})
Rvin vin_s vin 0.5
Vvddl vddl_s 0 PWL(0 0 20u 0 25u {vddl})
Rvddl vddl_s vddl 1
* noiseless 0.6 V reference through 1 kOhm
Vref vref_s 0 0.6
Rref vref_s vref 1k noisy=0

* clock (1 MHz, 5 ns edges, from 26 us) and en, through source resistances
Vclk clk_s 0 PULSE(0 {vddl} 26u 5n 5n 495n 1u)
Rclk clk_s clk 100
Ven en_s 0 PWL(0 0 30u 0 30.01u {vddl})
Ren en_s en 1k

* the regulator and its logic (the equaliser's net is eqc: 'eq' is an operator in ngspice)
Xdut vin 0 vout vref vddl en run eqc cmpclk cmpout ok pg t0 t1 t2 t3 t4 t5 por_n ldo
Xlogic vddl 0 clk en cmpout ok pg por_n run eqc cmpclk t0 t1 t2 t3 t4 t5 ready cal_ctrl_sim
Xl_rdy ready_l ready vddl 0 sg13g2_buf_1

* load: 100 pF of cap_cmim and an hv NMOS sink of 0.1 mA from a 1:100 mirror
XCL vout 0 cap_cmim w=258u l=258u
Iref 0 nref 0.77u
XMR nref nref 0 0 sg13_hv_nmos w=10u l=0.5u ad=3.4e-12 as=3.4e-12 pd=20.68e-6 ps=20.68e-6
XML vout nref 0 0 sg13_hv_nmos w=1000u l=0.5u ng=100 ad=1.9e-10 as=1.93e-10 pd=1.038e-3 ps=1.06e-3

* the force: a 1.265 V bench supply through 2 Ohm and an hv PMOS switch, on at 80 us, long
* after ready has risen; its gate through 1 kOhm with 100 ns edges. ea sinks up to about a mA
* from VOUT while it is high, so VOUT sits a few mV under the supply.
Vfs fs_s 0 1.265
Rfs fs_s fs 2
Vfg fg_s 0 PWL(0 1.265 80u 1.265 80.1u 0)
Rfg fg_s fg 1k
Vfi fs fsi 0
XMF vout fg fsi fsi sg13_hv_pmos w=2000u l=0.45u ng=200 ad=3.8e-10 as=3.86e-10 pd=2.076e-3 ps=2.12e-3

.control
save vout ready pg run i(vfi)
tran 50n 100u 0 20n
let hv = vddl_c / 2
* ready high before the force, VOUT held within 5 mV of 1.26 V from 90 to 100 us
meas tran rdy_pre find v(ready) at=79.9u
meas tran v_hold_min min v(vout) from=90u to=100u
meas tran v_hold_max max v(vout) from=90u to=100u
meas tran i_hold avg i(vfi) from=90u to=100u
let t_v5 = 0
let t_rf = 0
meas tran t_v5 when v(vout)=1.26 rise=1 from=80u to=100u
meas tran t_rf when v(ready)=$&hv fall=1 from=80u to=100u
let ready_over_us = 999
if rdy_pre > hv
  if t_v5 > 0
    if t_rf > 0
      let ready_over_us = (t_rf - t_v5) * 1e6
    end
  end
end
if abs(v_hold_min - 1.26) > 0.005
  let ready_over_us = 999
end
if abs(v_hold_max - 1.26) > 0.005
  let ready_over_us = 999
end
let i_force_ma = i_hold * 1000
echo "ready_over_us = $&ready_over_us"
echo "v_hold_min = $&v_hold_min"
echo "v_hold_max = $&v_hold_max"
echo "i_force_ma = $&i_force_ma"
echo "rdy_pre = $&rdy_pre"
.endc
.csparam vddl_c = {vddl}
.end
