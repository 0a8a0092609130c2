ea_blk: the loop group alone (ea, pass, divider) with bench-side bias, loop gain at iload

Vvin vin_s 0 {vdd}
Rvin vin_s vin 0.5
Vref vref_s 0 0.6
Rref vref_s vref 1k noisy=0
Ipb pb 0 1u
XPbd pb pb vin vin sg13_hv_pmos w=2u l=2u ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6
* nb: a unit hv NMOS diode fed 1 uA (the catch's threshold and the boost's release need it)
Inb 0 nb 1u
XNbd nb nb 0 0 sg13_hv_nmos w=1u l=2u ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6
Icb 0 cb 1u
XCbd cb cb cbx 0 sg13_hv_nmos w=1u l=1u ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6
XRcb cbx 0 0 rppd w=1u l=1346u
Xea vin 0 vref fba vd v1 g vout pb nb cb vin vin 0 ea
Xpass vin g vout pass
Xdiv vout x pgt pgh 0 divider
Vi x fba dc 0 ac 0
Ii 0 x dc 0 ac 0
XCL vout 0 cap_cmim w=258u l=258u
Rload vout 0 {1.2/iload}

.control
op
let vout_op_v = v(vout)
set vout_op_v_s = $&vout_op_v
let v1_vd_mv = (v(v1) - v(vd)) * 1000
set v1_vd_mv_s = $&v1_vd_mv
alter vi acmag=1
ac dec 40 10 1g
alter vi acmag=0
alter ii acmag=1
ac dec 40 10 1g
let vout_op_v = $vout_op_v_s
let v1_vd_mv = $v1_vd_mv_s
let ix1 = ac1.i(vi)
let vx1 = ac1.v(x)
let ix2 = ac2.i(vi)
let vx2 = ac2.v(x)
let tl = -1/(1-1/(2*(ix1*vx2 - vx1*ix2) + vx1 + ix2))
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac f_ugf when tdb=0 fall=1
meas ac ph_ugf find tph at=f_ugf
meas ac f_180 when tph=-180 fall=1
meas ac t_180 find tdb at=f_180
meas ac lg_dc_db find tdb at=10
meas ac lg_10k_db find tdb at=10k
let pm_deg = 180 + ph_ugf
let gm_db = -t_180
let ugf_mhz = f_ugf / 1e6
echo "pm_deg = $&pm_deg"
echo "gm_db = $&gm_db"
echo "ugf_mhz = $&ugf_mhz"
echo "lg_dc_db = $&lg_dc_db"
echo "lg_10k_db = $&lg_10k_db"
echo "vout_op_v = $&vout_op_v"
echo "v1_vd_mv = $&v1_vd_mv"
.endc
.param iload=100u
.end
