.subckt comparator vddl vss inp inn clk out

* clock inverter
* slow fall: the tail turns on over about 1 ns, so the pair's channels form while p is held
XMci_n clkb clk vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 1u: a small Cgd, so cmpclk's edge kicks clkb little past vddl
XMci_p clkb clk vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* tail
* wide and short: on within a few 100 ps of clkb
XMt tail clkb vddl vddl sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* kickback guard
* rhigh 100 kOhm (1360 Ohm/sq, weff = w - 0.04u) onto 0.5 pF each side: tau 50 ns, settled
* long before the decision; the pair's gate charge at a clock edge lands as common mode
XRip inp gp vss rhigh w=0.5u l=33.8u
XRin inn gn vss rhigh w=0.5u l=33.8u
XCgp gp vss cap_cmim w=18.2u l=18.2u
XCgn gn vss cap_cmim w=18.2u l=18.2u

* input pair
* 4.8 um2 each: delvto sigma 1.0 mV a device; l = 0.8u for matching and a low kick per um2.
* Bulk on vddl: the tail sits within 0.1 V of vddl while the pair conducts.
XM1 p1 gp tail vddl sg13_lv_pmos w=6u l=0.8u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM2 p2 gn tail vddl sg13_lv_pmos w=6u l=0.8u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* cross-coupled pair
* PMOS 2.2 mV a device, divided by the pair's integration gain of about 4
XM3 xo1 xo2 p1 vddl sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4 xo2 xo1 p2 vddl sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* NMOS 5.5 mV a device; they act once xo has reached V_TN, after a gain of about 10
XM5 xo1 xo2 vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM6 xo2 xo1 vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* p loads
* 54 fF: the pair's forming channel draws about 10 fC from p
XCp1 p1 vss cap_cmim w=6u l=6u
XCp2 p2 vss cap_cmim w=6u l=6u

* reset switches
* p: 1u, they hold p while the tail turns on
XMr1 p1 clkd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr2 p2 clkd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* xo: small, little load on the decision
XMr3 xo1 clkb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMr4 xo2 clkb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* xo buffers
* one small inverter each, so the latch loads xo1 and xo2 alike whatever it holds
XMs1_n s1b xo1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs1_p s1b xo1 vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs2_n s2b xo2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs2_p s2b xo2 vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* nand sr latch
* active-low set s2b and reset s1b, both high in reset; q = nand(s2b, qb), qb = nand(s1b, q)
XMq_pa q s2b vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMq_pb q qb vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMq_na q s2b q_m vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMq_nb q_m qb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb_pa qb s1b vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb_pb qb q vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb_na qb s1b qb_m vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb_nb qb_m q vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 24 fF on the inner nodes: a bare q_m was coupled below vss by qb's fall
XCqm q_m vss cap_cmim w=4u l=4u
XCqbm qb_m vss cap_cmim w=4u l=4u

* output
* out = q from qb; a dummy inverter on q gives both latch nodes one load
XMo_n out qb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMo_p out qb vddl vddl sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMd_n outd q vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMd_p outd q vddl vddl sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* clock and latch loads
* 54 fF on clkb: with 20 fF of gates, its kick at cmpclk's rise stays under 20 mV at fast
XCck clkb vss cap_cmim w=6u l=6u
* 24 fF on xo: the falling xo couples into the other through M3-M6
XCx1 xo1 vss cap_cmim w=4u l=4u
XCx2 xo2 vss cap_cmim w=4u l=4u
* 24 fF on q and qb: each kicks the other past vddl as it switches
XCq q vss cap_cmim w=4u l=4u
XCqb qb vss cap_cmim w=4u l=4u
* clkd: clkb through about 44 kOhm and 12 fF, for p's reset; the p nodes stay held until the
* tail is on, and are reset after xo at the end of a decision
XRcd clkb clkd vss rhigh w=0.5u l=14.8u
XCcd clkd vss cap_cmim w=2.6u l=2.6u
.ends comparator
