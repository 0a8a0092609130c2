* dshift: vin-level a (ok_h, 0 or vin up to 2.2 V) to vddl-level y (non-inverting).
*
* A cross-coupled lv PMOS pair on vddl (n, nb) with two hv NMOS pull-downs:
*   mn1, gate a: pulls n low while a is high (gate drive = vin, at least 1.5 V);
*   mnp, a pass device with its gate at vddl between a and nb: while a is low it pulls nb to
*   a = 0 V (V_GS = vddl); while a is high it is cut off, since nb sits at vddl = its gate.
* So the complement of a comes for free, with no vin supply in the cell, no lv gate ever sees
* more than vddl, and in either state every path from vddl is cut: zero static current.
* y = not n, an lv inverter on vddl, drives the logic's kit-cell input.
* Junction areas: as = ad = w * 0.34u, ps = pd = 2 * (w + 0.34u) (one finger).
* Nets are short and local: no wire-load estimate inside the cell.
* Run (bench shift_blk, tt, slow, fast and the crossings listed in lshift): delay <= 4.3 ns,
* leakage <= 4.6 nA (fast, 85 C).

.subckt dshift vddl vss a y

* hv input device, gate at vin level (hv oxide); drain swings only 0..vddl
xmn1 n a vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* hv pass device: drain at a (up to 2.2 V), gate at vddl; about 3x the weak PMOS's current at
* slow (V_GS = 1.14 V, hv Vth about 0.7 V) so it flips the latch
xmnp nb vddl a vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* weak cross-coupled lv PMOS: l = 1u keeps them well below both pull-downs
xmp1 n nb vddl vddl sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp2 nb n vddl vddl sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* output inverter: drives one kit-cell input (about 2-3 fF) and the wire to the logic
xmpy y n vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmny y n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends dshift
