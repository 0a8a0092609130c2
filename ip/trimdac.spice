.subckt trimdac vd v1 vss it vddl t0 t1 t2 t3 t4 t5

* diode
* 66 unit fingers, not 63: the units' drains sit at 0.45 V against the diode's 0.29 V, and their
* output conductance added 2.7%
XMd it it vss vss sg13_lv_nmos w=33u l=40u ng=66 as=6.42p ad=6.27p ps=59.68u pd=58.08u

* unit sources
* 0.5u x 40u fingers at the diode's density, bit k one device of 2^k fingers: equal fingers keep
* the bits binary (no width effect), and 20 um2 a unit keeps their flicker and mismatch low
XMu0 x0 it vss vss sg13_lv_nmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMu1 x1 it vss vss sg13_lv_nmos w=1u l=40u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u
XMu2 x2 it vss vss sg13_lv_nmos w=2u l=40u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u
XMu3 x3 it vss vss sg13_lv_nmos w=4u l=40u ng=8 as=0.91p ad=0.76p ps=8.64u pd=7.04u
XMu4 x4 it vss vss sg13_lv_nmos w=8u l=40u ng=16 as=1.67p ad=1.52p ps=15.68u pd=14.08u
XMu5 x5 it vss vss sg13_lv_nmos w=16u l=40u ng=32 as=3.19p ad=3.04p ps=29.76u pd=28.16u

* steering switches
* 0.5u/0.5u for every bit: at most 1 uA, a few mV of drop; l = 0.5u keeps the off switch's
* leakage at 85 C far below an LSB. Each side is a transmission gate: an nmos alone is off once
* v1 or vd comes within a threshold of vddl (vd rises so as the bias restarts), and both nmos
* are off with vddl absent; the pmos, gate on the other polarity and well on its side's node,
* conducts there, its gate then at vss. With vddl absent and v1 and vd low the units carry
* nothing: the bias is held off (en_h low). The pmos is of minimum size: at 0.5u/0.5u its gate's
* leakage at 85 C turned the off side's 1.0 pA into v1 to -5.1 pA; at this size -0.5 pA
XSa0 v1 t0 x0 vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSb0 vd t0b x0 vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPa0 v1 t0b x0 v1 sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPb0 vd t0 x0 vd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSa1 v1 t1 x1 vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSb1 vd t1b x1 vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPa1 v1 t1b x1 v1 sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPb1 vd t1 x1 vd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSa2 v1 t2 x2 vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSb2 vd t2b x2 vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPa2 v1 t2b x2 v1 sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPb2 vd t2 x2 vd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSa3 v1 t3 x3 vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSb3 vd t3b x3 vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPa3 v1 t3b x3 v1 sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPb3 vd t3 x3 vd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSa4 v1 t4 x4 vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSb4 vd t4b x4 vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPa4 v1 t4b x4 v1 sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPb4 vd t4 x4 vd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSa5 v1 t5 x5 vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSb5 vd t5b x5 vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPa5 v1 t5b x5 v1 sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPb5 vd t5 x5 vd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* complements
* minimum inverters, each on 24 fF: bare, a bit's fast edge kicked its complement about 0.12 V
* past a rail through the inverter's own Cgd
XIn0 t0b t0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIp0 t0b t0 vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCb0 t0b vss cap_cmim w=4u l=4u
XIn1 t1b t1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIp1 t1b t1 vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCb1 t1b vss cap_cmim w=4u l=4u
XIn2 t2b t2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIp2 t2b t2 vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCb2 t2b vss cap_cmim w=4u l=4u
XIn3 t3b t3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIp3 t3b t3 vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCb3 t3b vss cap_cmim w=4u l=4u
XIn4 t4b t4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIp4 t4b t4 vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCb4 t4b vss cap_cmim w=4u l=4u
XIn5 t5b t5 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIp5 t5b t5 vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCb5 t5b vss cap_cmim w=4u l=4u
.ends trimdac
