pgood_blk: power-good window on the divider: both trips, current, fail-safe states, delays, edges

Vvin vin 0 PWL(0 0 2u {vdd})
Vddl vddl 0 {vddl}
Vref vref_s 0 0.6
Rref vref_s vref 1k noisy=0
Xbias vin 0 vref vin pb nb cb it ok_h bias

* main copy, supplies through ammeters; vout: tap at 0 V, 1.2 V, 0.8 mV/us down and up through
* the under-trip, up and down through the over-trip, then 60 mV past each trip and back
Vo vo 0 PWL(0 0 10u 0 10.01u 1.2 20u 1.2 120u 1.12 220u 1.2 320u 1.28 420u 1.2 430u 1.2 430.01u 1.103 440u 1.103 440.01u 1.2 450u 1.2 450.01u 1.299 460u 1.299 460.01u 1.2 470u 1.2)
Xdiv vo fb pgt pgh 0 divider
Vpgin vin vin_pg 0
Vpgl vddl vddl_pg 0
Xpg vin_pg vddl_pg 0 pb vref pgt pgh pg pgood
Cw_pg pg 0 10f
Xl_pg pg_l pg vddl 0 sg13g2_buf_1

* fixed taps in band (vout 1.2 V)
Vo2 vo2 0 1.2
Xdiv2 vo2 fb2 pgt2 pgh2 0 divider
* vin absent: the bias block unpowered, pb at vss
Xpn 0 vddl 0 0 vref pgt2 pgh2 pg_nv pgood
Xl_nv nv_l pg_nv vddl 0 sg13g2_buf_1
* bias dead: pb at vin
Xpd vin vddl 0 vin vref pgt2 pgh2 pg_nb pgood
Xl_nb nb_l pg_nb vddl 0 sg13g2_buf_1
* bias starting: pb pulled to vss by the start-up, taps at 0 V
Xps vin vddl 0 0 vref 0 0 pg_st pgood
Xl_st st_l pg_st vddl 0 sg13g2_buf_1
* tap capacitance, in band: 20 mV in 200 ns at 100 us, on pgt up and on pgh down
Vtc ptc 0 PWL(0 0.619 100u 0.619 100.2u 0.639 470u 0.639)
Xpc vin vddl 0 pb vref ptc pgh2 pg_c pgood
Xl_c c_l pg_c vddl 0 sg13g2_buf_1
Vth pth 0 PWL(0 0.581 100u 0.581 100.2u 0.561 470u 0.561)
Xph vin vddl 0 pb vref pgt2 pth pg_h pgood
Xl_h h_l pg_h vddl 0 sg13g2_buf_1

.csparam vdl = {vddl}
.control
save v(vo) v(pgt) v(pgh) v(pg) v(pb) i(vpgin) i(vpgl) v(pg_nv) v(pg_nb) v(pg_st) i(vtc) v(pg_c) i(vth) v(pg_h)
tran 5n 470u 0 5n
let vh = vdl/2
let v10 = vdl/10
let v90 = vdl*0.9
* crossings: one not found keeps its zero and voids its figures
let t_f = 0
let t_r = 0
let t_ou = 0
let t_od = 0
let ef1 = 0
let ef2 = 0
let er1 = 0
let er2 = 0
let td_f = 0
let td_r = 0
let td_of = 0
let td_or = 0
meas tran t_f when v(pg)=$&vh fall=1 from=20u to=120u
meas tran t_r when v(pg)=$&vh rise=1 from=120u to=220u
meas tran t_ou when v(pg)=$&vh fall=1 from=220u to=320u
meas tran t_od when v(pg)=$&vh rise=1 from=320u to=420u
* trips, as vout over 1.2 V
let trip_fall_pct = 999
let trip_rise_pct = 999
let over_rise_pct = 999
let over_fall_pct = 999
let hyst_mv = 999
let hyst_over_mv = 999
if t_f > 0
  meas tran vo_f find v(vo) at=t_f
  let trip_fall_pct = vo_f/1.2*100
end
if t_r > 0
  meas tran vo_r find v(vo) at=t_r
  let trip_rise_pct = vo_r/1.2*100
end
if t_ou > 0
  meas tran vo_ou find v(vo) at=t_ou
  let over_rise_pct = vo_ou/1.2*100
end
if t_od > 0
  meas tran vo_od find v(vo) at=t_od
  let over_fall_pct = vo_od/1.2*100
end
if t_f > 0
  if t_r > 0
    let hyst_mv = (vo_r - vo_f)*1000
  end
end
if t_ou > 0
  if t_od > 0
    let hyst_over_mv = (vo_ou - vo_od)*1000
  end
end
* edges on the slow ramps of the under-trip
meas tran ef1 when v(pg)=$&v90 fall=1 from=20u to=120u
meas tran ef2 when v(pg)=$&v10 fall=1 from=20u to=120u
meas tran er1 when v(pg)=$&v10 rise=1 from=120u to=220u
meas tran er2 when v(pg)=$&v90 rise=1 from=120u to=220u
let edge_fall_ns = 999
let edge_rise_ns = 999
if ef1 > 0
  if ef2 > 0
    let edge_fall_ns = (ef2 - ef1)*1e9
  end
end
if er1 > 0
  if er2 > 0
    let edge_rise_ns = (er2 - er1)*1e9
  end
end
* delays after 60 mV of overdrive past each trip, and back to 1.2 V
meas tran td_f when v(pg)=$&vh fall=1 from=430u to=440u
meas tran td_r when v(pg)=$&vh rise=1 from=440u to=450u
meas tran td_of when v(pg)=$&vh fall=1 from=450u to=460u
meas tran td_or when v(pg)=$&vh rise=1 from=460u to=470u
let rec_fall_ns = 999
let rec_rise_ns = 999
let over_fall_ns = 999
let over_rise_ns = 999
if td_f > 0
  let rec_fall_ns = (td_f - 430.005u)*1e9
end
if td_r > 0
  let rec_rise_ns = (td_r - 440.005u)*1e9
end
if td_of > 0
  let over_fall_ns = (td_of - 450.005u)*1e9
end
if td_or > 0
  let over_rise_ns = (td_or - 460.005u)*1e9
end
* currents: in band, under and over
meas tran iv_in avg i(vpgin) from=15u to=20u
meas tran il_in avg i(vpgl) from=15u to=20u
meas tran iv_lo avg i(vpgin) from=112u to=118u
meas tran il_lo avg i(vpgl) from=112u to=118u
meas tran iv_hi avg i(vpgin) from=312u to=318u
meas tran il_hi avg i(vpgl) from=312u to=318u
let ivin_ua = iv_in*1e6
let ivddl_in_ua = il_in*1e6
let ivddl_under_ua = il_lo*1e6
let ivddl_over_ua = il_hi*1e6
let itot_ua = (iv_in + il_in)*1e6
if (iv_lo + il_lo)*1e6 > itot_ua
  let itot_ua = (iv_lo + il_lo)*1e6
end
if (iv_hi + il_hi)*1e6 > itot_ua
  let itot_ua = (iv_hi + il_hi)*1e6
end
* pg's level in band, before the ramps; and in the fail-safe states, its highest
meas tran pg_in_v find v(pg) at=19u
meas tran pg_tap0_v max v(pg) from=3u to=10u
meas tran pg_novin_v max v(pg_nv) from=3u to=470u
meas tran pg_nobias_v max v(pg_nb) from=3u to=470u
meas tran pg_start_v max v(pg_st) from=3u to=470u
* tap capacitances, from the ramps' currents, with pg in band
meas tran ic avg i(vtc) from=100.05u to=100.2u
meas tran ich avg i(vth) from=100.05u to=100.2u
let ctap_ff = -ic/(0.02/200n)*1e15
let ctaph_ff = ich/(0.02/200n)*1e15
meas tran pg_c_v min v(pg_c) from=3u to=470u
meas tran pg_h_v min v(pg_h) from=3u to=470u
echo "trip_fall_pct = $&trip_fall_pct"
echo "trip_rise_pct = $&trip_rise_pct"
echo "hyst_mv = $&hyst_mv"
echo "over_rise_pct = $&over_rise_pct"
echo "over_fall_pct = $&over_fall_pct"
echo "hyst_over_mv = $&hyst_over_mv"
echo "edge_fall_ns = $&edge_fall_ns"
echo "edge_rise_ns = $&edge_rise_ns"
echo "rec_fall_ns = $&rec_fall_ns"
echo "rec_rise_ns = $&rec_rise_ns"
echo "over_fall_ns = $&over_fall_ns"
echo "over_rise_ns = $&over_rise_ns"
echo "ivin_ua = $&ivin_ua"
echo "ivddl_in_ua = $&ivddl_in_ua"
echo "ivddl_under_ua = $&ivddl_under_ua"
echo "ivddl_over_ua = $&ivddl_over_ua"
echo "itot_ua = $&itot_ua"
echo "pg_in_v = $&pg_in_v"
echo "pg_tap0_v = $&pg_tap0_v"
echo "pg_novin_v = $&pg_novin_v"
echo "pg_nobias_v = $&pg_nobias_v"
echo "pg_start_v = $&pg_start_v"
echo "ctap_ff = $&ctap_ff"
echo "ctaph_ff = $&ctaph_ff"
echo "pg_c_v = $&pg_c_v"
echo "pg_h_v = $&pg_h_v"
.endc
.end
