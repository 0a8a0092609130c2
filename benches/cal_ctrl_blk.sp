cal_ctrl_blk: the SAR closed through the logic, the real comparator and trim DAC, at {vddl}
* Stand-ins for the first stage's drains: vd and v1 each fed 5 uA and loaded by 100 kOhm to vss,
* plus a planted offset current Ios = 400 nA into v1. The DAC draws I_vd from vd and I_v1 from v1,
* so v1 - vd = R (Ios - I_v1 + I_vd): each code step moves it by 2 LSB * R (about 6 mV), and the
* balance sits at code c* = (Ios / LSB + 63) / 2. The comparator (inp = v1, inn = vd) keeps a trial
* bit while v1 > vd, so the SAR ends on floor(c*): code_err_lsb = code - c* lies in (-1, 0].
* LSB is read in this same run, from the DAC's total current after ready:
* I_T = 10 uA + Ios - (v1 + vd) / R, LSB = I_T / 63.
* Sequence: ok high from the start, en rises at 3.2 us; ready expected 24 clocks later. Then ok
* falls at 40 us and returns at 45 us: run and ready must drop and the calibration run again.
* Requires the Icarus object: make cosim (build/cal_ctrl.vvp under $ROOT).

.include $ROOT/sim/cal_ctrl.spice

.param rload = 100k
.param ios = 400n
Vin vin 0 {vdd}
Vddl vddl 0 {vddl}
Vdrv vdrv 0 {vddl}

* 1 MHz clock, en and ok through 1 kOhm into kit buffers (real edges)
Vck ckin 0 pulse(0 {vddl} 0.5u 1n 1n 0.499u 1u)
Ven enin 0 pwl(0 0 3.2u 0 3.201u {vddl})
Vok okin 0 pwl(0 {vddl} 40u {vddl} 40.001u 0 45u 0 45.001u {vddl})
Rck ckin cka 1k
Ren enin ena 1k
Rok okin oka 1k
Xbck clk cka vdrv 0 sg13g2_buf_1
Xben en ena vdrv 0 sg13g2_buf_1
Xbok ok oka vdrv 0 sg13g2_buf_1

* first-stage stand-in
Ia 0 vd 5u
Ib 0 v1 5u
Ios 0 v1 {ios}
Rd vd 0 {rload}
R1 v1 0 {rload}
* the nodes' own capacitance (gates of the mirror, wiring; estimate)
Cd vd 0 100f
C1 v1 0 200f

* trim DAC bias: hv PMOS mirror of a 2 uA reference (the bias block's it source)
Iref pg 0 2u
XPd pg pg vin vin sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u
XPo it pg vin vin sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u

Xdac vd v1 0 it vddl t0 t1 t2 t3 t4 t5 trimdac
Xcmp vddl 0 v1 vd cmpclk cmp comparator
Xcal vddl 0 clk en cmp ok run eq cmpclk t0 t1 t2 t3 t4 t5 ready cal_ctrl_sim
* eq and run drive the calsw equaliser and the level shifter: a kit buffer's input each
Xleq eqb eq vddl 0 sg13g2_buf_1
Xlrun runb run vddl 0 sg13g2_buf_1

.csparam vdl = {vddl}
.csparam rl = {rload}
.csparam iosv = {ios}
.control
save v(v1) v(vd) v(en) v(ok) v(ready) v(run) v(eq) v(cmpclk) v(cmp) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5)
tran 5n 75u
let vhalf = vdl/2
meas tran t_en when v(en)=$&vhalf rise=1
meas tran t_rdy when v(ready)=$&vhalf rise=1
let cal_us = 1e6*(t_rdy - t_en)
* the code, held, read 10 us after ready
let code = 0
let k = 0
let tr = t_rdy + 10u
while k < 6
  unlet vb
  meas tran vb find v(t$&k) at=$&tr
  if vb > vhalf
    let code = code + 2^k
  end
  let k = k + 1
end
meas tran v1r avg v(v1) from=$&tr to=39u
meas tran vdr avg v(vd) from=$&tr to=39u
let itot = 10u + iosv - (v1r + vdr)/rl
let lsb = itot/63
let cstar = (iosv/lsb + 63)/2
let code_err_lsb = code - cstar
* restart: ok falls at 40 us; ready must be low at 44 us and rise again
meas tran vrdy_off find v(ready) at=44u
meas tran t_rdy2 when v(ready)=$&vhalf rise=1 td=45u
let code2 = 0
let k = 0
let tr2 = t_rdy2 + 2u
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
* before the first clock edge (en low since t = 0): every output must already be low, not at
* the bridges' undefined level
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
let cal2_us = 1e6*(t_rdy2 - 45u)
echo "code = $&code"
echo "cal_us = $&cal_us"
echo "code_err_lsb = $&code_err_lsb"
echo "cal_code_ideal = $&cstar"
echo "cal_lsb_na = $&lsb_na"
echo "cal_restart_ok = $&restart_ok"
echo "cal_restart_us = $&cal2_us"
echo "cal_reset_low = $&idle_ok"
echo "cal_reset_vmax = $&qmax"
.endc
.end
