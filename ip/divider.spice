* divider: fb = vout / 2 from two equal rppd legs (hand-written).
* R1 = R2 = 100 kOhm: 6 uA from 1.2 V (the divider's budget) and R1 || R2 = 50 kOhm, whose
* thermal noise is about 18 uVrms at VOUT over 10 Hz to 100 kHz (budget 20).
* Each leg is 8 equal units of rppd w=1u l=48u (260 Ohm/sq: 12.4 kOhm each, 385 um^2 a leg), to be
* drawn interleaved (A B B A ...) with a dummy unit at each end, tied to vss. The unit width of 1 um
* holds the ratio's mismatch to about 0.06% for a 1 x 20 um pair (kit note), less for 8 units.
.subckt divider vout fb vss
* R1, vout to fb
XRA1 vout a1 vss rppd w=1u l=48u
XRA2 a1 a2 vss rppd w=1u l=48u
XRA3 a2 a3 vss rppd w=1u l=48u
XRA4 a3 a4 vss rppd w=1u l=48u
XRA5 a4 a5 vss rppd w=1u l=48u
XRA6 a5 a6 vss rppd w=1u l=48u
XRA7 a6 a7 vss rppd w=1u l=48u
XRA8 a7 fb vss rppd w=1u l=48u
* R2, fb to vss
XRB1 fb b1 vss rppd w=1u l=48u
XRB2 b1 b2 vss rppd w=1u l=48u
XRB3 b2 b3 vss rppd w=1u l=48u
XRB4 b3 b4 vss rppd w=1u l=48u
XRB5 b4 b5 vss rppd w=1u l=48u
XRB6 b5 b6 vss rppd w=1u l=48u
XRB7 b6 b7 vss rppd w=1u l=48u
XRB8 b7 vss vss rppd w=1u l=48u
* dummies at both ends of the array, shorted to vss
XRD1 vss vss vss rppd w=1u l=48u
XRD2 vss vss vss rppd w=1u l=48u
.ends divider
