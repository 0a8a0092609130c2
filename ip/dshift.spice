* dshift: vin-level a (ok_h, 0 or vin up to 2.2 V) to vddl-level y (non-inverting).
*
* Ratioed, with no latch: an hv NMOS mn1, gate a, pulls n low while a is high (gate drive = vin,
* at least 1.2 V once ok_h is up); a long lv PMOS mpu, gate at vss, pulls n up otherwise.
* y = not n, an lv inverter on vddl, drives the logic's kit-cell input. No lv gate sees more
* than vddl; n swings only 0..vddl.
* Fail-safe with vin absent: the state is y low whenever a is low or undriven, and nothing in
* the cell can lift a. A first cut, a cross-coupled lv PMOS latch with an hv pass device from a
* to the latch (zero static current), had a second DC state with vin at 0: the pass device
* charged the undriven a to about vddl - VT (0.48 V), where mn1's leakage held n low and the
* latch read high (ramp bench, tt, 10 mismatch samples: ok high from t = 0 in 4, so the logic
* calibrated and raised ready with VIN at 0.04 V). mna, a weak hv NMOS gated by vddl, also holds
* a at vss whenever its driver (the bias block, on vin) is unpowered.
* Static current: mpu's 0.47-0.60 uA from vddl while a is high (regulating), mna's 0.13-0.34 uA
* from ok_h's driver on vin; delay 7.1-10.4 ns (shift_blk ds_dh, ds_ah, ds_tpd_ns, tt/slow/fast).
* Junction areas: as = ad = w * 0.34u, ps = pd = 2 * (w + 0.34u) (one finger).
* Nets are short and local: no wire-load estimate inside the cell.

.subckt dshift vddl vss a y

* hv input device, gate at vin level (hv oxide); drain swings only 0..vddl; 1u/0.45u sinks tens
* of uA at V_GS >= 1.2 V (hand estimate), some 100 times mpu, so n sits near vss
xmn1 n a vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* pull-up: long lv PMOS always on, about 0.5 uA; it lifts n (a few fF) within 10.4 ns of a's fall
xmpu n vss vddl vddl sg13_lv_pmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* a's holder: hv (a reaches vin), long and narrow, gated by vddl
xmna a vddl vss vss sg13_hv_nmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* output inverter: drives one kit-cell input (about 2-3 fF) and the wire to the logic
xmpy y n vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmny y n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends dshift
