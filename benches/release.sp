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

.nodeset v(vouta)=1.2 v(voutb)=1.2 v(xduta.g)={vdd-1.1} v(xdutb.g)={vdd-1.1} v(xduta.ok_h)={vdd} v(xdutb.ok_h)={vdd} v(xduta.run_h)={vdd} v(xdutb.run_h)={vdd}

.control
save vouta voutb i(vlda) i(vldb)
tran 20n 60u 0 20n
* before the release: 10 mA, VOUT in regulation
meas tran a0 avg v(vouta) from=15u to=19.5u
meas tran b0 avg v(voutb) from=15u to=19.5u
meas tran ia0 avg i(vlda) from=15u to=19.5u
meas tran ib0 avg i(vldb) from=15u to=19.5u
meas tran ia1 avg i(vlda) from=55u to=60u
meas tran ib1 avg i(vldb) from=55u to=60u
* peaks after the release, and the lows that follow them
meas tran a_pk max v(vouta) from=20u to=60u
meas tran b_pk max v(voutb) from=20u to=60u
meas tran a_lo min v(vouta) from=20u to=60u
meas tran b_lo min v(voutb) from=20u to=60u
let release100u_peak_v = a_pk
let release0_peak_v = b_pk
let vout_peak_release_v = a_pk
if b_pk > a_pk
  let vout_peak_release_v = b_pk
end
let vout_low_release_v = a_lo
if b_lo < a_lo
  let vout_low_release_v = b_lo
end
let iload_a_ma = ia0 * 1000
let iload_b_ma = ib0 * 1000
let iload_a_after_ma = ia1 * 1000
let iload_b_after_ua = ib1 * 1e6
* out of regulation at 10 mA, or a load not at 10 mA, voids the figures
let bad = (abs(a0 - 1.2) gt 0.012) + (abs(b0 - 1.2) gt 0.012) + (abs(ia0 - 10m) gt 1m) + (abs(ib0 - 10m) gt 1m)
if bad > 0
  let vout_peak_release_v = 99
  let release100u_peak_v = 99
  let release0_peak_v = 99
  let vout_low_release_v = -99
end
echo "vout_peak_release_v = $&vout_peak_release_v"
echo "release100u_peak_v = $&release100u_peak_v"
echo "release0_peak_v = $&release0_peak_v"
echo "vout_low_release_v = $&vout_low_release_v"
echo "iload_a_ma = $&iload_a_ma"
echo "iload_b_ma = $&iload_b_ma"
echo "iload_a_after_ma = $&iload_a_after_ma"
echo "iload_b_after_ua = $&iload_b_after_ua"
.endc
.end
