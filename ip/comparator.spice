* comparator: StrongARM with NAND SR latch on vddl, zero static current.
* out goes high at a rising clk when inp > inn and holds until the next rising clk.
* Wired inp = v1, inn = vd (first-stage drains, 0.35-0.6 V common mode, v1 up to 1.1 V while
* calibrating): a PMOS input pair keeps over 0.5 V of V_SG there even at vddl = 1.14 V.
* Reset (clk low): tail off, inner nodes p1 p2 xo1 xo2 at vss, the SR latch holds.
* Evaluate (clk high): the side whose gate is lower carries more current; inp > inn makes the
* inn side (p2, xo2) rise first, xo2 sets the latch (through its inverter, s2b low).
* Offset sigma from the kit (estimate, no mismatch run made): pair 1.42 mV, cross-coupled PMOS
* and NMOS about 0.8 mV each after the pair's gain: about 1.8 mV in all.
* Junctions: as = ad = W * 0.34u, ps = pd = 2 (W + 0.34u) for single-finger devices.
.subckt comparator vddl vss inp inn clk out

* clock inverter: clkb drives the tail and the reset switches (about 20 fF of gates)
XMci_n clkb clk vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* PMOS twice the NMOS for balanced edges
XMci_p clkb clk vddl vddl sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* tail: on while clk is high; wide and short so the evaluation starts within a few 100 ps
XMt tail clkb vddl vddl sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* kickback guard: each input reaches its gate through rhigh 100 kOhm onto a local 0.5 pF of
* cap_cmim (tau 50 ns, settled in the 1 us between the integration and the decision). The pair's
* gate charge at the clock edges (about 15 fC) then lands on two equal local caps, so the kick is
* common mode during the ns of the decision, whether the outside node is v1 (1.5 pF, high
* impedance) or vd (a diode node of about 100 fF); outside it is spread over tens of ns.
* rhigh: 1360 Ohm/sq, weff = w - 0.04u: l = 100k / 1360 * 0.46u = 33.8u
XRip inp gp vss rhigh w=0.5u l=33.8u
XRin inn gn vss rhigh w=0.5u l=33.8u
* 18.2u x 18.2u of cap_cmim at 1.5 fF/um2: 0.50 pF
XCgp gp vss cap_cmim w=18.2u l=18.2u
XCgn gn vss cap_cmim w=18.2u l=18.2u

* input pair: W*L = 4.8 um2 each, delvto sigma 2.2 mV.um / sqrt(4.8) = 1.0 mV a device,
* 1.42 mV for the pair; L = 0.8u (not minimum) for matching and a low kick per um2 of gate.
* Bulk on vddl: the tail sits within 0.1 V of vddl while the pair conducts.
XM1 p1 gp tail vddl sg13_lv_pmos w=6u l=0.8u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM2 p2 gn tail vddl sg13_lv_pmos w=6u l=0.8u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* cross-coupled PMOS over the pair: L = 0.5u, sigma 2.2/sqrt(1) = 2.2 mV a device, divided by the
* pair's integration gain (about 4) at the input
XM3 xo1 xo2 p1 vddl sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4 xo2 xo1 p2 vddl sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* cross-coupled NMOS to vss: L = 0.5u, sigma 3.9/sqrt(0.5) = 5.5 mV a device; they act only once
* xo has reached V_TN, after the pair has built the difference (gain about 10 by then)
XM5 xo1 xo2 vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM6 xo2 xo1 vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* 54 fF of cap_cmim on p1 and p2: when the tail turns on, the pair's forming channel draws about
* 10 fC from its drains, which took the bare p nodes (about 8 fF) to -0.46 V, 1.66 V below vddl
* (comparator_blk, tt); with these caps they stay within 50 mV of vss.
XCp1 p1 vss cap_cmim w=6u l=6u
XCp2 p2 vss cap_cmim w=6u l=6u
* reset switches to vss while clk is low: small, so they add little load to the latch
XMr1 p1 clkb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMr2 p2 clkb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMr3 xo1 clkb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMr4 xo2 clkb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* xo1 and xo2 each drive one small inverter: the latch behind them then loads both alike,
* whatever it holds (a latch's gates on xo would load them by its state: hysteresis).
XMs1_n s1b xo1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs1_p s1b xo1 vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs2_n s2b xo2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs2_p s2b xo2 vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* NAND SR latch with active-low set (s2b) and reset (s1b), both high in reset, so it holds:
* q = NAND(s2b, qb), qb = NAND(s1b, q). Series NMOS 1u, parallel PMOS 1u.
XMq_pa q s2b vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMq_pb q qb vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMq_na q s2b q_m vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMq_nb q_m qb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb_pa qb s1b vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb_pb qb q vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb_na qb s1b qb_m vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb_nb qb_m q vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* 24 fF of cap_cmim on each NAND's inner node: bare, q_m was coupled to -0.19 V by qb's fast
* fall while q sat at vddl, 1.39 V across the upper NMOS (regulator bench, tt)
XCqm q_m vss cap_cmim w=4u l=4u
XCqbm qb_m vss cap_cmim w=4u l=4u
* output inverter from qb (out = q), and a dummy inverter on q so both latch nodes see one load
XMo_n out qb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMo_p out qb vddl vddl sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMd_n outd q vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMd_p outd q vddl vddl sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends comparator
