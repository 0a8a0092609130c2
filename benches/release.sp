release: the load released in 1 us from 10 mA to a lighter one (iref_after: 0.1 mA or none)
.include ip/ldo.spice
.include benches/statics.inc
Vvin vin_s 0 {vdd}
Rvin vin_s vin 0.5
Vvddl vddl_s 0 {vddl}
Rvddl vddl_s vddl 1
Vref vref_s 0 0.6
Rref vref_s vref 1k noisy=0

* load: a 1:100 hv NMOS mirror driven by a reference current (trimmed at tt, as in the regulator
* bench, 96 uA for 10 mA and 0.77 uA for 0.1 mA); the reference's 1 us edge gives the load's
Xdut vin 0 vout vref vddl en run eq cmpclk cmpout ok pg t0 t1 t2 t3 t4 t5 por_n ldo
XCL vout 0 cap_cmim w=258u l=258u
Iref 0 nref PWL(0 96u 20u 96u 21u {iref_after} 60u {iref_after})
XMR nref nref 0 0 sg13_hv_nmos w=10u l=0.5u ad=3.4e-12 as=3.4e-12 pd=20.68e-6 ps=20.68e-6
Vld vout vld 0
XML vld nref 0 0 sg13_hv_nmos w=1000u l=0.5u ng=100 ad=1.9e-10 as=1.93e-10 pd=1.038e-3 ps=1.06e-3

* operating-point hints, as the small-signal benches give them: the controls at their rails, the
* shifters' latches set, the bias running, the loop near regulation; the transient fallback is
* off below, so a point that does not converge is an error
.nodeset v(vin)={vdd} v(vddl)={vddl} v(en)={vddl} v(run)={vddl} v(eq)=0 v(cmpclk)=0
.nodeset v(t0)=0 v(t1)=0 v(t2)=0 v(t3)=0 v(t4)=0 v(t5)={vddl}
.nodeset v(cmpout)=0 v(ok)={vddl} v(pg)={vddl}
* shifters
.nodeset v(xdut.en_h)={vdd} v(xdut.en_hb)=0 v(xdut.run_h)={vdd} v(xdut.run_hb)=0 v(xdut.ok_h)={vdd}
.nodeset v(xdut.xlse.x)=0 v(xdut.xlse.xb)={vdd} v(xdut.xlse.okh)={vdd} v(xdut.xlse.nr)=0
.nodeset v(xdut.xls.x)=0 v(xdut.xls.xb)={vdd} v(xdut.xls.okh)={vdd} v(xdut.xls.nr)=0
.nodeset v(xdut.xds.n)=0
* leakage-held nodes of the shifters' vddl detectors and of the bias's start-up, at their settled
* values: with the transient fallback's, 0.1 to 0.25 V off, the point failed at tt and fast
.nodeset v(xdut.xlse.ns)={vdd-0.17} v(xdut.xls.ns)={vdd-0.17}
.nodeset v(xdut.xbias.xu)={vdd-0.09} v(xdut.xbias.xu2)=0.9
* the bias running: its power-down switches off, its flag set
.nodeset v(xdut.pb)={vdd-0.9} v(xdut.nb)=0.78 v(xdut.cb)=1.17
.nodeset v(xdut.xbias.enb)=0 v(xdut.xbias.x)=0 v(xdut.xbias.a)={vdd} v(xdut.xbias.e)={vdd}
* calsw selecting the divider, the comparator's latch, pgood in band
.nodeset v(xdut.xcalsw.sel)={vdd} v(xdut.xcalsw.selb)=0
.nodeset v(xdut.xcmp.q)=0 v(xdut.xcmp.qb)={vddl}
.nodeset v(xdut.xpg.yb)=0 v(xdut.xpg.o1)={vddl-0.1} v(xdut.xpg.o2)={vddl-0.1}
* the loop in regulation at 10 mA; g from the pass device's V_SG there at the slow corner
.nodeset v(vout)=1.2 v(xdut.tap)=0.6 v(xdut.fb)=0.6 v(xdut.pgt)=0.619 v(xdut.pgh)=0.581
.nodeset v(xdut.g)={vdd-1.3} v(xdut.v1)=0.4 v(xdut.vd)=0.4
* ea's internals: the anti-windup disarmed and its g detector at rest; hints on the feed's analog
* nodes and the fb comparator's as well made the point fail at tt and slow, and without the
* detector's it failed at fast with no load
.nodeset v(xdut.xea.e)=0
.nodeset v(xdut.xea.awb)={vdd} v(xdut.xea.aw)=0 v(xdut.xea.fl)=0 v(xdut.xea.gl)=0 v(xdut.xea.gh)={vdd}
.nodeset v(xdut.xea.s2g)=0 v(xdut.xea.s2a)=0 v(xdut.xea.s1g)={vdd}
.nodeset v(xdut.xea.gc)=0.44 v(xdut.xea.gd)=0.05 v(xdut.xea.gm)=0.58
* ngspice stops an operating point at 100 iterations; the two-copy deck took up to 91
.option itl1=1000

.control
optran 1 1 1 0 10u 0
* the start: within 1% of 1.2 V with the controls at vin, and the logic's static inputs as
* benches/statics.inc drives them, or the figures are void
op
let start_err = abs(v(vout) - 1.2)
let start_bad = (start_err gt 0.012)
let start_bad = start_bad + (v(xdut.en_h) lt 0.95 * v(vin)) + (v(xdut.run_h) lt 0.95 * v(vin))
let start_bad = start_bad + (v(xdut.ok_h) lt 0.95 * v(vin)) + (v(xdut.xcalsw.sel) lt 0.95 * v(vin))
let start_bad = start_bad + (v(en) lt 0.95 * vddl_c) + (v(run) lt 0.95 * vddl_c) + (v(t5) lt 0.95 * vddl_c)
let start_bad = start_bad + (v("eq") gt 0.05 * vddl_c) + (v(cmpclk) gt 0.05 * vddl_c) + (v(t0) gt 0.05 * vddl_c)
let start_bad = start_bad + (v(t1) gt 0.05 * vddl_c) + (v(t2) gt 0.05 * vddl_c) + (v(t3) gt 0.05 * vddl_c)
let start_bad = start_bad + (v(t4) gt 0.05 * vddl_c)
let start_err_mv = start_err * 1000
set start_bad_s = $&start_bad
set start_err_s = $&start_err_mv
save vout i(vld)
tran 20n 60u 0 20n
* before the release: 10 mA, VOUT in regulation
meas tran v0 avg v(vout) from=15u to=19.5u
meas tran i0 avg i(vld) from=15u to=19.5u
meas tran i1 avg i(vld) from=55u to=60u
* the peak after the release, and the lowest point from that peak to the end
meas tran pk max v(vout) from=20u to=60u
meas tran t_pk max_at v(vout) from=20u to=60u
meas tran lo min v(vout) from=$&t_pk to=60u
let vout_peak_release_v = pk
let vout_low_release_v = lo
let release_peak_us = (t_pk - 20u) * 1e6
let iload_ma = i0 * 1000
let iload_after_ua = i1 * 1e6
* a start off regulation, out of regulation at 10 mA, or a load not at 10 mA, voids the figures
let bad = $start_bad_s + (abs(v0 - 1.2) gt 0.012) + (abs(i0 - 10m) gt 1m)
if bad > 0
  let vout_peak_release_v = 99
  let vout_low_release_v = -99
end
let start_err_mv = $start_err_s
let start_bad = $start_bad_s
echo "vout_peak_release_v = $&vout_peak_release_v"
echo "vout_low_release_v = $&vout_low_release_v"
echo "release_peak_us = $&release_peak_us"
echo "iload_ma = $&iload_ma"
echo "iload_after_ua = $&iload_after_ua"
echo "start_err_mv = $&start_err_mv"
echo "start_bad = $&start_bad"
.endc
* the reference after the release: 0.77 uA (0.1 mA) or 0 (none), each a run of its own (the
* rows' at)
.param iref_after=0.77u
.csparam vddl_c = {vddl}
.end
