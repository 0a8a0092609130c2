cal_ctrl_blk: the SAR closed through the logic, the real comparator and trim DAC; ready gated by pg

.include $ROOT/sim/cal_ctrl.spice

.param rload = 100k
.param ios = 400n
Vin vin 0 {vdd}
Vddl vddl 0 {vddl}
Vdrv vdrv 0 {vddl}

* clock, en, ok and pg through 1 kOhm into kit buffers; clock edges at x.5 us. pg: 0.9 us low at
* five phases (33.49, 37.55, 41.75, 46.0, 50.25 us), 2 us low at 58.3 us, low from 70 to 105 us
* while ok falls at 70 us and returns at 75 us
Vck ckin 0 pulse(0 {vddl} 0.5u 1n 1n 0.499u 1u)
Ven enin 0 pwl(0 0 3.2u 0 3.201u {vddl})
Vok okin 0 pwl(0 {vddl} 70u {vddl} 70.001u 0 75u 0 75.001u {vddl})
Vpg pgin 0 pwl(0 {vddl} 33.49u {vddl} 33.491u 0 34.39u 0 34.391u {vddl}
+ 37.55u {vddl} 37.551u 0 38.45u 0 38.451u {vddl} 41.75u {vddl} 41.751u 0 42.65u 0 42.651u {vddl}
+ 46.0u {vddl} 46.001u 0 46.9u 0 46.901u {vddl} 50.25u {vddl} 50.251u 0 51.15u 0 51.151u {vddl}
+ 58.3u {vddl} 58.301u 0 60.3u 0 60.301u {vddl} 70u {vddl} 70.001u 0 105u 0 105.001u {vddl})
Rck ckin cka 1k
Ren enin ena 1k
Rok okin oka 1k
Rpg pgin pga 1k
Xbck clk cka vdrv 0 sg13g2_buf_1
Xben en ena vdrv 0 sg13g2_buf_1
Xbok ok oka vdrv 0 sg13g2_buf_1
Xbpg pg pga vdrv 0 sg13g2_buf_1

* first-stage stand-in: 5 uA each into 100 kOhm, Ios more into v1; one code step moves v1 - vd
* by 2 LSB * R, the balance is c* = (Ios / LSB + 63) / 2, the SAR ends on floor(c*); node
* capacitance an estimate (mirror gates, wiring)
Ia 0 vd 5u
Ib 0 v1 5u
Ios 0 v1 {ios}
Rd vd 0 {rload}
R1 v1 0 {rload}
Cd vd 0 100f
C1 v1 0 200f

* the dac's it: an hv PMOS mirror of 2 uA, as the bias block's source
Iref pref 0 2u
XPd pref pref vin vin sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u
XPo it pref vin vin sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u

Xdac vd v1 0 it vddl t0 t1 t2 t3 t4 t5 trimdac
Xcmp vddl 0 v1 vd cmpclk cmp comparator
Xcal vddl 0 clk en cmp ok pg vddl run eq cmpclk t0 t1 t2 t3 t4 t5 ready cal_ctrl_sim
* eq and run load: the equaliser's and the level shifter's input, a kit buffer each
Xleq eqb eq vddl 0 sg13g2_buf_1
Xlrun runb run vddl 0 sg13g2_buf_1

.csparam vdl = {vddl}
.csparam rl = {rload}
.csparam iosv = {ios}
.control
save v(v1) v(vd) v(en) v(ok) v(pg) v(ready) v(run) v(eq) v(cmpclk) v(cmp) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5)
tran 5n 114u
let vhalf = vdl/2
meas tran t_en when v(en)=$&vhalf rise=1
meas tran t_run when v(run)=$&vhalf rise=1
meas tran t_rdy when v(ready)=$&vhalf rise=1
let cal_us = 1e6*(t_run - t_en)
let ready_after_run_us = 1e6*(t_rdy - t_run)
* the code, held, 5 us after run
let code = 0
let k = 0
let tr = t_run + 5u
while k < 6
  unlet vb
  meas tran vb find v(t$&k) at=$&tr
  if vb > vhalf
    let code = code + 2^k
  end
  let k = k + 1
end
meas tran v1r avg v(v1) from=$&tr to=33u
meas tran vdr avg v(vd) from=$&tr to=33u
* the dac's total current read in this run gives the lsb
let itot = 10u + iosv - (v1r + vdr)/rl
let lsb = itot/63
let cstar = (iosv/lsb + 63)/2
let code_err_lsb = code - cstar
* 0.9 us pg pulses: ready stays high
meas tran rdy_pulses min v(ready) from=33u to=56u
let pulse_ready_min = rdy_pulses/vdl
* 2 us pulse: ready falls and returns
meas tran t_pf when v(ready)=$&vhalf fall=1 from=58u to=69u
meas tran t_pr when v(ready)=$&vhalf rise=1 from=58u to=69u
let pulse2_fall_us = 1e6*(t_pf - 58.3u)
let pulse2_back_us = 1e6*(t_pr - 60.3u)
* ok low at 70 us: ready low, run again after ok returns, same code; pg low: ready stays low
meas tran vrdy_off find v(ready) at=74u
meas tran t_run2 when v(run)=$&vhalf rise=1 from=75u to=105u
let code2 = 0
let k = 0
let tr2 = t_run2 + 2u
while k < 6
  unlet vb
  meas tran vb find v(t$&k) at=$&tr2
  if vb > vhalf
    let code2 = code2 + 2^k
  end
  let k = k + 1
end
let restart_ok = 0
if vrdy_off < vhalf
  if code2 = code
    let restart_ok = 1
  end
end
meas tran pg0_run_v find v(run) at=104u
meas tran rdy_pg0 max v(ready) from=74u to=105u
let pg0_ready_max = rdy_pg0/vdl
* pg back at 105 us: ready without a new calibration
meas tran t_rdy3 when v(ready)=$&vhalf rise=1 from=105u to=114u
let pg_back_us = 1e6*(t_rdy3 - 105u)
let code3 = 0
let k = 0
while k < 6
  unlet vb
  meas tran vb find v(t$&k) at=113.5u
  if vb > vhalf
    let code3 = code3 + 2^k
  end
  let k = k + 1
end
* before the first clock edge every output is low, not at the bridges' undefined level
let idle_ok = 1
let vlow = vdl/10
meas tran q1 max v(run) from=0.1u to=0.45u
meas tran q2 max v(eq) from=0.1u to=0.45u
meas tran q3 max v(cmpclk) from=0.1u to=0.45u
meas tran q4 max v(ready) from=0.1u to=0.45u
meas tran q5 max v(t0) from=0.1u to=0.45u
meas tran q6 max v(t5) from=0.1u to=0.45u
let qmax = max(q1, max(q2, max(q3, max(q4, max(q5, q6)))))
if qmax > vlow
  let idle_ok = 0
end
let lsb_na = 1e9*lsb
let cal2_us = 1e6*(t_run2 - 75u)
echo "code = $&code"
echo "cal_us = $&cal_us"
echo "ready_after_run_us = $&ready_after_run_us"
echo "code_err_lsb = $&code_err_lsb"
echo "cal_code_ideal = $&cstar"
echo "cal_lsb_na = $&lsb_na"
echo "pulse_ready_min = $&pulse_ready_min"
echo "pulse2_fall_us = $&pulse2_fall_us"
echo "pulse2_back_us = $&pulse2_back_us"
echo "cal_restart_ok = $&restart_ok"
echo "cal_restart_us = $&cal2_us"
echo "pg0_run_v = $&pg0_run_v"
echo "pg0_ready_max = $&pg0_ready_max"
echo "pg_back_us = $&pg_back_us"
echo "code_pg_back = $&code3"
echo "cal_reset_low = $&idle_ok"
echo "cal_reset_vmax = $&qmax"
.endc
.end
