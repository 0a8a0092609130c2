.subckt calsw vin vss vref tap fb g v1 vd run_h ok_h eq

* sel = run_h and ok_h, on vin
* nand drives selb's 70 fF in a few ns
xmpa selb run_h vin vin sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpb selb ok_h  vin vin sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmna selb run_h nna vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnb nna  ok_h  vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* inverter lifts mph's 0.4 pF gate in a few ns
xmpi sel selb vin vin sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmni sel selb vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* fb from tap or vref
* the nmos does the work, wide for <= 5 kOhm at slow, VIN 1.5 V; the pmos adds little
xmnt fb sel  tap  vss sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmpt fb selb tap  vin sg13_hv_pmos w=4u  l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmnr fb selb vref vss sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmpr fb sel  vref vin sg13_hv_pmos w=4u  l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* g held at vin unless sel; on by default with no vddl and no bias
* 16 fingers of 10u for about 60 Ohm: 20 mV at 100 uA with V_SG of 1.5 V
xmph g sel vin vin sg13_hv_pmos w=160u l=0.45u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u

* equaliser v1 - vd, gate at vddl level
* near threshold at slow: w=5u for <= 20 kOhm at every corner
xmeq v1 eq vd vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

.ends calsw
