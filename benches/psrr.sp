psrr: rejection of VIN ripple by cutwater-ldo at 10 kHz, 10 mA

.include ip/ldo.spice
.include benches/statics.inc
Vvin vin_s 0 dc {vdd} ac 1
Rvin vin_s vin 0.5
Vvddl vddl_s 0 {vddl}
Rvddl vddl_s vddl 1
Vref vref_s 0 0.6
Rref vref_s vref 1k noisy=0
Xdut vin 0 vout vref vddl en run eq cmpclk cmpout ok pg t0 t1 t2 t3 t4 t5 ldo
XCL vout 0 cap_cmim w=258u l=258u
Rload vout 0 120

* operating-point hints (the latches and the start-up have more than one DC solution; g from the
* pass device's V_SG at the load)
.nodeset v(vout)=1.2 v(xdut.tap)=0.6 v(xdut.fb)=0.6 v(xdut.ok_h)={vdd} v(xdut.run_h)={vdd} v(xdut.g)={vdd-1.1} v(xdut.v1)=0.4 v(xdut.vd)=0.4

.control
ac dec 20 10 10meg
* the operating point of the .ac run, from the pass device's own state
let vout_op_v = vdd_c - 0.5 * abs(@n.xdut.xpass.xmp.nsg13_hv_pmos[ids]) - abs(@n.xdut.xpass.xmp.nsg13_hv_pmos[vds])
let rej = -db(v(vout)/v(vin_s))
meas ac p10k find rej at=10k
let psrr_db = p10k
meas ac p100 find rej at=100
let psrr_100_db = p100
meas ac p1m find rej at=1meg
let psrr_1m_db = p1m
if abs(vout_op_v - 1.2) > 0.06
  let psrr_db = -999
end
echo "psrr_db = $&psrr_db"
echo "psrr_100_db = $&psrr_100_db"
echo "psrr_1m_db = $&psrr_1m_db"
echo "vout_op_v = $&vout_op_v"
.endc
.csparam vdd_c = {vdd}
.end
