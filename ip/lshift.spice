* lshift: vddl-level a to vin-level y (non-inverting) and yb (inverting), fail-safe.
*
* A cross-coupled hv PMOS pair (x, xb) with hv NMOS pull-downs. The set path (x low, y high)
* is a stack of a and okh, so it conducts only while a is high AND vddl is present. The reset
* path (xb low, y low) is ab from an lv inverter on vddl, or nr, the vin-domain "vddl absent"
* node, which resets the latch when vddl is lost and holds it reset at power-up.
*
* vddl-absent detector (no static current in either state):
*   nr is pulled up from vin through a diode (mpd) and a PMOS gated by vddl (mps), and pulled
*   down by mnr, gated by vddl. With vddl present, mnr holds nr low and the diode and mps share
*   vin - vddl (<= 1.06 V), so each sits below threshold: only leakage flows. With vddl absent,
*   mps is fully on and nr rises to about vin - |Vtp|; the skewed inverter (mpok, mnok) turns
*   okh low, and the keeper mpk then pulls nr the rest of the way to vin, which leaves every
*   gate at a rail (no crowbar current). When vddl returns, mnr overpowers the long keeper.
*
* Power-up with vin alone: the diode lifts nr with vin and cok ties okh to vss, so the detector
* starts in its "absent" state; cx ties x to vin, so the latch starts reset (y low) even before mn7
* can act; mnpd is the weak pull-down of y, on while vddl is absent.
* Junction areas: as = ad = w * 0.34u, ps = pd = 2 * (w + 0.34u) (one finger).
* Nets are short and local: no wire-load estimate inside the cell.
* Run (bench shift_blk, tt, slow, fast, and slow at VIN 1.5 and 2.2 V, fast at vddl 1.14 V):
* delay <= 9 ns; leakage <= 17 nA (fast, VIN 2.2 V, vddl 1.14 V, the detector's share);
* y stays below 15 mV at power-up and with vddl absent; after vddl is lost with a high, y falls
* within 0.4 us (tt) to 4 us (slow, VIN 1.5 V), the detector's creep.

.subckt lshift vin vddl vss a y yb

* ---- ab = not a, lv inverter on vddl (its gates see at most vddl) ----
* minimum-ish sizes: it only drives the gate of mn2 (about 1.5 fF)
xmpi ab a vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmni ab a vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---- vddl-absent detector: nr high (at vin) when vddl is absent, okh its complement ----
* the leakage from vin to vss while vddl is present runs through mpd and mps in series at a
* total V_SG of vin - vddl (<= 1.06 V), split between them: mps long and narrow limits it.
* mpd is wide and short because, once vddl is lost, its subthreshold current alone charges nr
* over its last 0.1-0.2 V to okh's trip point (13 us at slow with a 0.3u x 2u diode; see the
* bench's ls_lost_us)
xmpd ns ns vin vin sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmps nr vddl ns vin sg13_hv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* mnr: gate at vddl (1.14 V at least), wide enough to beat mpk (Vsg = vin) by about 5x
xmnr nr vddl vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* skewed inverter: trips low at nr well below vin - |Vtp| (strong NMOS, long weak PMOS)
xmpok okh nr vin vin sg13_hv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnok okh nr vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* keeper: completes nr to vin once okh is low; long so that mnr wins when vddl returns
xmpk nr okh vin vin sg13_hv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* power-up bias: okh starts low (about 14 fF, 3u x 3u of cap_cmim, several times its own
* load), so mpk helps the diode pull nr up with vin; nr has no cap of its own, to keep the
* creep after a loss of vddl short
xcok okh vss cap_cmim w=3u l=3u

* ---- latch ----
* weak cross-coupled PMOS (Vsg up to 2.2 V) against NMOS pull-downs whose gates may be at
* vddl = 1.14 V: pull-down drive about 3x the PMOS at fast/2.2 V (hand estimate, then simulated)
xmp1 x xb vin vin sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp2 xb x vin vin sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* set stack: a (vddl level) and okh (vin level); 2u each so the stack matches mn2's drive
xmn1 x a n13 vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn3 n13 okh vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* reset by ab (vddl level)
xmn2 xb ab vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* reset by nr (vin level) while vddl is absent
xmn7 xb nr vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* x follows vin at power-up (y low): 14 fF against the node's few fF
xcx vin x cap_cmim w=3u l=3u

* ---- outputs: hv inverters, y = not x, yb = not xb ----
* drive up to 100 fF of run_h gate load in a few ns: PMOS 2u, NMOS 1u at l = 0.45u
xmpy y x vin vin sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmny y x vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpyb yb xb vin vin sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnyb yb xb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* weak pull-down of y while vddl is absent (nr high): holds y low before the inverter works
xmnpd y nr vss vss sg13_hv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends lshift
