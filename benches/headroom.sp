headroom: the first stage's tail at low VIN, its V_SD less its saturation voltage

.include ip/ldo.spice
.include benches/statics.inc
Vvin vin_s 0 PWL(0 0 10u {vdd})
Rvin vin_s vin 0.5
Vvddl vddl_s 0 PWL(0 0 10u {vddl})
Rvddl vddl_s vddl 1
Vref vref_s 0 0.6
Rref vref_s vref 1k noisy=0
Xdut vin 0 vout vref vddl en run eq cmpclk cmpout ok pg t0 t1 t2 t3 t4 t5 por_n ldo
XCL vout 0 cap_cmim w=258u l=258u
Rload vout 0 1.2k

* a copy of the tail at its gate and its drain voltage, for V_DSsat (the drawn tail has no name)
Etr trd 0 xdut.xea.cs 0 1
XTR trd xdut.pb vin vin sg13_hv_pmos w=20u l=2u ng=2 ad=6.8e-12 as=6.8e-12 pd=40.68e-6 ps=40.68e-6

.control
save vout vin xdut.xea.cs @n.xtr.nsg13_hv_pmos[vdss]
tran 20n 60u 0 100n
meas tran vout_ss_v avg v(vout) from=50u to=60u
let vsd_t_w = v(vin) - v(xdut.xea.cs)
meas tran vds_t avg vsd_t_w from=50u to=60u
meas tran vdss_t avg @n.xtr.nsg13_hv_pmos[vdss] from=50u to=60u
let tail_vsd_mv = abs(vds_t) * 1000
let tail_vdsat_mv = abs(vdss_t) * 1000
let tail_margin_mv = tail_vsd_mv - tail_vdsat_mv
if abs(vout_ss_v - 1.2) > 0.06
  let tail_margin_mv = -9999
end
echo "tail_margin_mv = $&tail_margin_mv"
echo "tail_vsd_mv = $&tail_vsd_mv"
echo "tail_vdsat_mv = $&tail_vdsat_mv"
echo "vout_ss_v = $&vout_ss_v"
.endc
.end
