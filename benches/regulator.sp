regulator: the whole run, VIN alone, VDDL, enable, calibration, load plateaus, dropout dip, disable

.include ip/ldo.spice
.include sim/cal_ctrl.spice

* supplies, through source resistances
Vvin vin_s 0 PWL(0 0 10u {vdd} 220u {vdd} 221u 1.3 225u 1.3 226u {vdd} 270u {vdd})
Rvin vin_s vin 0.5
Vvddl vddl_s 0 PWL(0 0 20u 0 25u {vddl} 270u {vddl})
Rvddl vddl_s vddl 1
* noiseless 0.6 V reference through 1 kOhm
Vref vref_s 0 0.6
Rref vref_s vref 1k noisy=0

* clock (1 MHz, 5 ns edges, from 26 us) and en, through source resistances
Vclk clk_s 0 PULSE(0 {vddl} 26u 5n 5n 495n 1u)
Rclk clk_s clk 100
Ven en_s 0 PWL(0 0 30u 0 30.01u {vddl} 250u {vddl} 250.01u 0)
Ren en_s en 1k

* the regulator and its logic (the equaliser's net is eqc: 'eq' is an operator in ngspice)
Xdut vin 0 vout vref vddl en run eqc cmpclk cmpout ok pg t0 t1 t2 t3 t4 t5 por_n ldo
Xlogic vddl 0 clk en cmpout ok pg por_n run eqc cmpclk t0 t1 t2 t3 t4 t5 ready cal_ctrl_sim
* ready's user: a kit gate, as the supplied domain's logic loads it
Xl_rdy ready_l ready vddl 0 sg13g2_buf_1

* load: 100 pF of cap_cmim (the supplied domain's decoupling) and an hv NMOS sink
XCL vout 0 cap_cmim w=258u l=258u
* sink: 1:100 hv NMOS mirror driven by a reference current (1 uA per 0.1 mA of load); the sink's
* current is read through Vld. The reference's edges give the load's 1 us edges.
* reference currents trimmed at tt for 1, 0.1, 5 and 10 mA (the mirror's V_DS differs)
Iref 0 nref PWL(0 8.6u 100u 8.6u 101u 0.77u 130u 0.77u 131u 46.7u 160u 46.7u 161u 0.77u 190u 0.77u 195u 96u 270u 96u)
XMR nref nref 0 0 sg13_hv_nmos w=10u l=0.5u ad=3.4e-12 as=3.4e-12 pd=20.68e-6 ps=20.68e-6
Vld vout vld 0
XML vld nref 0 0 sg13_hv_nmos w=1000u l=0.5u ng=100 ad=1.9e-10 as=1.93e-10 pd=1.038e-3 ps=1.06e-3

.control
save vout vin en ready pg run eqc cmpclk cmpout ok t0 t1 t2 t3 t4 t5 i(vld) xdut.g xdut.v1 xdut.vd xdut.xcmp.p2 xdut.xcmp.p1
.include benches/regulator_lvsave.inc
tran 50n 270u 0 20n
* waveforms for the plot of make typ (scripts/plot_typ.py), written in the run's folder
let codev = (v(t0) gt vddl_c/2) + 2*(v(t1) gt vddl_c/2) + 4*(v(t2) gt vddl_c/2) + 8*(v(t3) gt vddl_c/2) + 16*(v(t4) gt vddl_c/2) + 32*(v(t5) gt vddl_c/2)
let iload_ma_t = i(vld) * 1000
linearize
wrdata regulator_wave.txt v(vout) v(xdut.g) v(xdut.v1) v(xdut.vd) iload_ma_t v(en) v(ready) codev v(vin)
setplot tran1
* plateau ends: |VOUT - 1.2 V|
meas tran v_p1 find v(vout) at=99.5u
meas tran v_p2 find v(vout) at=129.5u
meas tran v_p3 find v(vout) at=159.5u
meas tran v_p4 find v(vout) at=189.5u
meas tran v_p5 find v(vout) at=219.5u
meas tran v_p6 find v(vout) at=249.5u
meas tran i_p1 find i(vld) at=99.5u
meas tran i_p2 find i(vld) at=129.5u
meas tran i_p3 find i(vld) at=159.5u
meas tran i_p4 find i(vld) at=189.5u
meas tran i_p5 find i(vld) at=249.5u
let e1 = abs(v_p1 - 1.2)
let e2 = abs(v_p2 - 1.2)
let e3 = abs(v_p3 - 1.2)
let e4 = abs(v_p4 - 1.2)
let e5 = abs(v_p5 - 1.2)
let e6 = abs(v_p6 - 1.2)
let reg = e1
if e2 > reg
  let reg = e2
end
if e3 > reg
  let reg = e3
end
if e4 > reg
  let reg = e4
end
if e5 > reg
  let reg = e5
end
if e6 > reg
  let reg = e6
end
let reg_pct = reg / 1.2 * 100
let vout_err_mv = e1 * 1000
* enable to calibrated and within 1%
let verr = abs(v(vout) - 1.2)
meas tran t_rdy when v(ready)=0.6 rise=1 from=30u
meas tran t_band when verr=0.012 cross=last from=30u to=99.5u
let t_cal = t_rdy
if t_band > t_cal
  let t_cal = t_band
end
let ready_us = (t_cal - 30u) * 1e6
* ready: calibrated and vout in band
let hv = vddl_c / 2
meas tran v_at_rdy find v(vout) at=t_rdy
let vout_at_ready_mv = abs(v_at_rdy - 1.2) * 1000
meas tran rdy_a min v(ready) from=130u to=140u
meas tran rdy_b min v(ready) from=160u to=170u
let ready_steps_min = rdy_a / vddl_c
if rdy_b < rdy_a
  let ready_steps_min = rdy_b / vddl_c
end
* the dip: a crossing that is not found keeps its zero and fails its figure
let t_vx = 0
let t_rf = 0
let t_vb = 0
let t_rr = 0
meas tran t_vx when v(vout)=1.164 fall=1 from=219u to=249u
meas tran t_rf when v(ready)=$&hv fall=1 from=220u to=249u
meas tran t_vb when v(vout)=1.164 rise=last from=221u to=249u
let ready_dip_fall_us = 999
let ready_back_us = 999
if t_vx > 0
  if t_rf > 0
    let ready_dip_fall_us = (t_rf - t_vx) * 1e6
    meas tran t_rr when v(ready)=$&hv rise=1 from=$&t_rf to=249u
    if t_rr > 0
      if t_vb > 0
        let ready_back_us = (t_rr - t_vb) * 1e6
      end
    end
  end
end
* VOUT's lowest while VIN sits at 1.3 V: from VIN's fall through 1.3 V to its rise through it
* (through 0.5 Ohm VIN sits 5 mV under 1.3 V at 10 mA)
meas tran t_dip_in when v(vin)=1.3 fall=1 from=219u
meas tran t_dip_out when v(vin)=1.3 rise=1 from=$&t_dip_in
meas tran vout_dip_low_v min v(vout) from=$&t_dip_in to=$&t_dip_out
let dip_from_us = t_dip_in * 1e6
let dip_to_us = t_dip_out * 1e6
meas tran ok_dip_min_v min v(ok) from=219u to=249u
* scored edges A (130 us) and B (160 us)
meas tran va0 find v(vout) at=129.9u
meas tran va_min min v(vout) from=130u to=140u
meas tran va_max max v(vout) from=130u to=140u
meas tran vb0 find v(vout) at=159.9u
meas tran vb_min min v(vout) from=160u to=170u
meas tran vb_max max v(vout) from=160u to=170u
let step = va0 - va_min
if va_max - va0 > step
  let step = va_max - va0
end
if vb0 - vb_min > step
  let step = vb0 - vb_min
end
if vb_max - vb0 > step
  let step = vb_max - vb0
end
let step_mv = step * 1000
meas tran sa_min min v(vout) from=140u to=159.5u
meas tran sa_max max v(vout) from=140u to=159.5u
meas tran sb_min min v(vout) from=170u to=189.5u
meas tran sb_max max v(vout) from=170u to=189.5u
let sett = abs(sa_min - 1.2)
if abs(sa_max - 1.2) > sett
  let sett = abs(sa_max - 1.2)
end
if abs(sb_min - 1.2) > sett
  let sett = abs(sb_min - 1.2)
end
if abs(sb_max - 1.2) > sett
  let sett = abs(sb_max - 1.2)
end
let settle_pct = sett / 1.2 * 100
* unscored: the 0.1 -> 10 mA edge, and VOUT's peak after the dropout dip
meas tran d10_min min v(vout) from=190u to=215u
let dip10_mv = (1.2 - d10_min) * 1000
meas tran vpk_dip max v(vout) from=221u to=249u
let vout_peak_dip_v = vpk_dip
* the code held after calibration
meas tran b0 find v(t0) at=99u
meas tran b1 find v(t1) at=99u
meas tran b2 find v(t2) at=99u
meas tran b3 find v(t3) at=99u
meas tran b4 find v(t4) at=99u
meas tran b5 find v(t5) at=99u
let half = vddl_c / 2
let code = (b0 gt half) + 2 * (b1 gt half) + 4 * (b2 gt half) + 8 * (b3 gt half) + 16 * (b4 gt half) + 32 * (b5 gt half)
* offset before trim, at VOUT: (code - 31.5) LSBs of the DAC referred to VOUT
let offset_untrimmed_mv = (code - 31.5) * lsb_vout_c
meas tran c0 find v(t0) at=219u
meas tran c1 find v(t1) at=219u
meas tran c2 find v(t2) at=219u
meas tran c3 find v(t3) at=219u
meas tran c4 find v(t4) at=219u
meas tran c5 find v(t5) at=219u
let code_before_dip = (c0 gt half) + 2 * (c1 gt half) + 4 * (c2 gt half) + 8 * (c3 gt half) + 16 * (c4 gt half) + 32 * (c5 gt half)
meas tran d0 find v(t0) at=249u
meas tran d1 find v(t1) at=249u
meas tran d2 find v(t2) at=249u
meas tran d3 find v(t3) at=249u
meas tran d4 find v(t4) at=249u
meas tran d5 find v(t5) at=249u
let code_after_dip = (d0 gt half) + 2 * (d1 gt half) + 4 * (d2 gt half) + 8 * (d3 gt half) + 16 * (d4 gt half) + 32 * (d5 gt half)
* lv stress over the whole run
.include benches/regulator_lvpeak.inc
let lv_peak_v = lv_peak
.include benches/regulator_nodelow.inc
let node_low_v = node_low
echo "ready_us = $&ready_us"
echo "vout_err_mv = $&vout_err_mv"
echo "step_mv = $&step_mv"
echo "settle_pct = $&settle_pct"
echo "reg_pct = $&reg_pct"
echo "lv_peak_v = $&lv_peak_v"
echo "lv_peak_pair = $&lv_peak_dev"
echo "node_low_v = $&node_low_v"
echo "node_low_net = $&node_low_net"
echo "code = $&code"
echo "offset_untrimmed_mv = $&offset_untrimmed_mv"
echo "dip10_mv = $&dip10_mv"
echo "vout_peak_dip_v = $&vout_peak_dip_v"
echo "vout_at_ready_mv = $&vout_at_ready_mv"
echo "ready_steps_min = $&ready_steps_min"
echo "ready_dip_fall_us = $&ready_dip_fall_us"
echo "ready_back_us = $&ready_back_us"
echo "vout_dip_low_v = $&vout_dip_low_v"
echo "dip_from_us = $&dip_from_us"
echo "dip_to_us = $&dip_to_us"
echo "ok_dip_min_v = $&ok_dip_min_v"
echo "code_before_dip = $&code_before_dip"
echo "code_after_dip = $&code_after_dip"
let iload_1m_ma = i_p1 * 1000
let iload_100u_ma = i_p2 * 1000
let iload_5m_ma = i_p3 * 1000
let iload_100u_b_ma = i_p4 * 1000
let iload_10m_ma = i_p5 * 1000
echo "iload_1m_ma = $&iload_1m_ma"
echo "iload_100u_ma = $&iload_100u_ma"
echo "iload_5m_ma = $&iload_5m_ma"
echo "iload_100u_b_ma = $&iload_100u_b_ma"
echo "iload_10m_ma = $&iload_10m_ma"
.endc
.param lsb_vout_mv=1.2
.csparam vddl_c = {vddl}
.csparam lsb_vout_c = {lsb_vout_mv}
.end
