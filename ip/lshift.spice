.subckt lshift vin vddl vss a y yb

* ab = not a, on vddl
xmpi ab a vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmni ab a vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 14 fF: bare, ab overshot vddl by 46 mV as run rose at fast
xcab ab vss cap_cmim w=3u l=3u

* vddl-absent detector: nr at vin, okh low, while vddl is absent; no static current
* mpd wide and short: its leakage alone charges nr to okh's trip once vddl is lost
xmpd ns ns vin vin sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* long and narrow: limits the leakage while vddl is present
xmps nr vddl ns vin sg13_hv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* about 5x the keeper
xmnr nr vddl vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* skewed inverter, trips well below vin - |Vtp|
xmpok okh nr vin vin sg13_hv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnok okh nr vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* keeper, long so that mnr wins when vddl returns
xmpk nr okh vin vin sg13_hv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* okh starts low at power-up; nr has no cap, to keep the creep after a loss short
xcok okh vss cap_cmim w=3u l=3u

* latch
* weak cross-coupled pmos against pull-downs whose gates may be at 1.14 V
xmp1 x xb vin vin sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp2 xb x vin vin sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* set needs a and vddl present
xmn1 x a n13 vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn3 n13 okh vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* reset by ab, or by nr while vddl is absent
xmn2 xb ab vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn7 xb nr vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* x follows vin at power-up, so the latch starts reset
xcx vin x cap_cmim w=3u l=3u

* outputs, 100 fF of run_h gates in a few ns
xmpy y x vin vin sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmny y x vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpyb yb xb vin vin sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnyb yb xb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* weak pull-down of y while vddl is absent
xmnpd y nr vss vss sg13_hv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends lshift
