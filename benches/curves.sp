curves: VOUT against load and against VIN at DC, loop closed, code 32 (untrimmed)

.include ip/ldo.spice
.include benches/statics.inc
Vvin vin_s 0 {vdd}
Rvin vin_s vin 0.5
Vvddl vddl_s 0 {vddl}
Rvddl vddl_s vddl 1
Vref vref_s 0 0.6
Rref vref_s vref 1k noisy=0
Xdut vin 0 vout vref vddl en run eq cmpclk cmpout ok pg t0 t1 t2 t3 t4 t5 por_n ldo
XCL vout 0 cap_cmim w=258u l=258u
* the load as a conductance set by vctl (siemens), so .dc can sweep it
Vld vout vld 0
Vctl ctl 0 {0.01/1.2}
Bload vld 0 I = v(vld) * v(ctl)

.nodeset v(vin)={vdd} v(vddl)={vddl} v(en)={vddl} v(run)={vddl} v(eq)=0 v(cmpclk)=0 v(cmpout)=0
.nodeset v(t0)=0 v(t1)=0 v(t2)=0 v(t3)=0 v(t4)=0 v(t5)={vddl}
.nodeset v(xdut.en_h)={vdd} v(xdut.en_hb)=0 v(xdut.run_h)={vdd} v(xdut.run_hb)=0 v(xdut.ok_h)={vdd} v(ok)={vddl}
.nodeset v(xdut.xlse.x)=0 v(xdut.xlse.xb)={vdd} v(xdut.xlse.okh)={vdd} v(xdut.xlse.nr)=0
.nodeset v(xdut.xls.x)=0 v(xdut.xls.xb)={vdd} v(xdut.xls.okh)={vdd} v(xdut.xls.nr)=0
* the bias running: its power-down switches off, its flag set
.nodeset v(xdut.pb)={vdd-0.9} v(xdut.nb)=0.78 v(xdut.cb)=1.17 v(xdut.xbias.enb)=0 v(xdut.xbias.x)=0 v(xdut.xbias.a)={vdd} v(xdut.xbias.e)={vdd}
.nodeset v(xdut.xcalsw.sel)={vdd} v(xdut.xcalsw.selb)=0 v(xdut.xds.n)=0 v(xdut.xcmp.q)=0 v(xdut.xcmp.qb)={vddl}
.nodeset v(vout)=1.2 v(xdut.tap)=0.6 v(xdut.fb)=0.6 v(xdut.pgt)=0.619 v(xdut.pgh)=0.581
.nodeset v(xdut.g)={vdd-0.66} v(xdut.v1)=0.4 v(xdut.vd)=0.4
.nodeset v(pg)={vddl} v(xdut.xpg.yb)=0 v(xdut.xpg.o1)={vddl-0.1} v(xdut.xpg.o2)={vddl-0.1}
* the error amplifier's feed and anti-windup idle: fb at ref, g far from vss
.nodeset v(xdut.xea.t)={vdd} v(xdut.xea.xs)=1.0 v(xdut.xea.xd)=0.25 v(xdut.xea.ym)=0.24 v(xdut.xea.y)=0.35 v(xdut.xea.fa)=0.95 v(xdut.xea.fr)=0.33
.nodeset v(xdut.xea.xa)={vdd-0.6} v(xdut.xea.xb)=0.21 v(xdut.xea.xn)=0.41 v(xdut.xea.ai)={vdd}
.nodeset v(xdut.xea.awb)={vdd} v(xdut.xea.aw)=0 v(xdut.xea.fl)=0 v(xdut.xea.gl)=0 v(xdut.xea.gh)={vdd} v(xdut.xea.gc)=0.44 v(xdut.xea.gd)=0.04 v(xdut.xea.gm)=0.6
.nodeset v(xdut.xea.s2g)=0 v(xdut.xea.s2a)=0 v(xdut.xea.s1g)={vdd}
.option rshunt=1e12

.control
* vout against load, vin at the corner's vdd
dc Vctl 8.3333e-5 8.3334e-3 8.3333e-5
wrdata vout_load.txt v(vout) i(vld)
let vo = v(vout)
let n = length(vo) - 1
let vout_100u_v = vo[0]
let vout_10m_v = vo[n]
let load_reg_mv = (vo[0] - vo[n]) * 1000
echo "vout_100u_v = $&vout_100u_v"
echo "vout_10m_v = $&vout_10m_v"
echo "load_reg_mv = $&load_reg_mv"
* vout against vin at 10 mA, from the corner's vdd down to 1.4 V and up to 2.2 V: an operating
* point at 1.2 or 1.25 V (dropout, ok_h near its threshold) or at 2.2 V (away from the hints) was
* not found, and a sweep into dropout lost its way where the anti-windup arms (1.36 V at tt)
alter Vctl dc = 8.3333e-3
dc Vvin $&vdd_c 1.4 -0.01
wrdata vout_vin_lo.txt v(vout)
dc Vvin $&vdd_c 2.2 0.01
wrdata vout_vin_hi.txt v(vout)
.endc
.csparam vdd_c = {vdd}
.end
