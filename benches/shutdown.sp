shutdown: power-down from power-up, VIN and VDDL present and the clock running, with the logic as the kit's transistor cells

.include ip/ldo.spice
.include sim/cal_ctrl_cells.spice

* supplies through source resistances, each through an ammeter into the IP and its logic
Vvin vin_s 0 PWL(0 0 2u {vdd} 20u {vdd})
Rvin vin_s vin_r 0.5
Vivin vin_r vin 0
Vvddl vddl_s 0 PWL(0 0 3u 0 5u {vddl} 20u {vddl})
Rvddl vddl_s vddl_r 1
Vivddl vddl_r vddl 0
* noiseless 0.6 V reference through 1 kOhm
Vref vref_s 0 0.6
Rref vref_s vref 1k noisy=0

* clock (1 MHz, 5 ns edges) from 5 us; en low through the whole run
Vclk clk_s 0 PULSE(0 {vddl} 5u 5n 5n 495n 1u)
Rclk clk_s clk 100
Ven en_s 0 0
Ren en_s en 1k

* the regulator and its logic (the equaliser's net is eqc: 'eq' is an operator in ngspice)
Xdut vin 0 vout vref vddl en run eqc cmpclk cmpout ok pg t0 t1 t2 t3 t4 t5 por_n ldo
Xlogic vddl 0 clk en cmpout ok pg por_n run eqc cmpclk t0 t1 t2 t3 t4 t5 ready cal_ctrl
Xl_rdy ready_l ready vddl 0 sg13g2_buf_1

* 100 pF of cap_cmim, and the hv NMOS sink of the regulator bench with no reference: no load
XCL vout 0 cap_cmim w=258u l=258u
Iref 0 nref 0
XMR nref nref 0 0 sg13_hv_nmos w=10u l=0.5u ad=3.4e-12 as=3.4e-12 pd=20.68e-6 ps=20.68e-6
XML vout nref 0 0 sg13_hv_nmos w=1000u l=0.5u ng=100 ad=1.9e-10 as=1.93e-10 pd=1.038e-3 ps=1.06e-3

.csparam vddl_c = {vddl}
.csparam vdd_c = {vdd}
* the kit's flops stopped on a too small step with the project's options alone; a tighter
* charge tolerance carries them
.option chgtol=1e-16

.control
save vout ready run ok eqc cmpclk xdut.g xdut.ok_h i(vivin) i(vivddl) xlogic.n_gclk
* the gated state holds from about 8 us, once por has released: over 15 to 20 us the sum reads
* 0.1% above its value over 55 to 60 us at fast and 0.9% above at tt, where vin's 0.2 to 0.5 nA
* is still settling
tran 20n 20u 0 20n
let vddl_v = vddl_c
* the state: the run reached its end; outputs, ok_h and VOUT low, g at VIN, the gated clock
* low through the clock's run
let seq_ok = 1
let t_end = time[length(time)-1]
if t_end < 19.9u
  let seq_ok = 0
end
let out_max = 99
let okh_max = 99
let vout_max = 99
let gclk_max = 99
let g_min = -1
meas tran o1 max v(run) from=10u to=20u
meas tran o2 max v(ready) from=10u to=20u
meas tran o3 max v(ok) from=10u to=20u
meas tran o4 max v(eqc) from=10u to=20u
meas tran o5 max v(cmpclk) from=10u to=20u
let out_max = o1
if o2 > out_max
  let out_max = o2
end
if o3 > out_max
  let out_max = o3
end
if o4 > out_max
  let out_max = o4
end
if o5 > out_max
  let out_max = o5
end
meas tran okh_max max v(xdut.ok_h) from=10u to=20u
meas tran vout_max max v(vout) from=10u to=20u
meas tran gclk_max max v(xlogic.n_gclk) from=5u to=20u
meas tran g_min min v(xdut.g) from=15u to=20u
if out_max > 0.1*vddl_v
  let seq_ok = 0
end
if okh_max > 0.1*vddl_v
  let seq_ok = 0
end
if gclk_max > 0.1*vddl_v
  let seq_ok = 0
end
if vout_max > 0.1
  let seq_ok = 0
end
if g_min < vdd_c - 0.05
  let seq_ok = 0
end
* supply currents 10 us after VDDL and the clock came up, over five clock periods
let iv = 1
let il = 1
meas tran iv avg i(vivin) from=15u to=20u
meas tran il avg i(vivddl) from=15u to=20u
let i_vin_na = iv*1e9
let i_vddl_na = il*1e9
let shutdown_ua = (iv + il)*1e6
if seq_ok = 0
  let shutdown_ua = 999
end
print seq_ok out_max okh_max vout_max gclk_max g_min
print i_vin_na i_vddl_na
print shutdown_ua
.endc
.end
