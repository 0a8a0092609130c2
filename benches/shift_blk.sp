shift_blk: lshift and dshift on their loads, through real edges

.include sg13g2_stdcell.spice

* supplies (bench sources)
vvin  vin      0 pwl(0 0 10u {vdd})
vdrv  vddl_drv 0 pwl(0 0 20u 0 21u {vddl})
vdls  vddl_ls  0 pwl(0 0 42u 0 43u {vddl} 75u {vddl} 76u 0)

* lshift: a from a kit buffer on vddl_drv, input edges 1 ns through 1 kOhm
vain ain 0 pwl(0 0 25u 0 25.001u {vddl} 40u {vddl} 40.001u 0 50u 0 50.001u {vddl}
+ 60u {vddl} 60.001u 0 70u 0 70.001u {vddl})
rain ain ain_r 1k
xbuf a ain_r vddl_drv 0 sg13g2_buf_1
* ammeters on lshift's supplies
vils vin     vin_ls   0
vidl vddl_ls vddl_lsp 0
xls vin_ls vddl_lsp 0 a y yb lshift
* y's load: run_h to calsw's NAND and ea's hv NMOS switch, taken as one hv NMOS gate of
* 20u x 1u (about 90 fF) plus 10 fF of wire (estimate); yb: one hv gate of 2u x 0.45u
xly  0 y  0 0 sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xcwy y 0 cap_cmim w=2.6u l=2.6u
xlyb 0 yb 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* dshift: a is ok_h at VIN level, 5 ns edges through 10 kOhm (the bias block's drive)
vdsa dsa 0 pwl(0 0 52u 0 52.005u {vdd} 62u {vdd} 62.005u 0)
rdsa dsa dsa_r 10k
vida dsa_r ds_a 0
vidd vddl_drv vddl_ds 0
xds vddl_ds 0 ds_a ds_y dshift
* y's load: the logic's input, one kit-cell gate
xdsl dsl ds_y vddl_drv 0 sg13g2_buf_1
* dshift with a undriven (ok_h while VIN is absent): only its wire load (estimate)
vdfl vddl_f 0 {vddl}
xdsf vddl_f 0 dsf_a dsf_y dshift
cdsf dsf_a 0 20f
xdsfl dsfl dsf_y vddl_f 0 sg13g2_buf_1

.control
save v(vin) v(vddl_drv) v(vddl_ls) v(a) v(y) v(yb) v(ds_a) v(ds_y) v(dsf_a) v(dsf_y) i(vils) i(vidl) i(vida) i(vidd)
tran 0.2n 100u 0 20n
let vh = vecmax(v(vin))/2
let vl = vecmax(v(vddl_drv))/2
* fail-safe levels
meas tran ls_ypu max v(y) from=0 to=20u
meas tran ls_anv min v(a) from=27u to=39u
meas tran ls_ynv max v(y) from=26u to=40u
* lshift delays, a (50% of vddl) to y (50% of VIN)
meas tran ls_tr trig v(a) val=$&vl td=49u rise=1 targ v(y) val=$&vh td=49u rise=1
meas tran ls_tf trig v(a) val=$&vl td=59u fall=1 targ v(y) val=$&vh td=59u fall=1
* lshift static currents: a high, a low, vddl absent with a high, and after vddl is lost
meas tran ls_ih avg i(vils) from=56u to=59u
meas tran ls_il avg i(vils) from=66u to=69u
meas tran ls_in avg i(vils) from=35u to=39u
meas tran ls_io avg i(vils) from=92u to=99u
meas tran ls_dh avg i(vidl) from=56u to=59u
meas tran ls_dl avg i(vidl) from=66u to=69u
* vddl lost while a is high
meas tran ls_tlo trig v(vddl_ls) val=$&vl td=74u fall=1 targ v(y) val=$&vh td=74u fall=1
meas tran ls_ylo max v(y) from=90u to=100u
* dshift delays, a (50% of VIN) to y (50% of vddl), and static currents
meas tran ds_tr trig v(ds_a) val=$&vh td=51u rise=1 targ v(ds_y) val=$&vl td=51u rise=1
meas tran ds_tf trig v(ds_a) val=$&vh td=61u fall=1 targ v(ds_y) val=$&vl td=61u fall=1
meas tran ds_dh avg i(vidd) from=57u to=61u
meas tran ds_dl avg i(vidd) from=67u to=70u
meas tran ds_ah avg i(vida) from=57u to=61u
meas tran ds_al avg i(vida) from=67u to=70u
meas tran ds_fy max v(dsf_y) from=0 to=100u

let ls_tpd_ns = 1e9*((ls_tr gt ls_tf)*ls_tr + (ls_tr le ls_tf)*ls_tf)
let ds_tpd_ns = 1e9*((ds_tr gt ds_tf)*ds_tr + (ds_tr le ds_tf)*ds_tf)
let ls_qh = abs(ls_ih) + abs(ls_dh)
let ls_ql = abs(ls_il) + abs(ls_dl)
let ls_qn = abs(ls_in)
let ls_qo = abs(ls_io)
let ls_q1 = (ls_qh gt ls_ql)*ls_qh + (ls_qh le ls_ql)*ls_ql
let ls_q2 = (ls_qn gt ls_qo)*ls_qn + (ls_qn le ls_qo)*ls_qo
let ls_iq_na = 1e9*((ls_q1 gt ls_q2)*ls_q1 + (ls_q1 le ls_q2)*ls_q2)
let ds_qh = abs(ds_dh) + abs(ds_ah)
let ds_ql = abs(ds_dl) + abs(ds_al)
let ds_iq_na = 1e9*((ds_qh gt ds_ql)*ds_qh + (ds_qh le ds_ql)*ds_ql)
let ls_y_powerup_v = ls_ypu
let ls_a_novddl_v = ls_anv
let ls_y_novddl_v = ls_ynv
let ls_lost_us = 1e6*ls_tlo
let ls_y_lost_v = ls_ylo
let ls_tr_ns = 1e9*ls_tr
let ls_tf_ns = 1e9*ls_tf
let ds_tr_ns = 1e9*ds_tr
let ds_tf_ns = 1e9*ds_tf
let ds_float_y_v = ds_fy
let ls_iq_hi_na = 1e9*ls_qh
let ls_iq_lo_na = 1e9*ls_ql
let ls_iq_novddl_na = 1e9*ls_qn
let ls_iq_lost_na = 1e9*ls_qo
print ls_tpd_ns ls_tr_ns ls_tf_ns ds_tpd_ns ds_tr_ns ds_tf_ns
print ls_iq_na ls_iq_hi_na ls_iq_lo_na ls_iq_novddl_na ls_iq_lost_na ds_iq_na
print ls_y_powerup_v ls_a_novddl_v ls_y_novddl_v ls_lost_us ls_y_lost_v ds_float_y_v
.endc

.end
