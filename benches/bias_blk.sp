* bias_blk: the bias block at {vdd} with its real loads; a slow VIN ramp for ok_h

* supplies: VIN for the block (through an ammeter) and for the loads
vsup vsup 0 pwl(0 0 1m {vdd} 3m {vdd} 4m 0.9 5m {vdd})
rsup vsup vin 10
* the supply's own decoupling at the block (estimate)
csup vin 0 10p
vib vin vinb 0
xdut vinb 0 vref vinb pb nb cb it okh bias

vref0 vref0 0 0.6
rref vref0 vref 10k

* pb: a unit mirror into an NMOS diode (measured), and w=88u of other gates
xpu du pb vin vin sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
viu du du2 0
xndu du2 du2 0 0 sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpb88 d88 pb vin vin sg13_hv_pmos w=88u l=2u as=29.9p ad=29.9p ps=176.7u pd=176.7u
xnd88 d88 d88 0 0 sg13_hv_nmos w=44u l=2u as=15p ad=15p ps=88.7u pd=88.7u
* nb: w=4u l=2u sink from vin (measured)
vinb4 vin dnb 0
xnb4 dnb nb 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* cb: cascode w=60u l=1u over an nb sink of 60 uA (1 uA/um); its source is the V_DS left
* for the lv device under a real cascode
xcas vin cb cs 0 sg13_hv_nmos w=60u l=1u as=20.4p ad=20.4p ps=120.7u pd=120.7u
xnsk cs nb 0 0 sg13_hv_nmos w=60u l=2u as=20.4p ad=20.4p ps=120.7u pd=120.7u
* it: the trim DAC's diode (measured)
vit it itd 0
xnit itd itd 0 0 sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* ok_h: the level shifter's hv NMOS input and calsw's gate (estimate)
xnok 0 okh 0 0 sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* reference for cb: VGS of an hv NMOS w=1u l=1u at a unit current (source at vss)
xpr dr pb vin vin sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnr dr dr 0 0 sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
save all @n.xdut.xprt.nsg13_hv_pmos[vdss] @n.xdut.xprt.nsg13_hv_pmos[ids] @n.xdut.xpu1.nsg13_hv_pmos[ids] @n.xdut.xinj.nsg13_hv_nmos[ids]
tran 0.5u 5m 0 1u uic
* static figures at {vdd}, from the flat part (2.9 ms)
meas tran i_u find i(viu) at=2.9m
meas tran i_nb4 find i(vinb4) at=2.9m
meas tran i_itm find i(vit) at=2.9m
meas tran it_v find v(it) at=2.9m
meas tran cb_v find v(cb) at=2.9m
meas tran cb_vgsref find v(dr) at=2.9m
meas tran cas_vs find v(cs) at=2.9m
meas tran ib_tot find i(vib) at=2.9m
meas tran pb_v find v(pb) at=2.9m
meas tran nb_v find v(nb) at=2.9m
meas tran okh_v find v(okh) at=2.9m
meas tran vin_v find v(vin) at=2.9m
let i_unit_ua = i_u*1e6
* nb figure per unit (w=1u l=2u): the w=4u load's current over 4
let i_nb_ua = i_nb4*1e6/4
let i_it_ua = i_itm*1e6
let iq_bias_ua = ib_tot*1e6 - i_it_ua
let cb_ofs_v = cb_v - cb_vgsref
* the slow ramp (0 to {vdd} in 1 ms, then down to 0.9 V in 1 ms)
let okrel = v(okh) - 0.5*v(vin)
meas tran t_rise when okrel=0 rise=1 from=0.1m
meas tran okh_rise_v find v(vin) at=t_rise
meas tran t_fall when okrel=0 fall=1 from=3m
meas tran okh_fall_v find v(vin) at=t_fall
let vsdt = v(vin) - v(xdut.csr) - @n.xdut.xprt.nsg13_hv_pmos[vdss]
meas tran tail_vsd_at_ok find vsdt at=t_rise
meas tran tail_vdss_at_ok find @n.xdut.xprt.nsg13_hv_pmos[vdss] at=t_rise
let tail_vsd_at_ok_mv = tail_vsd_at_ok*1e3
let okh_hyst_mv = (okh_rise_v - okh_fall_v)*1e3
echo "vdsat from the kit's PSP op variable vdss of the replica tail (xdut.xprt)"
let cas_vs_v = cas_vs
print i_unit_ua i_nb_ua i_it_ua it_v cb_v cb_ofs_v cas_vs_v iq_bias_ua pb_v nb_v okh_v vin_v
* start-up: VIN where it lets go (x falls), and what it draws once started
let xrel = v(xdut.x) - 0.5*v(vin)
meas tran t_x when xrel=0 fall=1 from=0.1m
meas tran startup_release_v find v(vin) at=t_x
meas tran i_pu find @n.xdut.xpu1.nsg13_hv_pmos[ids] at=2.9m
meas tran i_inj find @n.xdut.xinj.nsg13_hv_nmos[ids] at=2.9m
let startup_static_na = (abs(i_pu) + abs(i_inj))*1e9
* ok_h stays low on the way up until its rise
let tpre = t_rise - 5u
meas tran okh_pre_max_v max v(okh) from=0 to=$&tpre
meas tran tail_vsd_f find vsdt at=t_fall
let tail_vsd_at_fall_mv = tail_vsd_f*1e3
let tail_vdsat_at_ok_mv = tail_vdss_at_ok*1e3
print startup_release_v startup_static_na okh_pre_max_v
print okh_rise_v okh_fall_v okh_hyst_mv tail_vsd_at_ok_mv tail_vdsat_at_ok_mv tail_vsd_at_fall_mv
.endc
.end
