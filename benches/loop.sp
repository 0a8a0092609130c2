loop: loop gain of cutwater-ldo, broken at fb by double injection, at iload (0.1 and 10 mA)

.include benches/statics.inc
Vvin vin_s 0 {vdd}
Rvin vin_s vin 0.5
Vvddl vddl_s 0 {vddl}
Rvddl vddl_s vddl 1
Vref vref_s 0 0.6
Rref vref_s vref 1k noisy=0

* the blocks of ip/ldo.spice, with the loop broken at fb
Xlse vin vddl 0 en en_h en_hb lshift
Xbias vin 0 vref en_h pb nb cb it ok_h bias
Xea vin 0 vref fba vd v1 g vout pb nb cb run_h ok_h en_hb ea
Xpass vin g vout pass
Xdiv vout tap pgt pgh 0 divider
Xdis vout en_hb 0 discharge

Xcalsw vin 0 vref tap x g v1 vd run_h ok_h eq calsw
Xls vin vddl 0 run run_h run_hb lshift
Xds vddl 0 ok_h ok dshift
Xdac vd v1 0 it vddl t0 t1 t2 t3 t4 t5 trimdac
Xcmp vddl 0 v1 vd cmpclk cmpout comparator
Xpg vin vddl 0 pb vref pgt pgh pg pgood
Cw_v1 v1 0 15f
Cw_vd vd 0 15f
Cw_fb fba 0 10f
Cw_vout vout 0 60f
Cw_pgt pgt 0 5f
Cw_pgh pgh 0 5f
Cw_pg pg 0 10f
* the break: Vi from the return side x to the amplifier's input fba; Ii into x
Vi x fba dc 0 ac 0
Ii 0 x dc 0 ac 0

XCL vout 0 cap_cmim w=258u l=258u
* iload = 0 is no load: the IP's own currents alone
.if (iload > 0)
Rload vout 0 {1.2/iload}
.endif

* operating-point hints: the controls at their rails, the shifters' latches set, the loop near
* regulation (g from the pass device's V_SG at the load); ngspice's transient fallback is off
* below, so an operating point that does not converge is an error
.nodeset v(vin)={vdd} v(vddl)={vddl} v(en)={vddl} v(run)={vddl} v(eq)=0 v(cmpclk)=0 v(cmpout)=0
.nodeset v(t0)=0 v(t1)=0 v(t2)=0 v(t3)=0 v(t4)=0 v(t5)={vddl}
.nodeset v(en_h)={vdd} v(en_hb)=0 v(run_h)={vdd} v(run_hb)=0 v(ok_h)={vdd} v(ok)={vddl}
.nodeset v(xlse.x)=0 v(xlse.xb)={vdd} v(xlse.okh)={vdd} v(xlse.nr)=0
.nodeset v(xls.x)=0 v(xls.xb)={vdd} v(xls.okh)={vdd} v(xls.nr)=0
* the bias running: its power-down switches off, its flag set
.nodeset v(pb)={vdd-0.9} v(nb)=0.78 v(cb)=1.17 v(xbias.enb)=0 v(xbias.x)=0 v(xbias.a)={vdd} v(xbias.e)={vdd}
.nodeset v(xcalsw.sel)={vdd} v(xcalsw.selb)=0 v(xds.n)=0 v(xcmp.q)=0 v(xcmp.qb)={vddl}
.nodeset v(vout)=1.2 v(tap)=0.6 v(x)=0.6 v(fba)=0.6 v(pgt)=0.619 v(pgh)=0.581
* v1 and vd at 0.42 V: at 0.4 V the operating point at slow with no load failed
.nodeset v(g)={vdd-0.65-45*iload} v(v1)=0.42 v(vd)=0.42
* the error amplifier's feed and anti-windup idle: fb at ref, g far from vss
.nodeset v(xea.t)={vdd} v(xea.xs)=1.0 v(xea.xd)=0.25 v(xea.ym)=0.24 v(xea.y)=0.35 v(xea.fa)=0.95 v(xea.fr)=0.33
.nodeset v(xea.xa)={vdd-0.6} v(xea.xb)=0.21 v(xea.xn)=0.41 v(xea.ai)={vdd}
.nodeset v(xea.awb)={vdd} v(xea.aw)=0 v(xea.fl)=0 v(xea.gl)=0 v(xea.gh)={vdd} v(xea.gc)=0.44 v(xea.gd)=0.04 v(xea.gm)=0.6
.nodeset v(xea.s2g)=0 v(xea.s2a)=0 v(xea.s1g)={vdd}
* pgood in band: without it the op at 10 mA failed (tt)
.nodeset v(pg)={vddl} v(xpg.yb)=0 v(xpg.o1)={vddl-0.1} v(xpg.o2)={vddl-0.1}

* 1 TOhm from every node to ground: the operating point at 10 mA failed without it (tt)
.option rshunt=1e12
.control
optran 1 1 1 0 10u 0
* the operating point: VOUT within 1% and the controls at their rails, or the figures are void
op
let op_ok = 1
if abs(v(vout) - 1.2) > 0.012
  let op_ok = 0
end
if v(run_h) < 0.95 * vdd_c
  let op_ok = 0
end
if v(ok_h) < 0.95 * vdd_c
  let op_ok = 0
end
if v(xcalsw.sel) < 0.95 * vdd_c
  let op_ok = 0
end
set op_ok_s = $&op_ok
alter vi acmag=1
ac dec 40 10 1g
alter vi acmag=0
alter ii acmag=1
ac dec 40 10 1g
* the operating point of the .ac runs, from the devices' own state
let vout_op_v = vdd_c - 0.5 * abs(@n.xpass.xmp.nsg13_hv_pmos[ids]) - abs(@n.xpass.xmp.nsg13_hv_pmos[vds])
let cg_pf = abs(@n.xpass.xmp.nsg13_hv_pmos[cgg]) * 1e12
let ix1 = ac1.i(vi)
let vx1 = ac1.v(x)
let ix2 = ac2.i(vi)
let vx2 = ac2.v(x)
let tl = -1/(1-1/(2*(ix1*vx2 - vx1*ix2) + vx1 + ix2))
let tdb = db(tl)
* the loop gain itself, for the pole-zero fit of scripts/loopfit.py (make loopfit)
wrdata loop_gain.txt tl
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
* an operating point off regulation voids the margins
let op_ok = $op_ok_s
if abs(vout_op_v - 1.2) > 0.012
  let op_ok = 0
end
if op_ok < 1
  let pm_deg = -999
  let gm_db = -999
end
echo "pm_deg = $&pm_deg"
echo "gm_db = $&gm_db"
echo "ugf_mhz = $&ugf_mhz"
echo "lg_dc_db = $&lg_dc_db"
echo "lg_10k_db = $&lg_10k_db"
echo "vout_op_v = $&vout_op_v"
echo "cg_pf = $&cg_pf"
.endc
.param iload=100u
.csparam vdd_c = {vdd}
.end
