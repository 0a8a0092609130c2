.subckt discharge vout en_hb vss
* vout to vss while en_h is low; en_hb is high also with vddl absent
* about 2 kOhm at V_GS 1.6 V, slow: 100 pF from 1.2 V to 0.1 V in about 0.5 us
xmd vout en_hb vss vss sg13_hv_nmos w=2.5u l=0.45u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
.ends discharge
