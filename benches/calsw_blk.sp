calsw_blk: calsw with its sources and loads, through real edges

.include sg13g2_stdcell.spice

vvin vin  0 pwl(0 0 5u {vdd})
vdl  vddl 0 pwl(0 0 10u 0 10.5u {vddl})

* reference and divider tap
vref vrs 0 0.6
rvr  vrs vref 10k
vtap vts 0 0.6
rtp  vts tap 10k
* fb: the lv PMOS pair's gate (10u x 2u, source, drain and well at vddl) and the test load
xlfb vddl fb vddl vddl sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
rtfb fb 0 300k

* g: 5 pF (58u x 58u cap_cmim) and the 100 uA sink (mirror 1:1, l = 1u, 20u wide)
xcg g 0 cap_cmim w=58u l=58u
* the diode's feed is cut at 52 us, so the last hold window shows calsw's own current
ibs vin nbs pwl(0 100u 52u 100u 52.01u 0)
xmd nbs nbs 0 0 sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
vig g gs 0
xms gs nbs 0 0 sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* run_h and ok_h at VIN level
vrun runs 0 pwl(0 0 20u 0 20.002u {vdd} 40u {vdd} 40.002u 0 44u 0 44.002u {vdd})
rrun runs run_h 2k
vok  oks 0 pwl(0 0 8u 0 8.002u {vdd} 50u {vdd} 50.002u 0)
rok  oks ok_h 2k

* eq from a kit buffer on vddl
veqs eqs 0 pwl(0 0 14u 0 14.001u {vddl} 18u {vddl} 18.001u 0)
reqs eqs eqi 1k
xbeq eq eqi vddl 0 sg13g2_buf_1

* v1 and vd
vv1 v1s 0 0.61
rv1 v1s v1 50k
vvd vds 0 0.59
rvd vds vd 50k

vics vin vin_cs 0
xdut vin_cs 0 vref tap fb g v1 vd run_h ok_h eq calsw

.control
save v(xdut.sel) v(xdut.selb) v(vin) v(g) v(fb) v(tap) v(vref) v(v1) v(vd) v(run_h) v(ok_h) v(eq) v(v1s) i(vics) i(vig)
tran 0.2n 56u 0 20n
let vh = vecmax(v(vin))/2
* g during the ramp with no vddl and no bias: worst vin - g once vin is past 1 V
meas tran gr_vin find v(vin) at=4u
meas tran gr_g find v(g) at=4u
* hold: vin - g and the sink current, run_h low, ok_h high
meas tran h_vin avg v(vin) from=12u to=13.9u
meas tran h_g avg v(g) from=12u to=13.9u
meas tran h_is avg i(vig) from=12u to=13.9u
* fb on vref (sel low)
meas tran r_vref avg v(vref) from=12u to=13.9u
meas tran r_fb1 avg v(fb) from=12u to=13.9u
* eq open, then closed
meas tran e_o1 avg v(v1) from=12u to=13.9u
meas tran e_o2 avg v(vd) from=12u to=13.9u
meas tran e_c1 avg v(v1) from=16u to=17.9u
meas tran e_c2 avg v(vd) from=16u to=17.9u
meas tran e_cs avg v(v1s) from=16u to=17.9u
* release: run_h crosses vin/2 to g 100 mV below its held level
let gtg = h_g - 0.1
meas tran rel trig v(run_h) val=$&vh td=19u rise=1 targ v(g) val=$&gtg td=19u fall=1
* fb switches' overlap at the release edge: selb (one side's gates) falls, then sel rises
meas tran t_sb trig v(run_h) val=$&vh td=19u rise=1 targ v(xdut.selb) val=$&vh td=19u fall=1
meas tran t_s trig v(run_h) val=$&vh td=19u rise=1 targ v(xdut.sel) val=$&vh td=19u rise=1
* fb on tap (sel high)
meas tran r_tap avg v(tap) from=30u to=39u
meas tran r_fb2 avg v(fb) from=30u to=39u
meas tran g_run avg v(g) from=30u to=39u
* g back to vin: run_h falling, then ok_h falling
meas tran ret1 trig v(run_h) val=$&vh td=39u fall=1 targ v(g) val=$&gtg td=39u rise=1
meas tran ret2 trig v(ok_h) val=$&vh td=49u fall=1 targ v(g) val=$&gtg td=49u rise=1
* static current of calsw, less the current it passes into g: held and running
meas tran q_h1 avg i(vics) from=54u to=56u
meas tran q_h2 avg i(vig) from=54u to=56u
* each fb switch's off side: no current through the open switch's source resistor
meas tran o_tap avg v(tap) from=12u to=13.9u
meas tran o_vref avg v(vref) from=30u to=39u
meas tran q_r1 avg i(vics) from=30u to=39u
meas tran q_r2 avg i(vig) from=30u to=39u

let g_ramp_mv = 1e3*(gr_vin - gr_g)
let g_hold_mv = 1e3*(h_vin - h_g)
let g_sink_ua = 1e6*h_is
let i1 = r_fb1/300e3
let i2 = r_fb2/300e3
let ron_vref_k = 1e-3*(r_vref - r_fb1)/i1
let ron_tap_k = 1e-3*(r_tap - r_fb2)/i2
let fb_ron_k = (ron_vref_k gt ron_tap_k)*ron_vref_k + (ron_vref_k le ron_tap_k)*ron_tap_k
let o1 = abs(0.6 - o_tap)
let o2 = abs(0.6 - o_vref)
let fb_off_uv = 1e6*((o1 gt o2)*o1 + (o1 le o2)*o2)
let eq_open_mv = 1e3*(e_o1 - e_o2)
let eq_ron_k = 1e-3*(e_c1 - e_c2)/((e_cs - e_c1)/50e3)
let g_release_ns = 1e9*rel
let fb_overlap_ns = 1e9*(t_s - t_sb)
let g_run_v = g_run
let g_return_ns = 1e9*ret1
let g_okfall_ns = 1e9*ret2
let qh = abs(q_h1 - q_h2)
let qr = abs(q_r1 - q_r2)
let iq_na = 1e9*((qh gt qr)*qh + (qh le qr)*qr)
let iq_hold_na = 1e9*qh
let iq_run_na = 1e9*qr
print fb_ron_k ron_vref_k ron_tap_k g_hold_mv g_sink_ua g_ramp_mv g_release_ns g_run_v
print fb_overlap_ns fb_off_uv g_return_ns g_okfall_ns eq_ron_k eq_open_mv iq_na iq_hold_na iq_run_na
.endc

.end
