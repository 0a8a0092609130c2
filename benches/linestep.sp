linestep: VIN 1.6 -> 2.2 -> 1.6 V with 1 us edges, at one load (rl: 10 mA, 0.1 mA or none)
.include ip/ldo.spice
.include benches/statics.inc
Vvddl vddl_s 0 {vddl}
Rvddl vddl_s vddl 1
Vref vref_s 0 0.6
Rref vref_s vref 1k noisy=0

Vvin vin_s 0 PWL(0 {vl} 30u {vl} 31u {vh} 60u {vh} 61u {vl} 90u {vl})
Rvin vin_s vin 0.5
Xdut vin 0 vout vref vddl en run eq cmpclk cmpout ok pg t0 t1 t2 t3 t4 t5 por_n ldo
XCL vout 0 cap_cmim w=258u l=258u
* no load is 1e15 Ohm, 1.2 fA
Rload vout 0 {rl}

* operating-point hints, as the small-signal benches give them: the controls at their rails, the
* shifters' latches set, the bias running, the loop near regulation; the transient fallback is
* off below, so a point that does not converge is an error
.nodeset v(vin)={vl} v(vddl)={vddl} v(en)={vddl} v(run)={vddl} v(eq)=0 v(cmpclk)=0
.nodeset v(t0)=0 v(t1)=0 v(t2)=0 v(t3)=0 v(t4)=0 v(t5)={vddl}
.nodeset v(cmpout)=0 v(ok)={vddl} v(pg)={vddl}
* shifters
.nodeset v(xdut.en_h)={vl} v(xdut.en_hb)=0 v(xdut.run_h)={vl} v(xdut.run_hb)=0 v(xdut.ok_h)={vl}
.nodeset v(xdut.xlse.x)=0 v(xdut.xlse.xb)={vl} v(xdut.xlse.okh)={vl} v(xdut.xlse.nr)=0
.nodeset v(xdut.xls.x)=0 v(xdut.xls.xb)={vl} v(xdut.xls.okh)={vl} v(xdut.xls.nr)=0
.nodeset v(xdut.xds.n)=0
* leakage-held nodes of the shifters' vddl detectors and of the bias's start-up, at their settled
* values: with the transient fallback's, 0.1 to 0.25 V off, the release bench's point failed at
* tt and fast
.nodeset v(xdut.xlse.ns)={vl-0.17} v(xdut.xls.ns)={vl-0.17}
.nodeset v(xdut.xbias.xu)={vl-0.09} v(xdut.xbias.xu2)=0.9
* the bias running: its power-down switches off, its flag set
.nodeset v(xdut.pb)={vl-0.9} v(xdut.nb)=0.78 v(xdut.cb)=1.17
.nodeset v(xdut.xbias.enb)=0 v(xdut.xbias.x)=0 v(xdut.xbias.a)={vl} v(xdut.xbias.e)={vl}
* calsw selecting the divider, the comparator's latch, pgood in band
.nodeset v(xdut.xcalsw.sel)={vl} v(xdut.xcalsw.selb)=0
.nodeset v(xdut.xcmp.q)=0 v(xdut.xcmp.qb)={vddl}
.nodeset v(xdut.xpg.yb)=0 v(xdut.xpg.o1)={vddl-0.1} v(xdut.xpg.o2)={vddl-0.1}
* the loop in regulation
.nodeset v(vout)=1.2 v(xdut.tap)=0.6 v(xdut.fb)=0.6 v(xdut.pgt)=0.619 v(xdut.pgh)=0.581
* g from the pass device's V_SG at the load at the slow corner, the largest (1.26, 0.73 and 0.68 V
* at 10 mA, 0.1 mA and none; tt's left the pass device short of the load at slow and the point
* failed)
.nodeset v(xdut.g)={vl - (rl < 1k ? 1.3 : (rl < 1e6 ? 0.75 : 0.7))}
.nodeset v(xdut.v1)=0.4 v(xdut.vd)=0.4
* ea's internals: the anti-windup disarmed and its g detector at rest; hints on the feed's analog
* nodes and the fb comparator's as well made the point fail at tt and slow, and without the
* detector's it failed at fast with no load
.nodeset v(xdut.xea.e)=0
.nodeset v(xdut.xea.awb)={vl} v(xdut.xea.aw)=0 v(xdut.xea.fl)=0 v(xdut.xea.gl)=0 v(xdut.xea.gh)={vl}
.nodeset v(xdut.xea.s2g)=0 v(xdut.xea.s2a)=0 v(xdut.xea.s1g)={vl}
.nodeset v(xdut.xea.gc)=0.44 v(xdut.xea.gd)=0.05 v(xdut.xea.gm)=0.58
* ngspice stops an operating point at 100 iterations; the three-copy deck took up to 252
.option itl1=1000

.control
optran 1 1 1 0 10u 0
* the start: within 1% of 1.2 V with the controls at vin, and the logic's static inputs as
* benches/statics.inc drives them, or the figures are void
op
let start_err = abs(v(vout) - 1.2)
let start_bad = (v(xdut.en_h) lt 0.95 * v(vin)) + (v(xdut.run_h) lt 0.95 * v(vin))
let start_bad = start_bad + (v(xdut.ok_h) lt 0.95 * v(vin)) + (v(xdut.xcalsw.sel) lt 0.95 * v(vin))
let start_bad = start_bad + (start_err gt 0.012)
let start_bad = start_bad + (v(en) lt 0.95 * vddl_c) + (v(run) lt 0.95 * vddl_c) + (v(t5) lt 0.95 * vddl_c)
let start_bad = start_bad + (v("eq") gt 0.05 * vddl_c) + (v(cmpclk) gt 0.05 * vddl_c) + (v(t0) gt 0.05 * vddl_c)
let start_bad = start_bad + (v(t1) gt 0.05 * vddl_c) + (v(t2) gt 0.05 * vddl_c) + (v(t3) gt 0.05 * vddl_c)
let start_bad = start_bad + (v(t4) gt 0.05 * vddl_c)
let start_err_mv = start_err * 1000
set start_bad_s = $&start_bad
set start_err_s = $&start_err_mv
save vout vin
tran 20n 90u 0 20n
meas tran v0 avg v(vout) from=25u to=29.5u
meas tran up_max max v(vout) from=30u to=59.5u
meas tran up_min min v(vout) from=30u to=59.5u
meas tran dn_max max v(vout) from=60u to=89.5u
meas tran dn_min min v(vout) from=60u to=89.5u
let line_up_mv = max(abs(up_max - v0), abs(v0 - up_min)) * 1000
let line_down_mv = max(abs(dn_max - v0), abs(v0 - dn_min)) * 1000
let vout_peak_line_v = max(up_max, dn_max)
let vout_low_line_v = min(up_min, dn_min)
let vout_before_v = v0
* a start off regulation, or VOUT out of regulation before the steps, voids every figure
let bad = $start_bad_s + (abs(v0 - 1.2) gt 0.012)
if bad > 0
  let line_up_mv = 9999
  let line_down_mv = 9999
  let vout_peak_line_v = 99
  let vout_low_line_v = -99
end
let start_err_mv = $start_err_s
let start_bad = $start_bad_s
echo "line_up_mv = $&line_up_mv"
echo "line_down_mv = $&line_down_mv"
echo "vout_peak_line_v = $&vout_peak_line_v"
echo "vout_low_line_v = $&vout_low_line_v"
echo "vout_before_v = $&vout_before_v"
echo "start_err_mv = $&start_err_mv"
echo "start_bad = $&start_bad"
.endc
* VIN's two levels; the corner's vdd sets nothing here. The load: 120 Ohm (10 mA), 12 kOhm
* (0.1 mA) or 1e15 Ohm (none), each a run of its own (the rows' at)
.param vl=1.6 vh=2.2 rl=120
.csparam vddl_c = {vddl}
.end
