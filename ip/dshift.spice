.subckt dshift vddl vss a y

* ratioed, no latch: a latch had a second state with vin at 0 (doc/failures.md)
* hv input, gate at vin level; about 100 times mpu
xmn1 n a vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* pull-up always on, about 0.5 uA
xmpu n vss vddl vddl sg13_lv_pmos w=0.15u l=11u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* 14 fF: as vddl returned with a low, the pull-up's channel charge took n under vss
xcn n vddl cap_cmim w=3u l=3u
* holds a at vss while its driver on vin is unpowered
xmna a vddl vss vss sg13_hv_nmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* output inverter to one kit-cell input
xmpy y n vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmny y n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends dshift
