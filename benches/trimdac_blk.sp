trimdac_blk: LSB, full scale, DNL, INL, steered currents and static current at {vddl}

Vin vin 0 {vdd}
Vddl vddl 0 {vddl}
Vdrv vdrv 0 {vddl}

* bias: reference and hv PMOS mirror (junctions estimated as W * 0.5u for hv)
Iref pg 0 2u
XPd pg pg vin vin sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u
XPo itm pg vin vin sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u
Vmit itm it 0

* first-stage drains stand-ins
Vv1 v1s 0 dc 0.45 ac 1
Rv1 v1s v1m 1k noisy=0
Vm1 v1m v1 0
Vvd vds 0 0.45
Rvd vds vdm 1k noisy=0
Vmd vdm vd 0

* code bits: counter from pulse sources through 1 kOhm into kit buffers
Vb0 b0 0 pulse(0 {vddl} 2u 2n 2n 1.998u 4u)
Vb1 b1 0 pulse(0 {vddl} 4u 2n 2n 3.998u 8u)
Vb2 b2 0 pulse(0 {vddl} 8u 2n 2n 7.998u 16u)
Vb3 b3 0 pulse(0 {vddl} 16u 2n 2n 15.998u 32u)
Vb4 b4 0 pulse(0 {vddl} 32u 2n 2n 31.998u 64u)
Vb5 b5 0 pulse(0 {vddl} 64u 2n 2n 63.998u 128u)
Rb0 b0 a0 1k
Rb1 b1 a1 1k
Rb2 b2 a2 1k
Rb3 b3 a3 1k
Rb4 b4 a4 1k
Rb5 b5 a5 1k
Xd0 t0 a0 vdrv 0 sg13g2_buf_1
Xd1 t1 a1 vdrv 0 sg13g2_buf_1
Xd2 t2 a2 vdrv 0 sg13g2_buf_1
Xd3 t3 a3 vdrv 0 sg13g2_buf_1
Xd4 t4 a4 vdrv 0 sg13g2_buf_1
Xd5 t5 a5 vdrv 0 sg13g2_buf_1

Xdut vd v1 0 it vddl t0 t1 t2 t3 t4 t5 trimdac

.control
save i(vm1) i(vmd) i(vmit) i(vddl) v(it) v(xdut.x5) v(xdut.x0)
tran 10n 128u
let iv1 = vector(64)
let ivd = vector(64)
let a1 = 0
let a2 = 0
let n = 0
while n < 64
* drop the last values, so a measure that finds nothing stops the run
  unlet a1 a2
  let ts = (2*n + 1.8)*1e-6
  meas tran a1 find i(vm1) at=$&ts
  meas tran a2 find i(vmd) at=$&ts
  let iv1[n] = a1
  let ivd[n] = a2
  let n = n + 1
end
let fs = iv1[63] - iv1[0]
let lsb = fs/63
let dnl = 0
let inl = 0
let n = 1
while n < 64
  let d = abs((iv1[n] - iv1[n-1])/lsb - 1)
  if d > dnl
    let dnl = d
  end
  let e = abs((iv1[n] - iv1[0])/lsb - n)
  if e > inl
    let inl = e
  end
  let n = n + 1
end
* static current at code 31: it, the units (from v1 and vd) and vddl
meas tran q_it avg i(vmit) from=63.2u to=63.8u
meas tran q_v1 avg i(vm1) from=63.2u to=63.8u
meas tran q_vd avg i(vmd) from=63.2u to=63.8u
meas tran q_dl avg i(vddl) from=63.2u to=63.8u
let dac_iq_ua = 1e6*(q_it + q_v1 + q_vd - q_dl)
let dac_lsb_na = 1e9*lsb
let dac_fs_ua = 1e6*fs
let dac_dnl_lsb = dnl
let dac_inl_lsb = inl
let iv1_0 = 1e9*iv1[0]
let iv1_31 = 1e9*iv1[31]
let iv1_32 = 1e9*iv1[32]
let iv1_63 = 1e9*iv1[63]
let ivd_0 = 1e9*ivd[0]
let ivd_31 = 1e9*ivd[31]
let ivd_32 = 1e9*ivd[32]
let ivd_63 = 1e9*ivd[63]
let it_ua = 1e6*q_it
meas tran v_it avg v(it) from=63.2u to=63.8u
let dac_vgs_mv = 1e3*v_it
* noise at code 0 (every unit and the whole diode on vd: the worst code for the diode's and the
* bias's noise, which cancel at mid code): .noise of the difference of the currents into v1 and
* vd, read across the noiseless 1 kOhm; referred to VOUT as 2 * i / gm1, gm1 = 150 uS
delete all
noise v(v1m,vdm) Vv1 dec 20 10 100k
setplot noise2
let in_rms = onoise_total/1k
let dac_noise_uvrms = 1e6*2*in_rms/150u
setplot tran1
echo "dac_lsb_na = $&dac_lsb_na"
echo "dac_fs_ua = $&dac_fs_ua"
echo "dac_dnl_lsb = $&dac_dnl_lsb"
echo "dac_inl_lsb = $&dac_inl_lsb"
echo "dac_iv1_c0_na = $&iv1_0"
echo "dac_ivd_c0_na = $&ivd_0"
echo "dac_iv1_c31_na = $&iv1_31"
echo "dac_ivd_c31_na = $&ivd_31"
echo "dac_iv1_c32_na = $&iv1_32"
echo "dac_ivd_c32_na = $&ivd_32"
echo "dac_iv1_c63_na = $&iv1_63"
echo "dac_ivd_c63_na = $&ivd_63"
echo "dac_it_ua = $&it_ua"
echo "dac_iq_ua = $&dac_iq_ua"
echo "dac_vgs_mv = $&dac_vgs_mv"
echo "dac_noise_vout_uvrms = $&noise2.dac_noise_uvrms"
.endc
.end
