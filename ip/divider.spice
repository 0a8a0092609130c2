.subckt divider vout fb pgt pgh vss
* legs of 100 kOhm: 6 uA at 1.2 V, R1 || R2 = 50 kOhm for about 18 uVrms at vout (budget 20);
* 8 units of rppd 1u x 48u a leg, to be drawn interleaved with a dummy at each end
* r1, vout to fb
XRA1 vout a1 vss rppd w=1u l=48u
XRA2 a1 a2 vss rppd w=1u l=48u
XRA3 a2 a3 vss rppd w=1u l=48u
XRA4 a3 a4 vss rppd w=1u l=48u
XRA5 a4 a5 vss rppd w=1u l=48u
XRA6 a5 a6 vss rppd w=1u l=48u
XRA7 a6 a7 vss rppd w=1u l=48u
* the unit next to fb split in four in both legs, so both keep the same contacts (35 Ohm an
* end); pgt a quarter above fb is 0.5159 of vout with them
XRA8 a7 a8 vss rppd w=1u l=12u
XRA9 a8 a9 vss rppd w=1u l=12u
XRA10 a9 pgt vss rppd w=1u l=12u
XRA11 pgt fb vss rppd w=1u l=12u
* r2, fb to vss
* pgh a quarter unit below fb, 0.4844 of vout: the power-good window's upper tap
XRB1 fb pgh vss rppd w=1u l=12u
XRB2 pgh b2 vss rppd w=1u l=12u
XRB3 b2 b3 vss rppd w=1u l=12u
XRB4 b3 b4 vss rppd w=1u l=12u
XRB5 b4 b5 vss rppd w=1u l=48u
XRB6 b5 b6 vss rppd w=1u l=48u
XRB7 b6 b7 vss rppd w=1u l=48u
XRB8 b7 b8 vss rppd w=1u l=48u
XRB9 b8 b9 vss rppd w=1u l=48u
XRB10 b9 b10 vss rppd w=1u l=48u
XRB11 b10 vss vss rppd w=1u l=48u
* dummies
XRD1 vss vss vss rppd w=1u l=48u
XRD2 vss vss vss rppd w=1u l=48u
.ends divider
