.subckt bias vin vss vref en_h pb nb cb it ok_h

* beta multiplier
* pb unit: 1 uA in w=2u l=2u
xm3  pb pb vin vin sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm4  nb pb vin vin sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* nb unit: 1 uA in w=1u l=2u
xm1  nb nb vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* K = 4: I*R = VGS1 - VGS2
xm2  pb nb rs vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* about 91 kOhm of rppd for 1 uA at tt
xr1  rs vss vss rppd w=0.5u l=175u

* cb: hv diode over rhigh, whose -2300 ppm/K cancels the current's rise with temperature
xpcb cb pb vin vin sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xncb cb cb cbs vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrcb cbs vss vss rhigh w=0.5u l=115u
* it: two units into the trim DAC's diode
xpit it pb vin vin sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* power-down: en_h low holds pb at vin, nb, cb, x and a at vss; no current flows
* enb = not en_h
xpei enb en_h vin vin sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnei enb en_h vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdpb pb  en_h vin vin sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* weak, so that nb falls in some 100 ns: a fast fall drew the pull-ups' channel charge from xu
* and took it 1.3 V below vss
xdnb nb  enb  vss vss sg13_hv_nmos w=0.3u l=8u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdcb cb  enb  vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdx  x   enb  vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* a low keeps ok_h low through n1
xda  a   enb  vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* hy and bd, free once ok_h falls and pb rises, would follow nb's fall below vss
xdhy hy  enb  vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdbd bd  enb  vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* about 24 fF: pb's fall from vin at enable, through xmc's overlap, took bd to -0.32 V at fast
xcbd bd  vss cap_cmim w=4u l=4u

* start-up
* x high while the bias is dead; long pull-ups fall to 36 nA once nb is up
xpu1 xu  nb vin vin sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpu2 xu2 nb xu  vin sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* xpu0 cuts the pull-ups in power-down, where nb at vss turns them fully on; at the foot, so
* that xu and xu2 sit at vin: left floating, nb's fall pulls them below vss
xpu0 x   enb xu2 vin sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xns3 x   nb vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* injector: pulls pb down only while x is high
xinj pb  x  vss vss sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ok_h (a): bias above half its final current
* replica of xm2 over 1.6 R balances at 1.6^-1.5 = 0.5 of the final current
xpa  a   pb vin vin sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnx  a   nb rx  vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrx  rx  vss vss rppd w=0.5u l=280u

* ok_h (b): replica of the first-stage tail saturated
* tail copy at a tenth, 1 uA
xprt csr pb vin vin sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* csr at vref in power-down, where no device of the replica conducts: left floating, pb's fall
* as vin is removed, through xmc's gate over its well, took it under vss
xdcs csr enb vref vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* pair device at the pair's density, well on source, gate on vref
xprp rd vref csr csr sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xnrd rd rd vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* triode detector, VT as the tail's; wide, so it flags in weak inversion
xmc  bd pb csr csr sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u
* threshold sink about 0.2 uA, and an equal one for hysteresis while ok_h is high
xnbd bd nb vss vss sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnhy bd nb hy  vss sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnsw hy ok_h vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* e high: tail saturated
xpe  e   pb vin vin sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xne  e   bd vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ok_h = a and e and not x
xl1p n1 a  vin vin sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xl2p n1 e  vin vin sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xl1n n1 a  nn  vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xl2n nn e  vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* x's device at the top: on in power-down, so np stays at vin as vin is removed
xl4p np  x  vin vin sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl3p ok_h n1 np  vin sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* long: a faster fall of ok_h at power-down kicked dshift's lv node below vss
xl3n ok_h n1 vss vss sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xl4n ok_h x  vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire loads, estimated
cwpb pb  vss 50f
cwnb nb  vss 20f
cwcb cb  vss 30f
cwit it  vss 10f
cwok ok_h vss 20f
* bd, e and n1 with the gates they drive; bare, ngspice stopped on a too small step as e switched
cwbd bd vss 10f
cwe  e  vss 10f
cwn1 n1 vss 10f
cwa  a  vss 2f
cwx  x  vss 2f

.ends bias
