iq: quiescent current of cutwater-ldo at 0.1 mA load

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
* 0.1 mA at 1.2 V: 12 kOhm (the kit's resistor corners would move the load; a plain resistor)
Vld vout vld 0
Rload vld 0 12k

.control
save vout i(vvin) i(vvddl) i(vld) i(vst_hi)
tran 20n 100u 0 100n
meas tran vout_ss_v avg v(vout) from=80u to=100u
meas tran ivin avg i(vvin) from=80u to=100u
meas tran ivddl avg i(vvddl) from=80u to=100u
meas tran iload avg i(vld) from=80u to=100u
let ivin_ua = -ivin * 1e6
let ivddl_ua = -ivddl * 1e6
let iload_ua = iload * 1e6
let iq_ua = ivin_ua - iload_ua + ivddl_ua
if abs(vout_ss_v - 1.2) > 0.06
  let iq_ua = 99999
end
echo "iq_ua = $&iq_ua"
echo "ivin_ua = $&ivin_ua"
echo "ivddl_ua = $&ivddl_ua"
echo "iload_ua = $&iload_ua"
echo "vout_ss_v = $&vout_ss_v"
.endc
.end
