ea_loop: ea with the pass device and the divider, bench-side bias, loop gain at iload
* cutwater-ldo, the drawn amplifier's own bench (plain ngspice deck): ea with its loads, the pass
* device and the divider (plain includes here, as ea is the only cell of signoff/ea.toml). pb, nb
* and cb come from bench diodes fed by 1 uA (pb: a unit sg13_hv_pmos w=2u l=2u; nb: a unit
* sg13_hv_nmos w=1u l=2u; cb: an sg13_hv_nmos w=1u l=1u over 350 kOhm of rppd), run_h at vin.
* nb sets the overshoot catch's threshold: at 0 V the catch holds g at vin. The loop is broken
* at fb by Tian's double injection, two .ac runs.
* Figures: pm_deg, gm_db, ugf_mhz, lg_dc_db, vout_op_v.

.include ip/pass.spice
.include ip/divider.spice
Vvin vin_s 0 {vdd}
Rvin vin_s vin 0.5
Vref vref_s 0 0.6
Rref vref_s vref 1k noisy=0
Ipb pb 0 1u
XPbd pb pb vin vin sg13_hv_pmos w=2u l=2u ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6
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

* operating-point hints: the loop near regulation; ngspice's transient fallback is off below,
* so an operating point that does not converge is an error
.nodeset v(vout)=1.2 v(x)=0.6 v(fba)=0.6 v(g)={vdd-0.7-45*iload} v(v1)=0.45 v(vd)=0.45
* the error amplifier's feed and anti-windup idle: fb at ref, g far from vss
.nodeset v(xea.t)={vdd} v(xea.xs)=1.0 v(xea.xd)=0.25 v(xea.ym)=0.24 v(xea.y)=0.35 v(xea.fa)=0.95 v(xea.fr)=0.33
.nodeset v(xea.xa)={vdd-0.6} v(xea.xb)=0.21 v(xea.xn)=0.41 v(xea.ai)={vdd}
.nodeset v(xea.awb)={vdd} v(xea.aw)=0 v(xea.fl)=0 v(xea.gl)=0 v(xea.gh)={vdd} v(xea.gc)=0.44 v(xea.gd)=0.04 v(xea.gm)=0.6
.nodeset v(xea.s2g)=0 v(xea.s2a)=0 v(xea.s1g)={vdd}
* 1 TOhm from every node to ground: the operating point at slow converges directly with it
.option rshunt=1e12

.control
optran 1 1 1 0 10u 0
op
let vout_op_v = v(vout)
set vout_op_v_s = $&vout_op_v
alter vi acmag=1
ac dec 40 10 1g
alter vi acmag=0
alter ii acmag=1
ac dec 40 10 1g
let vout_op_v = $vout_op_v_s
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
let pm_deg = 180 + ph_ugf
let gm_db = -t_180
let ugf_mhz = f_ugf / 1e6
* an operating point off regulation voids the margins
if abs(vout_op_v - 1.2) > 0.012
  let pm_deg = -999
  let gm_db = -999
end
echo "pm_deg = $&pm_deg"
echo "gm_db = $&gm_db"
echo "ugf_mhz = $&ugf_mhz"
echo "lg_dc_db = $&lg_dc_db"
echo "vout_op_v = $&vout_op_v"
.endc
.param iload=100u
.end
