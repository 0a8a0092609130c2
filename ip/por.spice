.subckt por vddl vss por_n

* level: mpd's current against rd, det past vddl/2 above about 0.88 V. mpd near its zero
* temperature coefficient (about 14 uA a square) and rppd keep the level within 0.87 to 0.90 V
* over the corners. rd is cut once por_n is high: no static current, so vddl is not watched
* after the release; a loss is seen on d instead
xmpd det vss vddl vddl sg13_lv_pmos w=0.3u l=3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrd det r vss rppd w=0.5u l=600u
* lv NMOS leak least at the shortest length: 0.5 nA at ff, 85 C
xms r s vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* its leakage, the pull-up's, holds detb at vddl as vddl rises from 0 V
xmip detb det vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmin detb det vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* delay: d charged by mc, some 0.1 uA, held at vss below the level. 1.5 to 2.4 us from vddl's
* return: the logic leaves reset with vddl at its level after a 5 us ramp (the level trips 1.5
* us before its end), and then needs two more clocks of its own
xmc1 d detb c1 vddl sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmc2 c1 detb c2 vddl sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmc3 c2 detb c3 vddl sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmc4 c3 detb vddl vddl sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmdd d detb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* empties d into vddl while vddl is lost, to about Vtn in 0.1 us; narrow, so that its leakage
* does not lift d as vddl rises from 0 V
xmdl vddl d d vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcd d vss cap_cmim w=14u l=14u

* schmitt trigger on d
xsp1 sp d vddl vddl sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsp2 s d sp vddl sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsp3 sp s vss vddl sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsn1 sn d vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsn2 s d sn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsn3 sn s vddl vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* s follows a fast vddl edge, so that por_n does not
xcs s vddl cap_cmim w=4u l=4u

* output to the logic's reset gate
xmop por_n s vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmon por_n s vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* the released state as the operating point's start: gmin stepping of the whole regulator at
* 10 mA did not find it (model bench), and the decks without the transient fallback need it
.nodeset v(d)={vddl} v(s)=0 v(det)={vddl} v(detb)=0 v(por_n)={vddl}

.ends por
