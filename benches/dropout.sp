dropout: VIN - VOUT where VOUT is 1% low, VIN falling at 10 mA

.include ip/ldo.spice
.include benches/statics.inc
Vvin vin_s 0 PWL(0 {vdd} 50u {vdd} 250u 1.1)
Rvin vin_s vin 0.5
Vvddl vddl_s 0 {vddl}
Rvddl vddl_s vddl 1
Vref vref_s 0 0.6
Rref vref_s vref 1k noisy=0
Xdut vin 0 vout vref vddl en run eq cmpclk cmpout ok pg t0 t1 t2 t3 t4 t5 ldo
XCL vout 0 cap_cmim w=258u l=258u
* 10 mA where VOUT is 1% low: 1.188 V / 10 mA = 118.8 Ohm, read through Vld
Vld vout vld 0
Rload vld 0 118.8

.control
save vout vin i(vld)
tran 20n 250u 0 100n
meas tran vout_start_v find v(vout) at=49u
meas tran t_do when v(vout)=1.188 fall=1 from=50u
meas tran vin_do find v(vin) at=t_do
meas tran i_do find i(vld) at=t_do
let vdo_mv = (vin_do - 1.188) * 1000
let iload_ma = i_do * 1000
if abs(vout_start_v - 1.2) > 0.06
  let vdo_mv = 9999
end
echo "vdo_mv = $&vdo_mv"
echo "iload_ma = $&iload_ma"
echo "vout_start_v = $&vout_start_v"
.endc
.end
