release: the load released in 1 us from 10 mA to 0.1 mA, and from 10 mA to none
.include ip/ldo.spice
.include benches/statics.inc
Vvin vin_s 0 {vdd}
Rvin vin_s vin 0.5
Vvddl vddl_s 0 {vddl}
Rvddl vddl_s vddl 1
Vref vref_s 0 0.6
Rref vref_s vref 1k noisy=0

* loads: 1:100 hv NMOS mirrors driven by reference currents (trimmed at tt, as in the regulator
* bench, for 10 and 0.1 mA); the reference's 1 us edge gives the load's
Xduta vin 0 vouta vref vddl en run eq cmpclk cmpouta oka pga t0 t1 t2 t3 t4 t5 por_na ldo
XCLa vouta 0 cap_cmim w=258u l=258u
Irefa 0 nrefa PWL(0 96u 20u 96u 21u 0.77u 60u 0.77u)
XMRa nrefa nrefa 0 0 sg13_hv_nmos w=10u l=0.5u ad=3.4e-12 as=3.4e-12 pd=20.68e-6 ps=20.68e-6
Vlda vouta vlda 0
XMLa vlda nrefa 0 0 sg13_hv_nmos w=1000u l=0.5u ng=100 ad=1.9e-10 as=1.93e-10 pd=1.038e-3 ps=1.06e-3

Xdutb vin 0 voutb vref vddl en run eq cmpclk cmpoutb okb pgb t0 t1 t2 t3 t4 t5 por_nb ldo
XCLb voutb 0 cap_cmim w=258u l=258u
Irefb 0 nrefb PWL(0 96u 20u 96u 21u 0 60u 0)
XMRb nrefb nrefb 0 0 sg13_hv_nmos w=10u l=0.5u ad=3.4e-12 as=3.4e-12 pd=20.68e-6 ps=20.68e-6
Vldb voutb vldb 0
XMLb vldb nrefb 0 0 sg13_hv_nmos w=1000u l=0.5u ng=100 ad=1.9e-10 as=1.93e-10 pd=1.038e-3 ps=1.06e-3

* the statics' kit loads on cmpout, ok and pg hang on the first copy, and the second copy's outputs
* get the same gates: left undriven, those inputs had no DC path and the operating point failed
* at slow
Vtie_cmp cmpout cmpouta 0
Vtie_ok ok oka 0
Vtie_pg pg pga 0
Xl_cmpb cmpout_lb cmpoutb vddl 0 sg13g2_buf_1
Xl_okb ok_lb okb vddl 0 sg13g2_buf_1
Xl_pgb pg_lb pgb vddl 0 sg13g2_buf_1

* operating-point hints for each copy, as the small-signal benches give them: the controls at
* their rails, the shifters' latches set, the bias running, the loop near regulation; the
* transient fallback is off below, so a point that does not converge is an error
.nodeset v(vin)={vdd} v(vddl)={vddl} v(en)={vddl} v(run)={vddl} v(eq)=0 v(cmpclk)=0
.nodeset v(t0)=0 v(t1)=0 v(t2)=0 v(t3)=0 v(t4)=0 v(t5)={vddl}
.nodeset v(cmpouta)=0 v(cmpoutb)=0
.nodeset v(oka)={vddl} v(okb)={vddl}
.nodeset v(pga)={vddl} v(pgb)={vddl}
* shifters
.nodeset v(xduta.en_h)={vdd} v(xdutb.en_h)={vdd}
.nodeset v(xduta.en_hb)=0 v(xdutb.en_hb)=0
.nodeset v(xduta.run_h)={vdd} v(xdutb.run_h)={vdd}
.nodeset v(xduta.run_hb)=0 v(xdutb.run_hb)=0
.nodeset v(xduta.ok_h)={vdd} v(xdutb.ok_h)={vdd}
.nodeset v(xduta.xlse.x)=0 v(xdutb.xlse.x)=0
.nodeset v(xduta.xlse.xb)={vdd} v(xdutb.xlse.xb)={vdd}
.nodeset v(xduta.xlse.okh)={vdd} v(xdutb.xlse.okh)={vdd}
.nodeset v(xduta.xlse.nr)=0 v(xdutb.xlse.nr)=0
.nodeset v(xduta.xls.x)=0 v(xdutb.xls.x)=0
.nodeset v(xduta.xls.xb)={vdd} v(xdutb.xls.xb)={vdd}
.nodeset v(xduta.xls.okh)={vdd} v(xdutb.xls.okh)={vdd}
.nodeset v(xduta.xls.nr)=0 v(xdutb.xls.nr)=0
.nodeset v(xduta.xds.n)=0 v(xdutb.xds.n)=0
* leakage-held nodes of the shifters' vddl detectors and of the bias's start-up, at their settled
* values: with the transient fallback's, 0.1 to 0.25 V off, the point failed at tt and fast
.nodeset v(xduta.xlse.ns)={vdd-0.17} v(xdutb.xlse.ns)={vdd-0.17}
.nodeset v(xduta.xls.ns)={vdd-0.17} v(xdutb.xls.ns)={vdd-0.17}
.nodeset v(xduta.xbias.xu)={vdd-0.09} v(xdutb.xbias.xu)={vdd-0.09}
.nodeset v(xduta.xbias.xu2)=0.9 v(xdutb.xbias.xu2)=0.9
* the bias running: its power-down switches off, its flag set
.nodeset v(xduta.pb)={vdd-0.9} v(xdutb.pb)={vdd-0.9}
.nodeset v(xduta.nb)=0.78 v(xdutb.nb)=0.78
.nodeset v(xduta.cb)=1.17 v(xdutb.cb)=1.17
.nodeset v(xduta.xbias.enb)=0 v(xdutb.xbias.enb)=0
.nodeset v(xduta.xbias.x)=0 v(xdutb.xbias.x)=0
.nodeset v(xduta.xbias.a)={vdd} v(xdutb.xbias.a)={vdd}
.nodeset v(xduta.xbias.e)={vdd} v(xdutb.xbias.e)={vdd}
* calsw selecting the divider, the comparator's latch, pgood in band
.nodeset v(xduta.xcalsw.sel)={vdd} v(xdutb.xcalsw.sel)={vdd}
.nodeset v(xduta.xcalsw.selb)=0 v(xdutb.xcalsw.selb)=0
.nodeset v(xduta.xcmp.q)=0 v(xdutb.xcmp.q)=0
.nodeset v(xduta.xcmp.qb)={vddl} v(xdutb.xcmp.qb)={vddl}
.nodeset v(xduta.xpg.yb)=0 v(xdutb.xpg.yb)=0
.nodeset v(xduta.xpg.o1)={vddl-0.1} v(xdutb.xpg.o1)={vddl-0.1}
.nodeset v(xduta.xpg.o2)={vddl-0.1} v(xdutb.xpg.o2)={vddl-0.1}
* the loop in regulation at 10 mA
.nodeset v(vouta)=1.2 v(voutb)=1.2
.nodeset v(xduta.tap)=0.6 v(xdutb.tap)=0.6
.nodeset v(xduta.fb)=0.6 v(xdutb.fb)=0.6
.nodeset v(xduta.pgt)=0.619 v(xdutb.pgt)=0.619
.nodeset v(xduta.pgh)=0.581 v(xdutb.pgh)=0.581
* g from the pass device's V_SG at 10 mA at the slow corner, the largest: a hint that leaves
* the pass device short of the load fails (linestep, slow)
.nodeset v(xduta.g)={vdd-1.3} v(xdutb.g)={vdd-1.3}
.nodeset v(xduta.v1)=0.4 v(xdutb.v1)=0.4
.nodeset v(xduta.vd)=0.4 v(xdutb.vd)=0.4
* ea's internals: a line a node
.nodeset v(xduta.xea.e)=0 v(xdutb.xea.e)=0
* ngspice stops an operating point at 100 iterations: from these hints it took 49 (fast) to 91
* (slow)
.option itl1=1000

.control
optran 1 1 1 0 10u 0
* the start: both copies within 1% of 1.2 V with their controls at vin, and the logic's static
* inputs as benches/statics.inc drives them, or the figures are void
op
let start_err = max(abs(v(vouta) - 1.2), abs(v(voutb) - 1.2))
let start_bad = (start_err gt 0.012)
let start_bad = start_bad + (v(xduta.en_h) lt 0.95 * v(vin)) + (v(xduta.run_h) lt 0.95 * v(vin))
let start_bad = start_bad + (v(xduta.ok_h) lt 0.95 * v(vin)) + (v(xduta.xcalsw.sel) lt 0.95 * v(vin))
let start_bad = start_bad + (v(xdutb.en_h) lt 0.95 * v(vin)) + (v(xdutb.run_h) lt 0.95 * v(vin))
let start_bad = start_bad + (v(xdutb.ok_h) lt 0.95 * v(vin)) + (v(xdutb.xcalsw.sel) lt 0.95 * v(vin))
let start_bad = start_bad + (v(en) lt 0.95 * vddl_c) + (v(run) lt 0.95 * vddl_c) + (v(t5) lt 0.95 * vddl_c)
let start_bad = start_bad + (v("eq") gt 0.05 * vddl_c) + (v(cmpclk) gt 0.05 * vddl_c) + (v(t0) gt 0.05 * vddl_c)
let start_bad = start_bad + (v(t1) gt 0.05 * vddl_c) + (v(t2) gt 0.05 * vddl_c) + (v(t3) gt 0.05 * vddl_c)
let start_bad = start_bad + (v(t4) gt 0.05 * vddl_c)
let start_err_mv = start_err * 1000
set start_bad_s = $&start_bad
set start_err_s = $&start_err_mv
save vouta voutb i(vlda) i(vldb)
tran 20n 60u 0 20n
* before the release: 10 mA, VOUT in regulation
meas tran a0 avg v(vouta) from=15u to=19.5u
meas tran b0 avg v(voutb) from=15u to=19.5u
meas tran ia0 avg i(vlda) from=15u to=19.5u
meas tran ib0 avg i(vldb) from=15u to=19.5u
meas tran ia1 avg i(vlda) from=55u to=60u
meas tran ib1 avg i(vldb) from=55u to=60u
* each load's peak after the release, and the lowest point from that peak to the end
meas tran a_pk max v(vouta) from=20u to=60u
meas tran b_pk max v(voutb) from=20u to=60u
meas tran ta_pk max_at v(vouta) from=20u to=60u
meas tran tb_pk max_at v(voutb) from=20u to=60u
meas tran a_lo min v(vouta) from=$&ta_pk to=60u
meas tran b_lo min v(voutb) from=$&tb_pk to=60u
let release100u_peak_v = a_pk
let release0_peak_v = b_pk
let vout_peak_release_v = max(a_pk, b_pk)
let release100u_low_v = a_lo
let release0_low_v = b_lo
let vout_low_release_v = min(a_lo, b_lo)
let release100u_peak_us = (ta_pk - 20u) * 1e6
let release0_peak_us = (tb_pk - 20u) * 1e6
let iload_a_ma = ia0 * 1000
let iload_b_ma = ib0 * 1000
let iload_a_after_ma = ia1 * 1000
let iload_b_after_ua = ib1 * 1e6
* a start off regulation, out of regulation at 10 mA, or a load not at 10 mA, voids the figures
let bad = $start_bad_s + (abs(a0 - 1.2) gt 0.012) + (abs(b0 - 1.2) gt 0.012) + (abs(ia0 - 10m) gt 1m) + (abs(ib0 - 10m) gt 1m)
if bad > 0
  let vout_peak_release_v = 99
  let release100u_peak_v = 99
  let release0_peak_v = 99
  let vout_low_release_v = -99
  let release100u_low_v = -99
  let release0_low_v = -99
end
let start_err_mv = $start_err_s
let start_bad = $start_bad_s
echo "vout_peak_release_v = $&vout_peak_release_v"
echo "release100u_peak_v = $&release100u_peak_v"
echo "release0_peak_v = $&release0_peak_v"
echo "vout_low_release_v = $&vout_low_release_v"
echo "release100u_low_v = $&release100u_low_v"
echo "release0_low_v = $&release0_low_v"
echo "release100u_peak_us = $&release100u_peak_us"
echo "release0_peak_us = $&release0_peak_us"
echo "iload_a_ma = $&iload_a_ma"
echo "iload_b_ma = $&iload_b_ma"
echo "iload_a_after_ma = $&iload_a_after_ma"
echo "iload_b_after_ua = $&iload_b_after_ua"
echo "start_err_mv = $&start_err_mv"
echo "start_bad = $&start_bad"
.endc
.csparam vddl_c = {vddl}
.end
