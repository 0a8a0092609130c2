.subckt por vddl vss por_n

* level: mpd's current against rd, det past vddl/2 above about 0.88 V. mpd near its zero
* temperature coefficient (about 14 uA a square) and rppd keep the level within 0.87 to 0.90 V
* over the corners. rd is cut once por_n is high: no static current, so vddl is not watched
* after the release; a loss is seen on d instead
xmpd det vss vddl vddl sg13_lv_pmos w=0.3u l=3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrd det r vss rppd w=0.5u l=592u
* lv NMOS leak least at the shortest length: 0.5 nA at ff, 85 C
xms r s vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* its leakage, the pull-up's, holds detb at vddl as vddl rises from 0 V
xmip detb det vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmin detb det vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* delay: d charged by mc, some 0.1 uA, held at vss below the level. About 2 us (0.9 to 2.3) from
* vddl's return, so that after a 5 us ramp the logic leaves reset with vddl at its level (the
* level trips 1.5 us before the ramp's end); longer buys nothing, as the release then passes two
* of the logic's own flops
* one device, always on: inner p+ nodes of a stack, with no diode to vss, fell volts below vss,
* and a gate switched as the level trips left its channel's charge on d, 47 mV under vss at fast
xmc d vss vddl vddl sg13_lv_pmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmdd d detb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* empties d into vddl while vddl is lost, to about Vtn in 0.1 us; narrow, so that its leakage
* does not lift d as vddl rises from 0 V
xmdl vddl d d vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcd d vss cap_cmim w=14u l=14u

* schmitt trigger on d
xsp1 sp d vddl vddl sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsp2 s d sp vddl sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsp3 sp s vss vddl sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* sp has no diode to vss: it followed the n-well down as vddl fell, to -0.72 V
xcsp sp vss cap_cmim w=4u l=4u
xsn1 sn d vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsn2 s d sn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsn3 sn s vddl vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* s follows a fast vddl edge, so that por_n does not
xcs s vddl cap_cmim w=4u l=4u

* output to the logic's reset gate
xmop por_n s vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmon por_n s vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends por
