* two levels to flatten: an lv nmos across the ports and an lv pmos inside a nested cell
.subckt tcell a b c
XM1 a b c c sg13_lv_nmos w=1u l=0.13u ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6
Xin b c tinner
.ends tcell
.subckt tinner p q
XM2 p q nn nn sg13_lv_pmos w=1u l=0.13u ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6
Rn nn q 1k
.ends tinner
