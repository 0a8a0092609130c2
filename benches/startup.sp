* startup: the bias block from its zero-current state, four cases in one deck

.subckt bload vin pb nb cb it okh
* pb: a unit mirror into an NMOS diode (measured by viu), and w=88u of other gates
xpu du pb vin vin sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
viu du du2 0
xndu du2 du2 0 0 sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpb88 d88 pb vin vin sg13_hv_pmos w=88u l=2u as=29.9p ad=29.9p ps=176.7u pd=176.7u
xnd88 d88 d88 0 0 sg13_hv_nmos w=44u l=2u as=15p ad=15p ps=88.7u pd=88.7u
* nb: w=4u l=2u sink from vin
xnb4 vin nb 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* cb: cascode w=60u l=1u over an nb sink of 60 uA
xcas vin cb cs 0 sg13_hv_nmos w=60u l=1u as=20.4p ad=20.4p ps=120.7u pd=120.7u
xnsk cs nb 0 0 sg13_hv_nmos w=60u l=2u as=20.4p ad=20.4p ps=120.7u pd=120.7u
* it: the trim DAC's lv NMOS diode
xnit it it 0 0 sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* ok_h: the level shifter's hv NMOS input and calsw's gate (estimate)
xnok 0 okh 0 0 sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends bload

vref0 vref0 0 0.6
rref vref0 vref 10k

* (a) DC
vsa vsa 0 {vdd}
rsa vsa vina 10
csa vina 0 10p
xdut_a vina 0 vref vina pba nba cba ita okha bias
xl_a vina pba nba cba ita okha bload
.ic v(vina)={vdd} v(vsa)={vdd} v(pba)={vdd} v(nba)=0 v(xdut_a.x)={vdd} v(xdut_a.xu)={vdd}

* (b) 1 ms ramp
vsb vsb 0 pwl(0 0 1m {vdd})
rsb vsb vinb 10
csb vinb 0 10p
xdut_b vinb 0 vref vinb pbb nbb cbb itb okhb bias
xl_b vinb pbb nbb cbb itb okhb bload

* (c) dip and return
vsc vsc 0 pwl(0 0 1u {vdd} 100u {vdd} 101u 0.3 121u 0.3 122u {vdd})
rsc vsc vinc 10
csc vinc 0 10p
xdut_c vinc 0 vref vinc pbc nbc cbc itc okhc bias
xl_c vinc pbc nbc cbc itc okhc bload

* (d) en rising at 50 us with VIN up, through the enable's level shifter on vddl
vsd vsd 0 {vdd}
rsd vsd vind 10
csd vind 0 10p
vld vld 0 {vddl}
rld vld vddld 10
ved ved 0 pwl(0 0 50u 0 50.01u {vddl})
red ved en_d 1k
xls_d vind vddld 0 en_d enhd enhbd lshift
xdut_d vind 0 vref enhd pbd nbd cbd itd okhd bias
xl_d vind pbd nbd cbd itd okhd bload
.ic v(vind)={vdd} v(vsd)={vdd} v(vddld)={vddl}

.control
tran 0.1u 1.2m 0 0.25u uic
let i_a = i(v.xl_a.viu)
let i_b = i(v.xl_b.viu)
let i_c = i(v.xl_c.viu)
let vtop = vecmax(v(vsb))
let v90 = 0.9*vtop
let vhalf = 0.5*vtop
* (a): final value at 200 us
meas tran ia_fin find i_a at=200u
let da = abs(i_a - ia_fin)/ia_fin - 0.1
meas tran ta_set when da=0 cross=last from=0 to=200u
let bias_us_dc = ta_set*1e6
* (b): final value at 1.2 ms; timed from VIN at 90 %
meas tran ib_fin find i_b at=1.2m
meas tran tb_90 when v(vinb)=$&v90 rise=1
let db = abs(i_b - ib_fin)/ib_fin - 0.1
meas tran tb_set when db=0 cross=last from=0 to=1.2m
let bias_us_ramp = (tb_set - tb_90)*1e6
* ok_h on the ramp: it must rise after the bias current passed half its final value
let ib_half = ib_fin/2
meas tran tb_half when i_b=$&ib_half rise=1
let okrel_b = v(okhb) - 0.5*v(vinb)
meas tran tb_ok when okrel_b=0 rise=1 from=100u
meas tran vb_ok find v(vinb) at=tb_ok
meas tran vb_half find v(vinb) at=tb_half
let okh_after_half_us = (tb_ok - tb_half)*1e6
let okh_ramp_v = vb_ok
let half_ramp_v = vb_half
meas tran vb_set find v(vinb) at=tb_set
let bias_settle_ramp_v = vb_set
if bias_us_ramp < 0
  let bias_us_ramp = 0
end
* (c): final value at 300 us; timed from VIN back at 90 %
meas tran ic_fin find i_c at=300u
meas tran tc_90 when v(vinc)=$&v90 rise=1 from=110u
let dcc = abs(i_c - ic_fin)/ic_fin - 0.1
meas tran tc_set when dcc=0 cross=last from=110u to=300u
let bias_us_dip = (tc_set - tc_90)*1e6
if bias_us_dip < 0
  let bias_us_dip = 0
end
* (d): final value at 300 us; timed from en at half vddl; the bias held at zero before en
let i_d = i(v.xl_d.viu)
let hl = 0.5*vecmax(v(vld))
meas tran id_fin find i_d at=300u
meas tran id_pre max i_d from=10u to=49u
let td_en = -1
let td_set = -1
meas tran td_en when v(ved)=$&hl rise=1
let dd = abs(i_d - id_fin)/id_fin - 0.1
meas tran td_set when dd=0 cross=last from=10u to=300u
let bias_us_en = 999
if td_set > td_en
  if td_en > 0
    let bias_us_en = (td_set - td_en)*1e6
  end
end
* the zero-current state: under 1 % of the final current before en
if id_pre > 0.01*id_fin
  let bias_us_en = 999
end
let i_pre_en_na = id_pre*1e9
let i_fin_en_ua = id_fin*1e6
* worst of the three
let bias_us = bias_us_dc
if bias_us_ramp > bias_us
  let bias_us = bias_us_ramp
end
if bias_us_dip > bias_us
  let bias_us = bias_us_dip
end
* lv stress over the whole run: the replica pair device (sg13_lv_pmos, well on csr) in
* each case, and the it node (the lv NMOS diode of the trim DAC)
let s_a1 = vecmax(abs(v(xdut_a.csr) - v(xdut_a.rd)))
let s_a2 = vecmax(abs(v(xdut_a.csr) - v(vref)))
let s_a3 = vecmax(abs(v(vref) - v(xdut_a.rd)))
let s_a4 = vecmax(abs(v(ita)))
let s_b1 = vecmax(abs(v(xdut_b.csr) - v(xdut_b.rd)))
let s_b2 = vecmax(abs(v(xdut_b.csr) - v(vref)))
let s_b3 = vecmax(abs(v(vref) - v(xdut_b.rd)))
let s_b4 = vecmax(abs(v(itb)))
let s_c1 = vecmax(abs(v(xdut_c.csr) - v(xdut_c.rd)))
let s_c2 = vecmax(abs(v(xdut_c.csr) - v(vref)))
let s_c3 = vecmax(abs(v(vref) - v(xdut_c.rd)))
let s_c4 = vecmax(abs(v(itc)))
let lv_peak_v = s_a1
if s_a2 > lv_peak_v
  let lv_peak_v = s_a2
end
if s_a3 > lv_peak_v
  let lv_peak_v = s_a3
end
if s_a4 > lv_peak_v
  let lv_peak_v = s_a4
end
if s_b1 > lv_peak_v
  let lv_peak_v = s_b1
end
if s_b2 > lv_peak_v
  let lv_peak_v = s_b2
end
if s_b3 > lv_peak_v
  let lv_peak_v = s_b3
end
if s_b4 > lv_peak_v
  let lv_peak_v = s_b4
end
if s_c1 > lv_peak_v
  let lv_peak_v = s_c1
end
if s_c2 > lv_peak_v
  let lv_peak_v = s_c2
end
if s_c3 > lv_peak_v
  let lv_peak_v = s_c3
end
if s_c4 > lv_peak_v
  let lv_peak_v = s_c4
end
let i_fin_dc_ua = ia_fin*1e6
let i_fin_ramp_ua = ib_fin*1e6
let i_fin_dip_ua = ic_fin*1e6
print bias_us bias_us_dc bias_us_ramp bias_us_dip
print i_fin_dc_ua i_fin_ramp_ua i_fin_dip_ua okh_after_half_us okh_ramp_v half_ramp_v bias_settle_ramp_v lv_peak_v
print bias_us_en i_pre_en_na i_fin_en_ua
.endc
.end
