linestep: VIN 1.6 -> 2.2 -> 1.6 V with 1 us edges, at 10 mA, at 0.1 mA and at no load
.include ip/ldo.spice
.include benches/statics.inc
Vvddl vddl_s 0 {vddl}
Rvddl vddl_s vddl 1
Vref vref_s 0 0.6
Rref vref_s vref 1k noisy=0

* 10 mA
Vvina vina_s 0 PWL(0 1.6 30u 1.6 31u 2.2 60u 2.2 61u 1.6 90u 1.6)
Rvina vina_s vina 0.5
Xduta vina 0 vouta vref vddl en run eq cmpclk cmpouta oka pga t0 t1 t2 t3 t4 t5 por_na ldo
XCLa vouta 0 cap_cmim w=258u l=258u
Rloada vouta 0 120

* 0.1 mA
Vvinb vinb_s 0 PWL(0 1.6 30u 1.6 31u 2.2 60u 2.2 61u 1.6 90u 1.6)
Rvinb vinb_s vinb 0.5
Xdutb vinb 0 voutb vref vddl en run eq cmpclk cmpoutb okb pgb t0 t1 t2 t3 t4 t5 por_nb ldo
XCLb voutb 0 cap_cmim w=258u l=258u
Rloadb voutb 0 12k

* no load: the IP's own currents alone
Vvinc vinc_s 0 PWL(0 1.6 30u 1.6 31u 2.2 60u 2.2 61u 1.6 90u 1.6)
Rvinc vinc_s vinc 0.5
Xdutc vinc 0 voutc vref vddl en run eq cmpclk cmpoutc okc pgc t0 t1 t2 t3 t4 t5 por_nc ldo
XCLc voutc 0 cap_cmim w=258u l=258u

.nodeset v(voutc)=1.2 v(xdutc.g)=0.95 v(xdutc.ok_h)=1.6 v(xdutc.run_h)=1.6
.nodeset v(vouta)=1.2 v(voutb)=1.2 v(xduta.g)=0.5 v(xdutb.g)=0.9 v(xduta.ok_h)=1.6 v(xdutb.ok_h)=1.6 v(xduta.run_h)=1.6 v(xdutb.run_h)=1.6

.control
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
* the worst peak of the three loads, both edges
let vout_peak_line_v = max(max(a_up_max, a_dn_max), max(max(b_up_max, b_dn_max), max(c_up_max, c_dn_max)))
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
* a load out of regulation before the steps voids the peak
let bad = (abs(a0 - 1.2) gt 0.012) + (abs(b0 - 1.2) gt 0.012) + (abs(c0 - 1.2) gt 0.012)
if bad > 0
  let vout_peak_line_v = 99
end
if abs(b0 - 1.2) > 0.06
  let line100u_up_mv = 9999
  let line100u_down_mv = 9999
end
echo "line10m_up_mv = $&line10m_up_mv"
echo "line10m_down_mv = $&line10m_down_mv"
echo "line100u_up_mv = $&line100u_up_mv"
echo "line100u_down_mv = $&line100u_down_mv"
echo "line0_up_mv = $&line0_up_mv"
echo "line0_down_mv = $&line0_down_mv"
echo "vout_peak_line_v = $&vout_peak_line_v"
echo "vout0_v = $&vout0_v"
echo "vout10m_v = $&vout10m_v"
echo "vout100u_v = $&vout100u_v"
.endc
.end
