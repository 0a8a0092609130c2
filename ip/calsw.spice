* calsw: calibration switches.
*   sel = run_h AND ok_h, VIN-domain static CMOS of hv devices (hv NAND2, hv inverter);
*   fb = tap while sel, else vref: two hv transmission gates driven by sel / selb;
*   g held at vin by the hv PMOS mph unless sel: its gate is sel, low by default, so with no
*   vddl and no bias (run_h = ok_h = 0) the NAND's PMOS lift selb with vin and sel stays low;
*   eq: lv NMOS switch v1 to vd, gate eq at vddl level.
* No lv device here sees more than vddl (eq) or 0.65 V (v1, vd); all that meets vin is hv.
* Junction areas: one finger, as = ad = w * 0.34u, ps = pd = 2 * (w + 0.34u); mph has
* 16 fingers of 10u (drain inside: ad = 16 * 10u * 0.19u, pd = 16 * (10u + 0.38u);
* source as = 10u * (0.68u + 7 * 0.38u), ps = 2 * (10u * 9 + 0.68u + 7 * 0.38u)).
* Nets are short and local: no wire-load estimate inside the cell (g's is the parent's).
* Run (bench calsw_blk, tt, slow, slow at VIN 1.5 V, fast): see each device's comment.

.subckt calsw vin vss vref tap fb g v1 vd run_h ok_h eq

* ---- sel = run_h AND ok_h (hv NAND2 then hv inverter) ----
* NAND: drives selb's load (two TG gates and the inverter, about 70 fF) in a few ns
xmpa selb run_h vin vin sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpb selb ok_h  vin vin sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmna selb run_h nna vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnb nna  ok_h  vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* inverter: drives mph's gate (160u x 0.45u, about 0.4 pF) and two TG gates: PMOS 8u lifts it
* past mph's threshold in a few ns, well inside the 50 ns release
xmpi sel selb vin vin sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmni sel selb vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---- fb switches (hv transmission gates, signals at about 0.6 V) ----
* The NMOS does the work: V_GS = vin - 0.6 V, only 0.9 V at VIN 1.5 V with body effect, so
* it is wide (10u) for <= 5 kOhm at slow; the PMOS (V_SG 0.6 V, body at vin) adds little and
* is kept at 4u to limit fb's capacitance. Run: 3.6 kOhm at slow, VIN 1.5 V; 0.58k at tt.
xmnt fb sel  tap  vss sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmpt fb selb tap  vin sg13_hv_pmos w=4u  l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmnr fb selb vref vss sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmpr fb sel  vref vin sg13_hv_pmos w=4u  l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---- g hold ----
* V_SG = vin (1.5 V at the headroom row, slow): 20 mV at 100 uA needs <= 200 Ohm. 40u x 0.45u
* gave 228 Ohm at tt, 1.8 V (bench calsw_blk), so 160u x 0.45u in 16 fingers of 10u, for
* about 60 Ohm at tt and room at slow, 1.5 V (run: 7.9 mV at 103 uA there). Its drain (about 40 fF) is small beside g's
* 3-5 pF.
xmph g sel vin vin sg13_hv_pmos w=160u l=0.45u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u

* ---- equaliser v1 - vd (lv NMOS, gate at vddl) ----
* V_GS = vddl - 0.6 V >= 0.54 V, near threshold at slow (body effect at 0.6 V). Narrow
* devices are much weaker here: at slow, 0.6 V, w = 1u gave 199 kOhm, 2u 68k, 4u 22k, 6u 11k
* (bench calsw_blk), so w = 5u, l = 0.13u for <= 20 kOhm at every corner. Channel charge
* W*L*Cox about 10 fF times the overdrive (0.1-0.3 V), half to each side at turn-off.
xmeq v1 eq vd vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

.ends calsw
