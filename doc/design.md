# cutwater-ldo: blocks, ports and conventions

This is the project's own description of the circuit, for designers of its blocks. The
specification's limits are in signoff/ldo.limits.toml (a copy of the locked file).

## Supplies and domains

| net | level | what |
|---|---|---|
| vin | 1.6 to 2.2 V (1.5 V for the headroom row) | regulator input; the VIN domain (hv devices only where a node can reach VIN) |
| vddl | 1.2 V (1.14 slow, 1.26 fast) | comparator, trim switches, logic; may be absent (0 V) while vin is up |
| vref | 0.6 V | noiseless reference from the bench, through a source resistance |
| vout | 1.2 V | regulated output; 100 pF of cap_cmim and the load on it |

No sg13_lv device may see more than 1.3 V between any two of its terminals at any moment of
any bench. A node that can reach vin (g, the drains of the cascodes, VIN-domain logic) meets hv
devices only.

## Bias conventions (the bias block's outputs)

| net | meaning, at every corner |
|---|---|
| pb | gate of VIN-referenced current sources. A unit sg13_hv_pmos w=2u l=2u, source at vin, gate at pb, saturated, carries I_U = 1 uA at typical. A source of N uA is one device of w = 2u·N, l = 2u (or a repeated unit where matching matters). |
| nb | gate of VSS-referenced sources. A unit sg13_hv_nmos w=1u l=2u, source at vss, gate at nb, carries 1 uA at typical. |
| cb | gate of sg13_hv_nmos cascodes over lv NMOS: V_GS of an sg13_hv_nmos w=1u l=1u at 1 uA, plus 0.3 to 0.4 V. A cascode is sized at 1 uA per um of width, l = 1u, so the lv device under it keeps V_DS of 0.3 V or more. |
| it | the bias sources 2.0 uA (typical) into this node; the trim DAC sinks it in its lv NMOS diode. |
| ok_h | VIN-domain logic: high (at vin) only when the bias current has passed half its final value AND vin is high enough to keep the first-stage tail saturated (sensed by a replica of the tail and the pair's source at vref, with hysteresis); low otherwise, also with vin up and the bias not started. |

## Blocks and ports (one file each, in ip/)

| block | ports, in order | function |
|---|---|---|
| ea | vin vss ref fb vd v1 g vout pb nb cb run_h | stage 1 (lv PMOS pair, well on source; hv PMOS tail of 10 uA; lv NMOS mirror, vd its diode side), stage 2 (degenerated lv NMOS transconductor with hv cascode, hv PMOS mirror onto g, sink a replica of the transconductor with its gate on vd, class-AB boost when v1 falls), feedforward (lv NMOS gated by v1, width ratio to the mirror, hv cascode, drain on vout), v1 low clamp, Cm1 (vout to v1, with its isolation switch open while run_h is low), Cm2 (vout to g) |
| pass | vin g vout | sg13_hv_pmos pass device |
| divider | vout fb vss | rppd R1 = R2, fb = vout/2 |
| bias | vin vss vref pb nb cb it ok_h | beta multiplier on vin, start-up, ok_h as above |
| trimdac | vd v1 vss it vddl t0 t1 t2 t3 t4 t5 | 6-bit binary current steering; bit k steers 2^k unit currents into v1 when t_k = 1, into vd when t_k = 0; full scale about 2 uA |
| comparator | vddl vss inp inn clk out | StrongARM with SR latch on vddl; out goes high at a rising clk when inp > inn, and holds until the next rising clk |
| lshift | vin vddl vss a y yb | vddl to vin, non-inverting y and inverting yb; fail-safe: y high only while a is high and vddl is present, weakly pulled low otherwise |
| dshift | vddl vss a y | vin-level a (ok_h) to vddl-level y (ok), hv NMOS input against a long lv PMOS pull-up (ratioed, no latch: about 0.5 uA from vddl while a is high); y low whenever a is low or undriven (VIN absent), with a weak holder on a |
| calsw | vin vss vref tap fb g v1 vd run_h ok_h eq | sel = run_h AND ok_h (VIN domain); fb = tap when sel, else vref; g held at vin by an hv PMOS unless sel (on by default with no vddl and no bias); lv NMOS equaliser v1 to vd while eq (vddl level) is high |
| ldo | vin vss vout vref vddl run eq cmpclk cmpout ok t0 t1 t2 t3 t4 t5 | the analog top (ip/ldo.spice), a parent, never a listed cell |

The divider's tap is the net tap in ldo; calsw passes it to fb. The comparator is wired inp = v1,
inn = vd, so cmpout = 1 says v1 is still above vd and the trial bit is kept (more current is
steered into v1).

## The logic (rtl/cal_ctrl.sv, on vddl)

Ports: clk en cmp ok → run eq cmpclk t[5:0] ready. Reset while en is low (asynchronous assert,
synchronous release); en and ok each pass two flops. With both high: 2 clocks to settle, then six
bits from the MSB, 3 clocks a bit (eq high with the trial bit set; eq low while v1 integrates;
cmpclk high, the comparator decides at its rising edge, and the bit is kept or cleared at the end of
that clock). Then run and ready go high, eq and cmpclk stay low, and the code is held. ok falling
with en high drops run and restarts the calibration. sim/cal_ctrl.spice wraps it for ngspice
(d_cosim with Icarus), its outputs through the kit's sg13g2_stdcell buffers on vddl.

## Sequence

1. VIN alone: g held at vin and fb at vref; the bias starts and raises ok_h.
2. vddl, then en: cal_ctrl leaves reset; en and ok through two flops.
3. Calibration: 2 + 18 clocks of 1 MHz (20 us), pass device held off.
4. run: fb to the divider, g released, Cm1 reconnected, code held, ready high; vout rises.
5. en low, loss of vddl or of ok_h: g to vin at once; ok falling with en high restarts calibration.
