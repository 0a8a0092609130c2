psrr: rejection of VIN ripple by cutwater-ldo at 10 kHz, 10 mA

.include ip/ldo.spice
.include benches/statics.inc
Vvin vin_s 0 dc {vdd} ac 1
Rvin vin_s vin 0.5
Vvddl vddl_s 0 {vddl}
Rvddl vddl_s vddl 1
Vref vref_s 0 0.6
Rref vref_s vref 1k noisy=0
Xdut vin 0 vout vref vddl en run eq cmpclk cmpout ok pg t0 t1 t2 t3 t4 t5 por_n ldo
XCL vout 0 cap_cmim w=258u l=258u
Rload vout 0 120

* operating-point hints: the controls at their rails, the shifters' latches set, the loop near
* regulation (g from the pass device's V_SG at the load); ngspice's transient fallback is off
* below, so an operating point that does not converge is an error
.nodeset v(vin)={vdd} v(vddl)={vddl} v(en)={vddl} v(run)={vddl} v(eq)=0 v(cmpclk)=0 v(cmpout)=0
.nodeset v(t0)=0 v(t1)=0 v(t2)=0 v(t3)=0 v(t4)=0 v(t5)={vddl}
.nodeset v(xdut.en_h)={vdd} v(xdut.en_hb)=0 v(xdut.run_h)={vdd} v(xdut.run_hb)=0 v(xdut.ok_h)={vdd} v(ok)={vddl}
.nodeset v(xdut.xlse.x)=0 v(xdut.xlse.xb)={vdd} v(xdut.xlse.okh)={vdd} v(xdut.xlse.nr)=0
.nodeset v(xdut.xls.x)=0 v(xdut.xls.xb)={vdd} v(xdut.xls.okh)={vdd} v(xdut.xls.nr)=0
* the bias running: its power-down switches off, its flag set
.nodeset v(xdut.pb)={vdd-0.9} v(xdut.nb)=0.78 v(xdut.cb)=1.17 v(xdut.xbias.enb)=0 v(xdut.xbias.x)=0 v(xdut.xbias.a)={vdd} v(xdut.xbias.e)={vdd}
.nodeset v(xdut.xcalsw.sel)={vdd} v(xdut.xcalsw.selb)=0 v(xdut.xds.n)=0 v(xdut.xcmp.q)=0 v(xdut.xcmp.qb)={vddl}
.nodeset v(vout)=1.2 v(xdut.tap)=0.6 v(xdut.fb)=0.6 v(xdut.pgt)=0.619 v(xdut.pgh)=0.581
.nodeset v(xdut.g)={vdd-1.1} v(xdut.v1)=0.4 v(xdut.vd)=0.4
.nodeset v(pg)={vddl} v(xdut.xpg.yb)=0 v(xdut.xpg.o1)={vddl-0.1} v(xdut.xpg.o2)={vddl-0.1}
* the error amplifier's feed and anti-windup idle: fb at ref, g far from vss
.nodeset v(xdut.xea.t)={vdd} v(xdut.xea.xs)=1.0 v(xdut.xea.xd)=0.25 v(xdut.xea.ym)=0.24 v(xdut.xea.y)=0.35 v(xdut.xea.fa)=0.95 v(xdut.xea.fr)=0.33
.nodeset v(xdut.xea.xa)={vdd-0.6} v(xdut.xea.xb)=0.21 v(xdut.xea.xn)=0.41 v(xdut.xea.ai)={vdd}
.nodeset v(xdut.xea.awb)={vdd} v(xdut.xea.aw)=0 v(xdut.xea.fl)=0 v(xdut.xea.gl)=0 v(xdut.xea.gh)={vdd} v(xdut.xea.gc)=0.44 v(xdut.xea.gd)=0.04 v(xdut.xea.gm)=0.6
.nodeset v(xdut.xea.s2g)=0 v(xdut.xea.s2a)=0 v(xdut.xea.s1g)={vdd}
* 1 TOhm from every node to ground, a pA at most, as in the loop bench
.option rshunt=1e12

.control
optran 1 1 1 0 10u 0
* the operating point: VOUT within 1% and the controls at their rails, or the figures are void
op
let op_ok = 1
if abs(v(vout) - 1.2) > 0.012
  let op_ok = 0
end
if v(xdut.run_h) < 0.95 * vdd_c
  let op_ok = 0
end
if v(xdut.ok_h) < 0.95 * vdd_c
  let op_ok = 0
end
if v(xdut.xcalsw.sel) < 0.95 * vdd_c
  let op_ok = 0
end
set op_ok_s = $&op_ok
ac dec 20 10 10meg
* the operating point of the .ac run, from the pass device's own state
let vout_op_v = vdd_c - 0.5 * abs(@n.xdut.xpass.xmp.nsg13_hv_pmos[ids]) - abs(@n.xdut.xpass.xmp.nsg13_hv_pmos[vds])
let rej = -db(v(vout)/v(vin_s))
meas ac p10k find rej at=10k
let psrr_db = p10k
meas ac p100 find rej at=100
let psrr_100_db = p100
meas ac p1m find rej at=1meg
let psrr_1m_db = p1m
let op_ok = $op_ok_s
if abs(vout_op_v - 1.2) > 0.012
  let op_ok = 0
end
if op_ok < 1
  let psrr_db = -999
end
echo "psrr_db = $&psrr_db"
echo "psrr_100_db = $&psrr_100_db"
echo "psrr_1m_db = $&psrr_1m_db"
echo "vout_op_v = $&vout_op_v"
.endc
.csparam vdd_c = {vdd}
.end
