linestep: VIN 1.6 -> 2.2 -> 1.6 V with 1 us edges, at 10 mA, at 0.1 mA and at no load
.include ip/ldo.spice
.include benches/statics.inc
Vvddl vddl_s 0 {vddl}
Rvddl vddl_s vddl 1
Vref vref_s 0 0.6
Rref vref_s vref 1k noisy=0

* 10 mA
Vvina vina_s 0 PWL(0 {vl} 30u {vl} 31u {vh} 60u {vh} 61u {vl} 90u {vl})
Rvina vina_s vina 0.5
Xduta vina 0 vouta vref vddl en run eq cmpclk cmpouta oka pga t0 t1 t2 t3 t4 t5 por_na ldo
XCLa vouta 0 cap_cmim w=258u l=258u
Rloada vouta 0 120

* 0.1 mA
Vvinb vinb_s 0 PWL(0 {vl} 30u {vl} 31u {vh} 60u {vh} 61u {vl} 90u {vl})
Rvinb vinb_s vinb 0.5
Xdutb vinb 0 voutb vref vddl en run eq cmpclk cmpoutb okb pgb t0 t1 t2 t3 t4 t5 por_nb ldo
XCLb voutb 0 cap_cmim w=258u l=258u
Rloadb voutb 0 12k

* no load: the IP's own currents alone
Vvinc vinc_s 0 PWL(0 {vl} 30u {vl} 31u {vh} 60u {vh} 61u {vl} 90u {vl})
Rvinc vinc_s vinc 0.5
Xdutc vinc 0 voutc vref vddl en run eq cmpclk cmpoutc okc pgc t0 t1 t2 t3 t4 t5 por_nc ldo
XCLc voutc 0 cap_cmim w=258u l=258u

* the statics' kit loads on cmpout, ok and pg hang on the first copy, and each other copy's outputs
* get the same gates: left undriven, those inputs had no DC path
Vtie_cmp cmpout cmpouta 0
Vtie_ok ok oka 0
Vtie_pg pg pga 0
Xl_cmpb cmpout_lb cmpoutb vddl 0 sg13g2_buf_1
Xl_okb ok_lb okb vddl 0 sg13g2_buf_1
Xl_pgb pg_lb pgb vddl 0 sg13g2_buf_1
Xl_cmpc cmpout_lc cmpoutc vddl 0 sg13g2_buf_1
Xl_okc ok_lc okc vddl 0 sg13g2_buf_1
Xl_pgc pg_lc pgc vddl 0 sg13g2_buf_1

* operating-point hints for each copy, as the small-signal benches give them: the controls at
* their rails, the shifters' latches set, the bias running, the loop near regulation; the
* transient fallback is off below, so a point that does not converge is an error
.nodeset v(vddl)={vddl} v(en)={vddl} v(run)={vddl} v(eq)=0 v(cmpclk)=0
.nodeset v(t0)=0 v(t1)=0 v(t2)=0 v(t3)=0 v(t4)=0 v(t5)={vddl}
.nodeset v(vina)={vl} v(vinb)={vl} v(vinc)={vl}
.nodeset v(cmpouta)=0 v(cmpoutb)=0 v(cmpoutc)=0
.nodeset v(oka)={vddl} v(okb)={vddl} v(okc)={vddl}
.nodeset v(pga)={vddl} v(pgb)={vddl} v(pgc)={vddl}
* shifters
.nodeset v(xduta.en_h)={vl} v(xdutb.en_h)={vl} v(xdutc.en_h)={vl}
.nodeset v(xduta.en_hb)=0 v(xdutb.en_hb)=0 v(xdutc.en_hb)=0
.nodeset v(xduta.run_h)={vl} v(xdutb.run_h)={vl} v(xdutc.run_h)={vl}
.nodeset v(xduta.run_hb)=0 v(xdutb.run_hb)=0 v(xdutc.run_hb)=0
.nodeset v(xduta.ok_h)={vl} v(xdutb.ok_h)={vl} v(xdutc.ok_h)={vl}
.nodeset v(xduta.xlse.x)=0 v(xdutb.xlse.x)=0 v(xdutc.xlse.x)=0
.nodeset v(xduta.xlse.xb)={vl} v(xdutb.xlse.xb)={vl} v(xdutc.xlse.xb)={vl}
.nodeset v(xduta.xlse.okh)={vl} v(xdutb.xlse.okh)={vl} v(xdutc.xlse.okh)={vl}
.nodeset v(xduta.xlse.nr)=0 v(xdutb.xlse.nr)=0 v(xdutc.xlse.nr)=0
.nodeset v(xduta.xls.x)=0 v(xdutb.xls.x)=0 v(xdutc.xls.x)=0
.nodeset v(xduta.xls.xb)={vl} v(xdutb.xls.xb)={vl} v(xdutc.xls.xb)={vl}
.nodeset v(xduta.xls.okh)={vl} v(xdutb.xls.okh)={vl} v(xdutc.xls.okh)={vl}
.nodeset v(xduta.xls.nr)=0 v(xdutb.xls.nr)=0 v(xdutc.xls.nr)=0
.nodeset v(xduta.xds.n)=0 v(xdutb.xds.n)=0 v(xdutc.xds.n)=0
* leakage-held nodes of the shifters' vddl detectors and of the bias's start-up, at their settled
* values: with the transient fallback's, 0.1 to 0.25 V off, the release bench's point failed at
* tt and fast
.nodeset v(xduta.xlse.ns)={vl-0.17} v(xdutb.xlse.ns)={vl-0.17} v(xdutc.xlse.ns)={vl-0.17}
.nodeset v(xduta.xls.ns)={vl-0.17} v(xdutb.xls.ns)={vl-0.17} v(xdutc.xls.ns)={vl-0.17}
.nodeset v(xduta.xbias.xu)={vl-0.09} v(xdutb.xbias.xu)={vl-0.09} v(xdutc.xbias.xu)={vl-0.09}
.nodeset v(xduta.xbias.xu2)=0.9 v(xdutb.xbias.xu2)=0.9 v(xdutc.xbias.xu2)=0.9
* the bias running: its power-down switches off, its flag set
.nodeset v(xduta.pb)={vl-0.9} v(xdutb.pb)={vl-0.9} v(xdutc.pb)={vl-0.9}
.nodeset v(xduta.nb)=0.78 v(xdutb.nb)=0.78 v(xdutc.nb)=0.78
.nodeset v(xduta.cb)=1.17 v(xdutb.cb)=1.17 v(xdutc.cb)=1.17
.nodeset v(xduta.xbias.enb)=0 v(xdutb.xbias.enb)=0 v(xdutc.xbias.enb)=0
.nodeset v(xduta.xbias.x)=0 v(xdutb.xbias.x)=0 v(xdutc.xbias.x)=0
.nodeset v(xduta.xbias.a)={vl} v(xdutb.xbias.a)={vl} v(xdutc.xbias.a)={vl}
.nodeset v(xduta.xbias.e)={vl} v(xdutb.xbias.e)={vl} v(xdutc.xbias.e)={vl}
* calsw selecting the divider, the comparator's latch, pgood in band
.nodeset v(xduta.xcalsw.sel)={vl} v(xdutb.xcalsw.sel)={vl} v(xdutc.xcalsw.sel)={vl}
.nodeset v(xduta.xcalsw.selb)=0 v(xdutb.xcalsw.selb)=0 v(xdutc.xcalsw.selb)=0
.nodeset v(xduta.xcmp.q)=0 v(xdutb.xcmp.q)=0 v(xdutc.xcmp.q)=0
.nodeset v(xduta.xcmp.qb)={vddl} v(xdutb.xcmp.qb)={vddl} v(xdutc.xcmp.qb)={vddl}
.nodeset v(xduta.xpg.yb)=0 v(xdutb.xpg.yb)=0 v(xdutc.xpg.yb)=0
.nodeset v(xduta.xpg.o1)={vddl-0.1} v(xdutb.xpg.o1)={vddl-0.1} v(xdutc.xpg.o1)={vddl-0.1}
.nodeset v(xduta.xpg.o2)={vddl-0.1} v(xdutb.xpg.o2)={vddl-0.1} v(xdutc.xpg.o2)={vddl-0.1}
* the loop in regulation
.nodeset v(vouta)=1.2 v(voutb)=1.2 v(voutc)=1.2
.nodeset v(xduta.tap)=0.6 v(xdutb.tap)=0.6 v(xdutc.tap)=0.6
.nodeset v(xduta.fb)=0.6 v(xdutb.fb)=0.6 v(xdutc.fb)=0.6
.nodeset v(xduta.pgt)=0.619 v(xdutb.pgt)=0.619 v(xdutc.pgt)=0.619
.nodeset v(xduta.pgh)=0.581 v(xdutb.pgh)=0.581 v(xdutc.pgh)=0.581
* g from the pass device's V_SG at each load at the slow corner, the largest (1.26, 0.73 and
* 0.68 V there; tt's 1.17, 0.62 and 0.57 V left the pass device short of the load at slow and
* the point failed)
.nodeset v(xduta.g)={vl-1.3} v(xdutb.g)={vl-0.75} v(xdutc.g)={vl-0.7}
.nodeset v(xduta.v1)=0.4 v(xdutb.v1)=0.4 v(xdutc.v1)=0.4
.nodeset v(xduta.vd)=0.4 v(xdutb.vd)=0.4 v(xdutc.vd)=0.4
* ea's internals: a line a node
.nodeset v(xduta.xea.e)=0 v(xdutb.xea.e)=0 v(xdutc.xea.e)=0
* ngspice stops an operating point at 100 iterations: from these hints it took 43 (fast) to 252
* (slow), and 69 at slow even with every node set to its converged value
.option itl1=1000

.control
optran 1 1 1 0 10u 0
* the start: every copy within 1% of 1.2 V with its controls at vin, and the logic's static
* inputs as benches/statics.inc drives them, or the figures are void
op
let start_bad = 0
let start_err = 0
let start_err = max(start_err, abs(v(vouta) - 1.2))
let start_bad = start_bad + (v(xduta.en_h) lt 0.95 * v(vina)) + (v(xduta.run_h) lt 0.95 * v(vina))
let start_bad = start_bad + (v(xduta.ok_h) lt 0.95 * v(vina)) + (v(xduta.xcalsw.sel) lt 0.95 * v(vina))
let start_err = max(start_err, abs(v(voutb) - 1.2))
let start_bad = start_bad + (v(xdutb.en_h) lt 0.95 * v(vinb)) + (v(xdutb.run_h) lt 0.95 * v(vinb))
let start_bad = start_bad + (v(xdutb.ok_h) lt 0.95 * v(vinb)) + (v(xdutb.xcalsw.sel) lt 0.95 * v(vinb))
let start_err = max(start_err, abs(v(voutc) - 1.2))
let start_bad = start_bad + (v(xdutc.en_h) lt 0.95 * v(vinc)) + (v(xdutc.run_h) lt 0.95 * v(vinc))
let start_bad = start_bad + (v(xdutc.ok_h) lt 0.95 * v(vinc)) + (v(xdutc.xcalsw.sel) lt 0.95 * v(vinc))
let start_bad = start_bad + (start_err gt 0.012)
let start_bad = start_bad + (v(en) lt 0.95 * vddl_c) + (v(run) lt 0.95 * vddl_c) + (v(t5) lt 0.95 * vddl_c)
let start_bad = start_bad + (v("eq") gt 0.05 * vddl_c) + (v(cmpclk) gt 0.05 * vddl_c) + (v(t0) gt 0.05 * vddl_c)
let start_bad = start_bad + (v(t1) gt 0.05 * vddl_c) + (v(t2) gt 0.05 * vddl_c) + (v(t3) gt 0.05 * vddl_c)
let start_bad = start_bad + (v(t4) gt 0.05 * vddl_c)
let start_err_mv = start_err * 1000
set start_bad_s = $&start_bad
set start_err_s = $&start_err_mv
save vouta voutb voutc vina vinb vinc
tran 20n 90u 0 20n
meas tran a0 avg v(vouta) from=25u to=29.5u
meas tran a_up_max max v(vouta) from=30u to=59.5u
meas tran a_up_min min v(vouta) from=30u to=59.5u
meas tran a_dn_max max v(vouta) from=60u to=89.5u
meas tran a_dn_min min v(vouta) from=60u to=89.5u
meas tran b0 avg v(voutb) from=25u to=29.5u
meas tran b_up_max max v(voutb) from=30u to=59.5u
meas tran b_up_min min v(voutb) from=30u to=59.5u
meas tran b_dn_max max v(voutb) from=60u to=89.5u
meas tran b_dn_min min v(voutb) from=60u to=89.5u
meas tran c0 avg v(voutc) from=25u to=29.5u
meas tran c_up_max max v(voutc) from=30u to=59.5u
meas tran c_up_min min v(voutc) from=30u to=59.5u
meas tran c_dn_max max v(voutc) from=60u to=89.5u
meas tran c_dn_min min v(voutc) from=60u to=89.5u
let line10m_up_mv = max(abs(a_up_max - a0), abs(a0 - a_up_min)) * 1000
let line10m_down_mv = max(abs(a_dn_max - a0), abs(a0 - a_dn_min)) * 1000
let line100u_up_mv = max(abs(b_up_max - b0), abs(b0 - b_up_min)) * 1000
let line100u_down_mv = max(abs(b_dn_max - b0), abs(b0 - b_dn_min)) * 1000
let line0_up_mv = max(abs(c_up_max - c0), abs(c0 - c_up_min)) * 1000
let line0_down_mv = max(abs(c_dn_max - c0), abs(c0 - c_dn_min)) * 1000
* the worst peak and the lowest point of the three loads, both edges
let vout_peak_line_v = max(max(a_up_max, a_dn_max), max(max(b_up_max, b_dn_max), max(c_up_max, c_dn_max)))
let vout_low_line_v = min(min(a_up_min, a_dn_min), min(min(b_up_min, b_dn_min), min(c_up_min, c_dn_min)))
let vout0_v = c0
let vout10m_v = a0
let vout100u_v = b0
if abs(a0 - 1.2) > 0.06
  let line10m_up_mv = 9999
  let line10m_down_mv = 9999
end
if abs(c0 - 1.2) > 0.06
  let line0_up_mv = 9999
  let line0_down_mv = 9999
end
if abs(b0 - 1.2) > 0.06
  let line100u_up_mv = 9999
  let line100u_down_mv = 9999
end
* a start off regulation, or a load out of regulation before the steps, voids the peak and the low
let bad = $start_bad_s + (abs(a0 - 1.2) gt 0.012) + (abs(b0 - 1.2) gt 0.012) + (abs(c0 - 1.2) gt 0.012)
if bad > 0
  let vout_peak_line_v = 99
  let vout_low_line_v = -99
end
let start_err_mv = $start_err_s
let start_bad = $start_bad_s
echo "line10m_up_mv = $&line10m_up_mv"
echo "line10m_down_mv = $&line10m_down_mv"
echo "line100u_up_mv = $&line100u_up_mv"
echo "line100u_down_mv = $&line100u_down_mv"
echo "line0_up_mv = $&line0_up_mv"
echo "line0_down_mv = $&line0_down_mv"
echo "vout_peak_line_v = $&vout_peak_line_v"
echo "vout_low_line_v = $&vout_low_line_v"
echo "vout0_v = $&vout0_v"
echo "vout10m_v = $&vout10m_v"
echo "vout100u_v = $&vout100u_v"
echo "start_err_mv = $&start_err_mv"
echo "start_bad = $&start_bad"
.endc
* VIN's two levels; the corner's vdd sets nothing here
.param vl=1.6 vh=2.2
.csparam vddl_c = {vddl}
.end
