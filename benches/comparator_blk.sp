comparator_blk: StrongARM offset, resolution, delay, idle current and kickback at {vddl}

.param vcm = 0.45
Vddl vddl 0 {vddl}
Vdrv vdrv 0 {vddl}

* clock: pulse through 1 kOhm into a kit buffer on its own supply (its current is not the DUT's)
Vck ckin 0 pulse(0 {vddl} 0.5u 1n 1n 0.499u 1u)
Rck ckin cka 1k
Xbck clk cka vdrv 0 sg13g2_buf_1

* inn: low-impedance diode node
Vn nsrc 0 {vcm}
Rn nsrc inn 10k
Cn inn 0 100f

* inp: ramps and steps (mV difference on top of vcm)
Vp psrc 0 pwl(0 {vcm-2m} 1u {vcm-2m} 81u {vcm+2m} 161u {vcm-2m}
+ 161.0u {vcm-2m} 161.01u {vcm+2m} 162.0u {vcm+2m} 162.01u {vcm-2m}
+ 163.0u {vcm-2m} 163.01u {vcm+2m} 164.0u {vcm+2m} 164.01u {vcm-2m} 165u {vcm-2m})
Rp psrc inp 10k
Xcp inp 0 cap_cmim w=31.6u l=31.6u

Xdut vddl 0 inp inn clk out comparator

* kickback copy: same clock and inn network, inp held by 10 MOhm only
Vk ksrc 0 {vcm}
Rk ksrc kinp 10meg
Xck kinp 0 cap_cmim w=31.6u l=31.6u
Rkn nsrc kinn 10k
Ckn kinn 0 100f
Vddk vddk 0 {vddl}
Xkick vddk 0 kinp kinn clk kout comparator
Xbkl koutb kout vdrv 0 sg13g2_buf_1
* load: the logic's input bridge sees a few fF; a kit buffer stands for it
Xbld outb out vdrv 0 sg13g2_buf_1

.csparam vdl = {vddl}
.control
save v(inp) v(inn) v(out) v(clk) i(vddl) v(kinp)

tran 2n 165u
let vhalf = vdl/2
let vdiff = v(inp) - v(inn)
* trip points of the two ramps: first decision 1, then first decision 0; the difference is read
* 10 ns before the output edge, i.e. before the clock edge and its kick
meas tran t_up when v(out)=$&vhalf rise=1 td=1u
meas tran t_dn when v(out)=$&vhalf fall=1 td=81.2u
let tq_up = t_up - 10n
let tq_dn = t_dn - 10n
meas tran v_up find vdiff at=tq_up
meas tran v_dn find vdiff at=tq_dn
let cmp_offset_mv = 1e3*(v_up + v_dn)/2
* resolution: every difference at least this large, either sign, was decided right
let res_a = 1e3*abs(v_up)
let res_b = 1e3*abs(v_dn)
let cmp_res_mv = res_a
if res_b > res_a
  let cmp_res_mv = res_b
end
* delay at 2 mV overdrive, both edges
meas tran tc_r when v(clk)=$&vhalf rise=1 td=161.2u
meas tran to_r when v(out)=$&vhalf rise=1 td=161.2u
meas tran tc_f when v(clk)=$&vhalf rise=1 td=162.2u
meas tran to_f when v(out)=$&vhalf fall=1 td=162.2u
let tpd_r = 1e9*(to_r - tc_r)
let tpd_f = 1e9*(to_f - tc_f)
let cmp_tpd_ns = tpd_r
if tpd_f > tpd_r
  let cmp_tpd_ns = tpd_f
end
* idle current with clk low (reset, latch holding), late in the low phase
meas tran i_idle avg i(vddl) from=12.1u to=12.45u
let cmp_iq_na = -1e9*i_idle
* kickback onto the 1.5 pF input at the first rising and falling clock edges after 10 us
meas tran vk0 find v(kinp) at=10.49u
meas tran vkmax max v(kinp) from=10.49u to=10.53u
meas tran vkmin min v(kinp) from=10.49u to=10.53u
meas tran vf0 find v(kinp) at=10.99u
meas tran vfmax max v(kinp) from=10.99u to=11.03u
meas tran vfmin min v(kinp) from=10.99u to=11.03u
let k1 = 1e3*abs(vkmax - vk0)
let k2 = 1e3*abs(vk0 - vkmin)
let k3 = 1e3*abs(vfmax - vf0)
let k4 = 1e3*abs(vf0 - vfmin)
let cmp_kick_mv = k1
if k2 > cmp_kick_mv
  let cmp_kick_mv = k2
end
if k3 > cmp_kick_mv
  let cmp_kick_mv = k3
end
if k4 > cmp_kick_mv
  let cmp_kick_mv = k4
end
echo "cmp_offset_mv = $&cmp_offset_mv"
echo "cmp_res_mv = $&cmp_res_mv"
echo "cmp_tpd_ns = $&cmp_tpd_ns"
echo "cmp_iq_na = $&cmp_iq_na"
echo "cmp_kick_mv = $&cmp_kick_mv"
echo "cmp_tpd_rise_ns = $&tpd_r"
echo "cmp_tpd_fall_ns = $&tpd_f"

.endc
.end
