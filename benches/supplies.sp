supplies: VDDL lost for 0.1, 1 and 30 us and restored after ready, a VIN brown-out to 1.1 V at 10 mA, then en low and VIN removed

.include ip/ldo.spice
.include sim/cal_ctrl.spice

* supplies, through source resistances; VDDL lost three times with 10 ns edges (at 45, 85 and
* 126 us), VIN down to 1.1 V and back with 1 us edges (207 to 212 us), VIN removed with en low
Vvin vin_s 0 PWL(0 0 5u {vdd} 207u {vdd} 208u 1.1 211u 1.1 212u {vdd} 255u {vdd} 256u 0 262u 0)
Rvin vin_s vin 0.5
Vvddl vddl_s 0 PWL(0 0 5u 0 8u {vddl} 45u {vddl} 45.01u 0 45.11u 0 45.12u {vddl}
+ 85u {vddl} 85.01u 0 86.01u 0 86.02u {vddl} 126u {vddl} 126.01u 0 156.01u 0 156.02u {vddl}
+ 262u {vddl})
Rvddl vddl_s vddl 1
* noiseless 0.6 V reference through 1 kOhm
Vref vref_s 0 0.6
Rref vref_s vref 1k noisy=0

* clock (1 MHz, 5 ns edges, from 9 us) and en (high at 10 us, low at 250 us), through source
* resistances
Vclk clk_s 0 PULSE(0 {vddl} 9u 5n 5n 495n 1u)
Rclk clk_s clk 100
Ven en_s 0 PWL(0 0 10u 0 10.01u {vddl} 250u {vddl} 250.01u 0)
Ren en_s en 1k

* the regulator and its logic (the equaliser's net is eqc: 'eq' is an operator in ngspice)
Xdut vin 0 vout vref vddl en run eqc cmpclk cmpout ok pg t0 t1 t2 t3 t4 t5 por_n ldo
Xlogic vddl 0 clk en cmpout ok pg por_n run eqc cmpclk t0 t1 t2 t3 t4 t5 ready cal_ctrl_sim
* ready's user: a kit gate, as the supplied domain's logic loads it
Xl_rdy ready_l ready vddl 0 sg13g2_buf_1

* load: 100 pF of cap_cmim and a 1:100 hv NMOS mirror sink, read through Vld; reference
* currents trimmed at tt for 0.1 and 10 mA (as in the regulator bench), 10 mA from 196 us with a
* 1 us edge
XCL vout 0 cap_cmim w=258u l=258u
Iref 0 nref PWL(0 0.77u 196u 0.77u 197u 96u 262u 96u)
XMR nref nref 0 0 sg13_hv_nmos w=10u l=0.5u ad=3.4e-12 as=3.4e-12 pd=20.68e-6 ps=20.68e-6
Vld vout vld 0
XML vld nref 0 0 sg13_hv_nmos w=1000u l=0.5u ng=100 ad=1.9e-10 as=1.93e-10 pd=1.038e-3 ps=1.06e-3

.control
save vout vin vddl en ready por_n ok run i(vld)
.include benches/supplies_lvsave.inc
tran 50n 262u 0 20n
let hv = vddl_c / 2
* before the first loss: ready up at 0.1 mA
meas tran rdy0 find v(ready) at=44.9u
meas tran vout0 find v(vout) at=44.9u
meas tran i0 find i(vld) at=44.9u
* each VDDL loss: vddl's fall to 10% and return to 90%, por_n's lowest from the loss to 2 us
* after the return and its level at the return (the logic's reset held with vddl back), ready's
* first rise after the loss within the window up to the next event, and VOUT there; a rise that is
* not found keeps its zero and gives 999
let v10 = 0.1 * vddl_c
let v90 = 0.9 * vddl_c
meas tran t_off1 when v(vddl)=$&v10 fall=1 from=44.9u
meas tran t_off2 when v(vddl)=$&v10 fall=1 from=84.9u
meas tran t_off3 when v(vddl)=$&v10 fall=1 from=125.9u
meas tran t_ret1 when v(vddl)=$&v90 rise=1 from=45.05u
meas tran t_ret2 when v(vddl)=$&v90 rise=1 from=85.5u
meas tran t_ret3 when v(vddl)=$&v90 rise=1 from=140u
let t_end1 = t_ret1 + 2u
let t_end2 = t_ret2 + 2u
let t_end3 = t_ret3 + 2u
meas tran por_min1 min v(por_n) from=45u to=$&t_end1
meas tran por_min2 min v(por_n) from=85u to=$&t_end2
meas tran por_min3 min v(por_n) from=126u to=$&t_end3
meas tran por_at1 find v(por_n) at=$&t_ret1
meas tran por_at2 find v(por_n) at=$&t_ret2
meas tran por_at3 find v(por_n) at=$&t_ret3
let t_rr1 = 0
let t_rr2 = 0
let t_rr3 = 0
meas tran t_rr1 when v(ready)=$&hv rise=1 from=$&t_off1 to=85u
meas tran t_rr2 when v(ready)=$&hv rise=1 from=$&t_off2 to=126u
meas tran t_rr3 when v(ready)=$&hv rise=1 from=$&t_off3 to=196u
let vddl_loss1_mv = 999
let vddl_loss1_back_us = 999
if t_rr1 > 0
  meas tran vr1 find v(vout) at=$&t_rr1
  let vddl_loss1_mv = abs(vr1 - 1.2) * 1000
  let vddl_loss1_back_us = (t_rr1 - t_ret1) * 1e6
end
let por_low1_vddl = por_min1 / vddl_c
let por_held1_vddl = por_at1 / vddl_c
let vddl_loss2_mv = 999
let vddl_loss2_back_us = 999
if t_rr2 > 0
  meas tran vr2 find v(vout) at=$&t_rr2
  let vddl_loss2_mv = abs(vr2 - 1.2) * 1000
  let vddl_loss2_back_us = (t_rr2 - t_ret2) * 1e6
end
let por_low2_vddl = por_min2 / vddl_c
let por_held2_vddl = por_at2 / vddl_c
let vddl_loss3_mv = 999
let vddl_loss3_back_us = 999
if t_rr3 > 0
  meas tran vr3 find v(vout) at=$&t_rr3
  let vddl_loss3_mv = abs(vr3 - 1.2) * 1000
  let vddl_loss3_back_us = (t_rr3 - t_ret3) * 1e6
end
let por_low3_vddl = por_min3 / vddl_c
let por_held3_vddl = por_at3 / vddl_c
* a reset that did not hold with vddl back leaves the logic in any state
if por_held1_vddl > 0.5
  let vddl_loss1_mv = 999
end
if por_held2_vddl > 0.5
  let vddl_loss2_mv = 999
end
if por_held3_vddl > 0.5
  let vddl_loss3_mv = 999
end
let ready_after_vddl_mv = max(vddl_loss1_mv, max(vddl_loss2_mv, vddl_loss3_mv))
* the brown-out at 10 mA: ok's lowest, ready's fall in the dip and its first rise after it
meas tran i10 find i(vld) at=206.9u
meas tran vout10 find v(vout) at=206.9u
meas tran rdy10 find v(ready) at=206.9u
meas tran vin_low min v(vin) from=207u to=212u
meas tran ok_dip_min min v(ok) from=207u to=220u
meas tran rdy_dip_min min v(ready) from=207u to=220u
let t_rb = 0
meas tran t_rb when v(ready)=$&hv rise=1 from=207u to=250u
let ready_after_brownout_mv = 999
let brownout_back_us = 999
if t_rb > 0
  meas tran vrb find v(vout) at=$&t_rb
  let ready_after_brownout_mv = abs(vrb - 1.2) * 1000
  let brownout_back_us = (t_rb - 212u) * 1e6
end
* each event starts from ready high with VOUT in regulation at its load, or its figure is void
if (rdy0 lt hv) + (abs(vout0 - 1.2) gt 0.012) + (abs(i0 - 0.1m) gt 0.02m) > 0
  let ready_after_vddl_mv = 999
end
if (rdy10 lt hv) + (abs(vout10 - 1.2) gt 0.012) + (abs(i10 - 10m) gt 1m) > 0
  let ready_after_brownout_mv = 999
end
* lv stress and the lowest node over the whole run
.include benches/supplies_lvpeak.inc
let lv_peak_v = lv_peak
.include benches/supplies_nodelow.inc
let node_low_v = node_low
let vin_low_v = vin_low
let ok_dip_min_vddl = ok_dip_min / vddl_c
let ready_dip_min_vddl = rdy_dip_min / vddl_c
echo "ready_after_vddl_mv = $&ready_after_vddl_mv"
echo "ready_after_brownout_mv = $&ready_after_brownout_mv"
echo "lv_peak_v = $&lv_peak_v"
echo "lv_peak_pair = $&lv_peak_dev"
echo "node_low_v = $&node_low_v"
echo "node_low_net = $&node_low_net"
echo "vddl_loss1_mv = $&vddl_loss1_mv"
echo "vddl_loss2_mv = $&vddl_loss2_mv"
echo "vddl_loss3_mv = $&vddl_loss3_mv"
echo "vddl_loss1_back_us = $&vddl_loss1_back_us"
echo "vddl_loss2_back_us = $&vddl_loss2_back_us"
echo "vddl_loss3_back_us = $&vddl_loss3_back_us"
echo "por_low1_vddl = $&por_low1_vddl"
echo "por_low2_vddl = $&por_low2_vddl"
echo "por_low3_vddl = $&por_low3_vddl"
echo "por_held1_vddl = $&por_held1_vddl"
echo "por_held2_vddl = $&por_held2_vddl"
echo "por_held3_vddl = $&por_held3_vddl"
echo "brownout_back_us = $&brownout_back_us"
echo "vin_low_v = $&vin_low_v"
echo "ok_dip_min_vddl = $&ok_dip_min_vddl"
echo "ready_dip_min_vddl = $&ready_dip_min_vddl"
.endc
.csparam vddl_c = {vddl}
.end
