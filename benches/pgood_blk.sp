pgood_blk: power-good comparator on the divider: trips, current, fail-safe states, recovery, edges

Vvin vin 0 PWL(0 0 2u {vdd})
Vddl vddl 0 {vddl}
Vref vref_s 0 0.6
Rref vref_s vref 1k noisy=0
Xbias vin 0 vref vin pb nb cb it ok_h bias

* main copy, supplies through ammeters; vout: tap at 0 V, 1.2 V, 0.8 mV/us down and up for the
* trips, then 60 mV under the falling trip and back
Vo vo 0 PWL(0 0 10u 0 10.01u 1.2 20u 1.2 120u 1.12 220u 1.2 230u 1.2 230.01u 1.103 240u 1.103 240.01u 1.2 250u 1.2)
Xdiv vo fb pgt pgh 0 divider
Vpgin vin vin_pg 0
Vpgl vddl vddl_pg 0
Xpg vin_pg vddl_pg 0 pb vref pgt pgh pg pgood
Cw_pg pg 0 10f
Xl_pg pg_l pg vddl 0 sg13g2_buf_1

* fixed tap in band (vout 1.2 V)
Vo2 vo2 0 1.2
Xdiv2 vo2 fb2 pgt2 pgh2 0 divider
* vin absent: the bias block unpowered, pb at vss
Xpn 0 vddl 0 0 vref pgt2 pgh2 pg_nv pgood
Xl_nv nv_l pg_nv vddl 0 sg13g2_buf_1
* bias dead: pb at vin
Xpd vin vddl 0 vin vref pgt2 pgh2 pg_nb pgood
Xl_nb nb_l pg_nb vddl 0 sg13g2_buf_1
* bias starting: pb pulled to vss by the start-up, tap at 0 V
Xps vin vddl 0 0 vref 0 0 pg_st pgood
Xl_st st_l pg_st vddl 0 sg13g2_buf_1
* tap capacitance: 20 mV in 200 ns at 100 us
Vtc ptc 0 PWL(0 0.619 100u 0.619 100.2u 0.639 250u 0.639)
Xpc vin vddl 0 pb vref ptc ptc pg_c pgood
Xl_c c_l pg_c vddl 0 sg13g2_buf_1

.csparam vdl = {vddl}
.control
save v(vo) v(pgt) v(pg) v(pb) v(xpg.yb) v(xpg.o1) v(xpg.d1) v(xpg.nbl) v(xpg.cs) i(vpgin) i(vpgl) v(pg_nv) v(pg_nb) v(pg_st) i(vtc) v(pg_c)
tran 5n 250u 0 5n
let vh = vdl/2
let v10 = vdl/10
let v90 = vdl*0.9
* trips, as vout over 1.2 V
meas tran t_f when v(pg)=$&vh fall=1 from=20u to=120u
meas tran t_r when v(pg)=$&vh rise=1 from=120u to=220u
meas tran vo_f find v(vo) at=t_f
meas tran vo_r find v(vo) at=t_r
let trip_fall_pct = vo_f/1.2*100
let trip_rise_pct = vo_r/1.2*100
let hyst_mv = (vo_r - vo_f)*1000
* edges on the slow ramps
meas tran ef1 when v(pg)=$&v90 fall=1 from=20u to=120u
meas tran ef2 when v(pg)=$&v10 fall=1 from=20u to=120u
meas tran er1 when v(pg)=$&v10 rise=1 from=120u to=220u
meas tran er2 when v(pg)=$&v90 rise=1 from=120u to=220u
let edge_fall_ns = (ef2 - ef1)*1e9
let edge_rise_ns = (er2 - er1)*1e9
* delays after 60 mV of overdrive
meas tran td_f when v(pg)=$&vh fall=1 from=230u to=240u
meas tran td_r when v(pg)=$&vh rise=1 from=240u to=250u
let rec_fall_ns = (td_f - 230.005u)*1e9
let rec_rise_ns = (td_r - 240.005u)*1e9
* currents, in band and out of band
meas tran iv_in avg i(vpgin) from=15u to=20u
meas tran il_in avg i(vpgl) from=15u to=20u
meas tran iv_out avg i(vpgin) from=112u to=118u
meas tran il_out avg i(vpgl) from=112u to=118u
let ivin_ua = iv_in*1e6
let ivddl_in_ua = il_in*1e6
let ivddl_out_ua = il_out*1e6
let itot_ua = ivin_ua + ivddl_in_ua
if iv_out + il_out > iv_in + il_in
  let itot_ua = (iv_out + il_out)*1e6
end
* fail-safe states: pg's highest level
meas tran pg_tap0_v max v(pg) from=3u to=10u
meas tran pg_novin_v max v(pg_nv) from=3u to=250u
meas tran pg_nobias_v max v(pg_nb) from=3u to=250u
meas tran pg_start_v max v(pg_st) from=3u to=250u
* tap capacitance, from the ramp's current
meas tran ic avg i(vtc) from=100.05u to=100.2u
let ctap_ff = -ic/(0.02/200n)*1e15
meas tran pg_c_v find v(pg_c) at=99u
echo "trip_fall_pct = $&trip_fall_pct"
echo "trip_rise_pct = $&trip_rise_pct"
echo "hyst_mv = $&hyst_mv"
echo "edge_fall_ns = $&edge_fall_ns"
echo "edge_rise_ns = $&edge_rise_ns"
echo "rec_fall_ns = $&rec_fall_ns"
echo "rec_rise_ns = $&rec_rise_ns"
echo "ivin_ua = $&ivin_ua"
echo "ivddl_in_ua = $&ivddl_in_ua"
echo "ivddl_out_ua = $&ivddl_out_ua"
echo "itot_ua = $&itot_ua"
echo "pg_tap0_v = $&pg_tap0_v"
echo "pg_novin_v = $&pg_novin_v"
echo "pg_nobias_v = $&pg_nobias_v"
echo "pg_start_v = $&pg_start_v"
echo "ctap_ff = $&ctap_ff"
echo "pg_c_v = $&pg_c_v"
.endc
.end
