.subckt pgood vin vddl vss pb vref pgt pgh pg

* tail bias: half a pb unit from vin, 0.5 uA at tt, into an lv diode; all of the mirror in 1u
* fingers, since in weak inversion the lv nmos's current per um grows with its finger width
xmpb nbl pb vin vin sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnd nbl nbl vss vss sg13_lv_nmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u

* vref through 100k and 0.2 pF: calsw's switch-over at run dips vref by 70 mV for a ns, which
* took o1 and cs 37 mV below vss through m2's channel
xrv vref vrf vss rhigh w=0.5u l=33.8u
xcv vrf vss cap_cmim w=11.5u l=11.5u

* under-trip: pgt against vref, o1 high while pgt is above it
* 0.75 uA tail; 3u x 2u keeps pgt's load near 16 fF in weak inversion
xmt cs nbl vss vss sg13_lv_nmos w=6u l=2u ng=6 as=1.44p ad=1.14p ps=10.88u pd=8.28u
xm1 d1 pgt cs vss sg13_lv_nmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm2 o1 vrf cs vss sg13_lv_nmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm3 d1 d1 vddl vddl sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm4 o1 d1 vddl vddl sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* over-trip: the same pair with its inputs crossed, pgh against vref, o2 high while pgh is below
xmtu cu nbl vss vss sg13_lv_nmos w=6u l=2u ng=6 as=1.44p ad=1.14p ps=10.88u pd=8.28u
xm1u d2 vrf cu vss sg13_lv_nmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm2u o2 pgh cu vss sg13_lv_nmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm3u d2 d2 vddl vddl sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm4u o2 d2 vddl vddl sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* hysteresis: a long finger sinks from each output while out of band, so each trip moves
* about 1.3% towards 1.2 V on the way back
xmh1 o1 yb hs vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmh2 hs nbl vss vss sg13_lv_nmos w=1u l=6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmh1u o2 yb hsu vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmh2u hsu nbl vss vss sg13_lv_nmos w=1u l=6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* 14 fF on o2: as run rises, calsw's switch-over lifts the tap, and pgh with it, for a few ns;
* through m2u's gate-drain capacitance this took o2, at vddl with vout low, 37 mV over vddl
* (fast). o1 is low then, and is left bare for the under-trip's speed.
xco2 o2 vss cap_cmim w=3u l=3u

* second stage: either output low pulls yb up; m5 at the mirror diode's density; yb low needs
* the 0.25 uA sink, so pg = 1 needs the bias; the weak pull-up, about 70 nA, holds yb high
* without it
xm5 yb o1 vddl vddl sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm5u yb o2 vddl vddl sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm6 yb nbl vss vss sg13_lv_nmos w=2u l=2u ng=2 as=0.7p ad=0.38p ps=5.36u pd=2.76u
xmw yb vss vddl vddl sg13_lv_pmos w=0.15u l=80u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* output
xinv pg yb vddl vss sg13g2_inv_1

.ends pgood
