.subckt ldo vin vss vout vref vddl en run eq cmpclk cmpout ok pg t0 t1 t2 t3 t4 t5 por_n
* enable to vin
Xlse vin vddl vss en en_h en_hb lshift
* bias and ok_h
Xbias vin vss vref en_h pb nb cb it ok_h bias
* error amplifier
Xea vin vss vref fb vd v1 g vout pb nb cb run_h ea
* pass device and divider
Xpass vin g vout pass
Xdiv vout tap pgt pgh vss divider
* vout discharge in power-down
Xdis vout en_hb vss discharge
* calibration switches
Xcalsw vin vss vref tap fb g v1 vd run_h ok_h eq calsw
* level shifters
Xls vin vddl vss run run_h run_hb lshift
Xds vddl vss ok_h ok dshift
* offset trim
Xdac vd v1 vss it vddl t0 t1 t2 t3 t4 t5 trimdac
* strongarm comparator
Xcmp vddl vss v1 vd cmpclk cmpout comparator
* power good
Xpg vin vddl vss pb vref pgt pgh pg pgood
* power-on reset of the logic
Xpor vddl vss por_n por
* wire loads, estimates: v1, vd about 100 um of Metal2 to the comparator and the dac; vout about
* 200 um of wide metal; pg and por_n about 100 um to the logic; en_h and en_hb to the bias and
* the discharge
Cw_v1 v1 vss 15f
Cw_vd vd vss 15f
Cw_fb fb vss 10f
Cw_vout vout vss 60f
Cw_pgt pgt vss 5f
Cw_pgh pgh vss 5f
Cw_pg pg vss 10f
Cw_porn por_n vss 10f
Cw_enh en_h vss 20f
Cw_enhb en_hb vss 20f
.ends ldo
