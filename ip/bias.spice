* bias: beta-multiplier bias on VIN with start-up and the ok_h flag (cutwater-ldo).
* Ports (doc/design.md, "Blocks and ports"): vin vss vref pb nb cb it ok_h
*  pb   unit sg13_hv_pmos w=2u l=2u at vin carries 1 uA (typical)
*  nb   unit sg13_hv_nmos w=1u l=2u at vss carries 1 uA (typical)
*  cb   VGS of an sg13_hv_nmos w=1u l=1u at 1 uA (in place: source lifted, body at vss,
*       as a cascode's), plus I*R_cb: a cascode at 1 uA/um leaves 0.32..0.37 V of V_DS
*       for the lv device under it (bias_blk cas_vs_v, tt/slow/fast, tt -20..85 C)
*  it   2.0 uA sourced (trim DAC's lv NMOS diode)
*  ok_h VIN-domain: bias above about half its final current AND the replica of the
*       first-stage tail saturated (with hysteresis); low while the bias is dead
* Junction areas: as=ad=W*0.34u, ps=pd=2*(W+0.34u) (the kit's single-finger extent).
* All devices that can reach vin are sg13_hv; the one sg13_lv device (the replica pair
* device) sits between vref+VSG and a diode load, below 1.3 V across any two terminals.

.subckt bias vin vss vref pb nb cb it ok_h

* ---- beta multiplier ---------------------------------------------------------------
* PMOS diode = the unit of the pb convention (w=2u l=2u at 1 uA)
xm3  pb pb vin vin sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* its copy feeds the nb diode
xm4  nb pb vin vin sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* NMOS diode = the unit of the nb convention (w=1u l=2u at 1 uA)
xm1  nb nb vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* K = 4 device with the resistor in its source: I*R = VGS1 - VGS2
xm2  pb nb rs vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* R sets the unit current: 0.99 uA at tt (about 91 kOhm of rppd, 260 Ohm/sq); the hv
* devices sit at V_SG - VT of about 0.25 V, so I goes about as 1/(mu R^1.5): 0.71 uA slow,
* 1.44 uA fast (bias_blk)
xr1  rs vss vss rppd w=0.5u l=175u

* ---- outputs -----------------------------------------------------------------------
* cb: a unit into an hv NMOS diode w=1u l=1u (the cascode's own density, source lifted
* like a real cascode's) over R_cb, about 0.35 V at 1 uA. R_cb is rhigh: its -2300 ppm/K
* cancels most of the bias current's rise with temperature (+0.36 %/K, tt -20..85 C), so
* I*R_cb stays in 0.3..0.4 V where rppd gave 0.29..0.44 V. The kit's res corners move
* rhigh with rppd (wcs/bcs), which also offsets the current's process spread.
xpcb cb pb vin vin sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xncb cb cb cbs vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrcb cbs vss vss rhigh w=0.5u l=115u
* it: 2.0 uA = two units of width
xpit it pb vin vin sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---- start-up (no injection once started) -------------------------------------------
* x is high while the bias is dead: weak pull-up (two long hv PMOS, gate on nb, so it
* falls to 36 nA at tt once nb is up), pulled down by an nb unit once started.
xpu1 xu  nb vin vin sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpu2 x   nb xu  vin sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xns3 x   nb vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* injector: pulls pb down while x is high (tens of uA at most, only while dead)
xinj pb  x  vss vss sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- ok_h (a): bias current above about half its final value --------------------------
* replica of xm2 with R_h = 1.6 R (xrx = 1.6 x xr1): it would balance a unit's current at
* the point a core with 1.6 R sits, 1.6^-1.5 = 0.5 of the final bias; above it the pb
* unit (xpa) wins and a rises. Below about 1 V of vin the mirrors are in triode and a
* says little; there the tail replica (b) holds ok_h low.
xpa  a   pb vin vin sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnx  a   nb rx  vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrx  rx  vss vss rppd w=0.5u l=280u

* ---- ok_h (b): replica of the first-stage tail and pair device -----------------------
* tail copy at 1/10 (unit, 1 uA; the tail is w=20u l=2u at 10 uA)
xprt csr pb vin vin sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* pair device at the real density (the pair's w=40u l=1u at 5 uA -> w=8u l=1u at 1 uA), well
* on source, gate on vref; diode load keeps its drain near 0.8 V (V_SD < 0.6 V)
xprp rd vref csr csr sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xnrd rd rd vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* triode detector: source on the tail's drain, gate on the tail's gate, own well (VT as
* the tail's): it conducts once V_SD(tail) nears V_SG - VT. Wide (w=16u) against a small
* sink, it flags in weak inversion, so ok_h rises at V_SD - vdsat = +65..+94 mV of the
* replica tail and falls at about +40 mV (tt), vdsat being the kit's PSP vdss
xmc  bd pb csr csr sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u
* threshold sink (about 0.2 uA) and an equal hysteresis sink switched in while ok_h is
* high: twice the sink moves the trip by about n*UT*ln2 in V_SG of xmc, i.e. on vin;
* 46..72 mV of hysteresis over the corners
xnbd bd nb vss vss sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnhy bd nb hy  vss sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnsw hy ok_h vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* bd (low = saturated) to a VIN level: e high = tail saturated
xpe  e   pb vin vin sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xne  e   bd vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- logic (static CMOS on vin, hv): ok_h = a AND e AND NOT x ------------------------
xl1p n1 a  vin vin sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xl2p n1 e  vin vin sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xl1n n1 a  nn  vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xl2n nn e  vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* NOR(n1, x)
xl3p np  n1 vin vin sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl4p ok_h x  np  vin sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl3n ok_h n1 vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xl4n ok_h x  vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- estimated wire loads (estimates, not extracted) --------------------------------
* pb, nb, cb and it run to the mirrors across the core; ok_h to calsw and dshift
cwpb pb  vss 50f
cwnb nb  vss 20f
cwcb cb  vss 30f
cwit it  vss 10f
cwok ok_h vss 20f
* the flag's own short nets: a few fF of wire each, plus the gates they drive (bd, e and n1
* about 10 fF with their gates, rounded up). With 2 fF, ngspice stopped on "timestep too
* small" as e switched (regulator, tt mismatch sample 7, VIN at 1.27 V in its first ramp)
cwbd bd vss 10f
cwe  e  vss 10f
cwn1 n1 vss 10f
cwa  a  vss 2f
cwx  x  vss 2f

.ends bias
