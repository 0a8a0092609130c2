noise: output noise of cutwater-ldo, 10 Hz to 100 kHz at 10 mA

.include ip/ldo.spice
.include benches/statics.inc
Vvin vin_s 0 {vdd}
Rvin vin_s vin 0.5
Vvddl vddl_s 0 {vddl}
Rvddl vddl_s vddl 1
Vref vref_s 0 dc 0.6 ac 1
Rref vref_s vref 1k noisy=0
Xdut vin 0 vout vref vddl en run eq cmpclk cmpout ok pg t0 t1 t2 t3 t4 t5 ldo
XCL vout 0 cap_cmim w=258u l=258u
Rload vout 0 120 noisy=0

* operating-point hints (the latches and the start-up have more than one DC solution; g from the
* pass device's V_SG at the load)
.nodeset v(vout)=1.2 v(xdut.tap)=0.6 v(xdut.fb)=0.6 v(xdut.ok_h)={vdd} v(xdut.run_h)={vdd} v(xdut.g)={vdd-1.1} v(xdut.v1)=0.4 v(xdut.vd)=0.4

.control
noise v(vout) Vref dec 20 10 100k
* the operating point of the noise run, from the pass device's own state
let vout_op_v = vdd_c - 0.5 * abs(@n.xdut.xpass.xmp.nsg13_hv_pmos[ids]) - abs(@n.xdut.xpass.xmp.nsg13_hv_pmos[vds])
set vout_op_v_s = $&vout_op_v
setplot noise1
* the density, for the datasheet
wrdata noise_density.txt onoise_spectrum
* 20 points a decade from 10 Hz: index 40 is 1 kHz
let vn_1k = onoise_spectrum[40]
let f_1k = frequency[40]
set vn_1k_s = $&vn_1k
setplot noise2
let vout_op_v = $vout_op_v_s
let vn_uvrms = onoise_total * 1e6
let vn_1k_nv = $vn_1k_s * 1e9
if abs(vout_op_v - 1.2) > 0.06
  let vn_uvrms = 999999
end
echo "vn_uvrms = $&vn_uvrms"
echo "vn_1k_nv = $&vn_1k_nv"
echo "vout_op_v = $&vout_op_v"
.endc
.csparam vdd_c = {vdd}
.end
