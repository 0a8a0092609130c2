.subckt ea vin vss ref fb vd v1 g vout pb nb cb run_h ok_h en_hb

* stage 1
* tail: 10 pb units, 10 uA; wide for a V_DSsat of about 0.2 V under the pair's source at VIN 1.5 V
XT cs pb vin vin sg13_hv_pmos w=20u l=2u ng=2 ad=6.8e-12 as=6.8e-12 pd=40.68e-6 ps=40.68e-6
* pair: 40 um2 each, offset sigma about 0.35 mV a device; near weak inversion for gm1 of about
* 100 uS; fb on the diode side, so fb rising raises v1
XP1 v1 ref cs cs sg13_lv_pmos w=40u l=1u ng=4 ad=13.6e-12 as=13.6e-12 pd=80.68e-6 ps=80.68e-6
XP2 vd fb cs cs sg13_lv_pmos w=40u l=1u ng=4 ad=13.6e-12 as=13.6e-12 pd=80.68e-6 ps=80.68e-6
* mirror: 24 um2 in strong inversion, gm about 40 uS, well below gm1 for noise; vd about 0.4 V
* leaves room for the trim DAC's sinks
XN1 vd vd vss vss sg13_lv_nmos w=4u l=6u ad=1.36e-12 as=1.36e-12 pd=8.68e-6 ps=8.68e-6
XN2 v1 vd vss vss sg13_lv_nmos w=4u l=6u ad=1.36e-12 as=1.36e-12 pd=8.68e-6 ps=8.68e-6

* stage 2, v1 to g
* transconductor: 6/6 over 8 kOhm of rppd, about 5 uA and an effective gm2 of about 60 uS, small
* as the feedforward zero wants; the hv cascode keeps its drain low
XN3 n3d v1 n3s vss sg13_lv_nmos w=6u l=6u ad=2.04e-12 as=2.04e-12 pd=12.68e-6 ps=12.68e-6
XR3 n3s vss vss rppd w=1u l=30.8u
XC3 d2 cb n3d vss sg13_hv_nmos w=4u l=1u ad=1.36e-12 as=1.36e-12 pd=8.68e-6 ps=8.68e-6
* hv mirror 1:1 onto g, l = 1u for output resistance
XP3 d2 d2 vin vin sg13_hv_pmos w=4u l=1u ad=1.36e-12 as=1.36e-12 pd=8.68e-6 ps=8.68e-6
XP4 g d2 vin vin sg13_hv_pmos w=4u l=1u ad=1.36e-12 as=1.36e-12 pd=8.68e-6 ps=8.68e-6
* sink: a replica of the transconductor with its gate on vd, so g balances at v1 = vd
XN4 n4d vd n4s vss sg13_lv_nmos w=6u l=6u ad=2.04e-12 as=2.04e-12 pd=12.68e-6 ps=12.68e-6
XR4 n4s vss vss rppd w=1u l=30.8u
XC4 g cb n4d vss sg13_hv_nmos w=4u l=1u ad=1.36e-12 as=1.36e-12 pd=8.68e-6 ps=8.68e-6
* class-AB boost: a third copy pulls s against 2 uA from pb; when v1 falls about 30 mV its
* current halves, s rises and the 1:40 hv mirror sinks up to 80 uA from g
XN5 s v1 n5s vss sg13_lv_nmos w=6u l=6u ad=2.04e-12 as=2.04e-12 pd=12.68e-6 ps=12.68e-6
XR5 n5s vss vss rppd w=1u l=30.8u
XPB s pb vin vin sg13_hv_pmos w=4u l=2u ad=1.36e-12 as=1.36e-12 pd=8.68e-6 ps=8.68e-6
XMD s s vss vss sg13_hv_nmos w=1u l=0.5u ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6
XMB g s vss vss sg13_hv_nmos w=40u l=0.5u ng=4 ad=13.6e-12 as=13.6e-12 pd=80.68e-6 ps=80.68e-6

* pull-up boost
* a fourth copy of the transconductor against 7 uA from pb: above about 7 uA (v1 some 50 mV over
* its operating point) the excess, times 16, lifts g; off at the operating point at every corner.
* a release to light load needs g to rise faster than the degenerated stage 2 lifts it
XN6 n6d v1 n6s vss sg13_lv_nmos w=6u l=6u ad=2.04e-12 as=2.04e-12 pd=12.68e-6 ps=12.68e-6
XR6 n6s vss vss rppd w=1u l=30.8u
XC6 u cb n6d vss sg13_hv_nmos w=4u l=1u ad=1.36e-12 as=1.36e-12 pd=8.68e-6 ps=8.68e-6
XPU u pb vin vin sg13_hv_pmos w=14u l=2u ng=2 ad=4.76e-12 as=4.76e-12 pd=28.68e-6 ps=28.68e-6
XPD u u vin vin sg13_hv_pmos w=2u l=0.5u ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6
XPG g u vin vin sg13_hv_pmos w=32u l=0.5u ng=4 ad=10.88e-12 as=10.88e-12 pd=64.68e-6 ps=64.68e-6

* feedforward, v1 to vout
* 10 times the mirror's width at its length: about 57 uA and gmf about 0.5 mS, for the
* left-half-plane zero and the pass device's least current; hv cascode to vout
XNF nf v1 vss vss sg13_lv_nmos w=40u l=6u ng=4 ad=13.6e-12 as=13.6e-12 pd=80.68e-6 ps=80.68e-6
XCF vout cb nf vss sg13_hv_nmos w=50u l=1u ng=5 ad=17e-12 as=17e-12 pd=100.68e-6 ps=100.68e-6

* v1 low clamp
* 0.5 uA in an undegenerated copy of the transconductor sits about 190 mV below vd, where the
* transconductor carries a tenth of its current; the hv diode on it sets vcl, and an equal hv
* follower from vin holds v1 above it (under 1 nA into v1 at the normal level)
XPC vcl pb vin vin sg13_hv_pmos w=1u l=2u ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6
XCD vcl vcl ncr vss sg13_hv_nmos w=10u l=0.5u ad=3.4e-12 as=3.4e-12 pd=20.68e-6 ps=20.68e-6
XNCR ncr ncr vss vss sg13_lv_nmos w=6u l=6u ad=2.04e-12 as=2.04e-12 pd=12.68e-6 ps=12.68e-6
XCF1 fd vcl v1 vss sg13_hv_nmos w=10u l=0.5u ad=3.4e-12 as=3.4e-12 pd=20.68e-6 ps=20.68e-6

* boost off while v1 is on its clamp
* the follower's current, mirrored against 0.25 uA, is e; load steps leave it under 30 nA
XPSD fd fd vin vin sg13_hv_pmos w=4u l=0.5u ad=1.36e-12 as=1.36e-12 pd=8.68e-6 ps=8.68e-6
XPSM e fd vin vin sg13_hv_pmos w=4u l=0.5u ad=1.36e-12 as=1.36e-12 pd=8.68e-6 ps=8.68e-6
XNSE e nb vss vss sg13_hv_nmos w=1u l=8u ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6
XKB s e vss vss sg13_hv_nmos w=1u l=0.45u ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6

* overshoot catch
* a second pair on fb and ref; the ref side's current above 1.3 times the fb side's (fb about
* 9 mV above ref at tt, more on 1 us edges) sinks from vout through the feedforward's cascode,
* times 16: a path from vout to vout of about 0.5 mS on 100 pF, which crosses near 1 MHz, far
* below the catch's own poles, and never reaches g, where it closed a relay loop with the boost
* at light load
XOT oc pb vin vin sg13_hv_pmos w=8u l=2u ad=2.72e-12 as=2.72e-12 pd=16.68e-6 ps=16.68e-6
XO1 od1 fb oc oc sg13_lv_pmos w=8u l=2u ad=2.72e-12 as=2.72e-12 pd=16.68e-6 ps=16.68e-6
XO2 od2 ref oc oc sg13_lv_pmos w=8u l=2u ad=2.72e-12 as=2.72e-12 pd=16.68e-6 ps=16.68e-6
XON1 od1 od1 vss vss sg13_hv_nmos w=2u l=4u ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6
XOM od2 od1 vss vss sg13_hv_nmos w=2.6u l=4u ad=0.88e-12 as=0.88e-12 pd=5.88e-6 ps=5.88e-6
XON3 od2 od2 vss vss sg13_hv_nmos w=1u l=0.5u ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6
XOS nf od2 vss vss sg13_hv_nmos w=16u l=0.5u ng=2 ad=5.44e-12 as=5.44e-12 pd=32.68e-6 ps=32.68e-6

* v1 high clamp
* off while v1 is within |Vtp| of vd; keeps v1 off the pair's source while stage 1 is unbalanced
* (VIN ramping before fb reaches vref, code 0 before calibration, disable); its leakage at
* v1 = vd is the same in calibration and in regulation, so the trim takes it out
XPH vss vd v1 v1 sg13_lv_pmos w=4u l=1u ad=1.36e-12 as=1.36e-12 pd=8.68e-6 ps=8.68e-6

* vin-slope feed
* 0.73 pF from vin into the stacked diode xs, which stands at 2 uA, so that it follows a 1 us edge
* within some 40 ns; its current less an equal reference is the feed's signal, Cs times dVIN/dt
XFT t en_hb vin t sg13_hv_pmos w=2u l=0.45u ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6
XCS t xs cap_cmim w=22u l=22u
XFS xs pb vin vin sg13_hv_pmos w=8u l=4u ng=2 ad=2.72e-12 as=2.72e-12 pd=16.68e-6 ps=16.68e-6
* the mirror's cascode takes its gate from the diode's own, so both lv devices stand at the same
* drain voltage: a few percent between them would reach g times 7
XFDC xs xs xd vss sg13_hv_nmos w=8u l=1u ad=2.72e-12 as=2.72e-12 pd=16.68e-6 ps=16.68e-6
XFD xd xd vss vss sg13_lv_nmos w=8u l=2u ad=2.72e-12 as=2.72e-12 pd=16.68e-6 ps=16.68e-6
XFM ym xd vss vss sg13_lv_nmos w=8u l=2u ad=2.72e-12 as=2.72e-12 pd=16.68e-6 ps=16.68e-6
XFMC y xs ym vss sg13_hv_nmos w=8u l=1u ad=2.72e-12 as=2.72e-12 pd=16.68e-6 ps=16.68e-6
XFR y pb vin vin sg13_hv_pmos w=7.8u l=4u ng=2 ad=2.72e-12 as=2.72e-12 pd=16.68e-6 ps=16.68e-6
* class-AB split at y, a small node: a pair of followers standing at about 60 nA, a sixteenth
* of their replica's 0.25 uA, takes the signal's two signs apart; the lv pmos keeps y and the
* replica low enough for vin at 1.6 V
XFI fa pb vin vin sg13_hv_pmos w=0.5u l=4u ad=0.17e-12 as=0.17e-12 pd=1.68e-6 ps=1.68e-6
XFAR fa fa fr vss sg13_hv_nmos w=8u l=0.5u ad=2.72e-12 as=2.72e-12 pd=16.68e-6 ps=16.68e-6
XFBR vss vss fr fr sg13_lv_pmos w=2u l=0.5u ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6
XFA xa fa y vss sg13_hv_nmos w=2u l=0.5u ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6
XFB xb vss y y sg13_lv_pmos w=0.5u l=0.5u ad=0.17e-12 as=0.17e-12 pd=1.68e-6 ps=1.68e-6
* vin rising: the nmos follower's current, times 7, into g
XFPA xa xa vin vin sg13_hv_pmos w=1u l=0.5u ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6
XFPS g xa vin vin sg13_hv_pmos w=7u l=0.5u ng=7 ad=2.38e-12 as=2.38e-12 pd=14.68e-6 ps=14.68e-6
* vin falling: the pmos follower's current, times 7, out of g through a cascode; the lv diode
* sits low enough to keep the follower saturated
XFNB xb xb vss vss sg13_lv_nmos w=1u l=0.5u ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6
XFNS xn xb vss vss sg13_lv_nmos w=7u l=0.5u ng=7 ad=2.38e-12 as=2.38e-12 pd=14.68e-6 ps=14.68e-6
XFNC g cb xn vss sg13_hv_nmos w=4u l=1u ad=1.36e-12 as=1.36e-12 pd=8.68e-6 ps=8.68e-6

* power-down holds: xs, e, fl and gh have no path while pb and nb are off; vin's fall pulled the
* first three to -0.6 V, and gh floated to where its inverter drew about 1 uA at fast
XHX xs en_hb vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.17e-12 as=0.17e-12 pd=1.68e-6 ps=1.68e-6
XHE e en_hb vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.17e-12 as=0.17e-12 pd=1.68e-6 ps=1.68e-6
XHF fl en_hb vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.17e-12 as=0.17e-12 pd=1.68e-6 ps=1.68e-6
XHG gh en_hb vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.17e-12 as=0.17e-12 pd=1.68e-6 ps=1.68e-6

* dropout anti-windup
* armed while run_h, ok_h, fb below ref and g near vss: v1 held at vd, and stage 2's mirror and
* the pull-up cut at their gates, so g still reaches vss; it lets go as fb comes back, and reads
* neither v1 nor vin - vout, so it cannot latch in dropout. The feed stays on: at rest it sources
* a few tenths of a uA, which the sink outweighs, and as vin comes back it lifts g with vin
* fb below ref: a pair on fb and ref against a 4:5 mirror, about 8 mV below ref
* a 4 uA tail: at 1 uA the drawn pair's nodes, some 45 fF each, let go about 40 ns late
XWT wc pb vin vin sg13_hv_pmos w=8u l=2u ad=2.72e-12 as=2.72e-12 pd=16.68e-6 ps=16.68e-6
XW1 w1 fb wc wc sg13_lv_pmos w=4u l=2u ad=1.36e-12 as=1.36e-12 pd=8.68e-6 ps=8.68e-6
XW2 wo ref wc wc sg13_lv_pmos w=4u l=2u ad=1.36e-12 as=1.36e-12 pd=8.68e-6 ps=8.68e-6
XWD w1 w1 vss vss sg13_lv_nmos w=5u l=1u ng=5 ad=1.7e-12 as=1.7e-12 pd=10.68e-6 ps=10.68e-6
XWM wo w1 vss vss sg13_lv_nmos w=4u l=1u ng=4 ad=1.36e-12 as=1.36e-12 pd=8.68e-6 ps=8.68e-6
* fl high while fb is low; an lv device reads wo, whose high level is only some 0.5 V, behind
* an hv cascode. fl and gh are pulled up by 1 uA: at a few tenths of a uA the operating-point
* solver's gmin stepping overwhelmed them and did not converge
XWI wi wo vss vss sg13_lv_nmos w=4u l=0.5u ad=1.36e-12 as=1.36e-12 pd=8.68e-6 ps=8.68e-6
XWK fl cb wi vss sg13_hv_nmos w=2u l=0.5u ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6
XWP fl pb vin vin sg13_hv_pmos w=2u l=2u ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6
* g near vss, read at the sink's cascode node n4d, which follows g below some 0.3 V: n4d against
* vss on a 16:1 pair, balanced near 100 mV with the 1:1 split at the 1:4 output; a gate on g
* itself stopped the small-signal benches' operating points from converging
XGT gc pb vin vin sg13_hv_pmos w=1u l=2u ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6
XG1 gd n4d gc gc sg13_lv_pmos w=16u l=1u ng=8 ad=5.44e-12 as=5.44e-12 pd=32.68e-6 ps=32.68e-6
XG2 vss vss gc gc sg13_lv_pmos w=1u l=1u ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6
* lv diode and mirror, low enough under the pair's 0.45 V source; the mirror's drain behind an
* hv cascode
XGD gd gd vss vss sg13_lv_nmos w=2u l=2u ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6
XGM gm gd vss vss sg13_lv_nmos w=8u l=2u ng=4 ad=2.72e-12 as=2.72e-12 pd=16.68e-6 ps=16.68e-6
XGK gh cb gm vss sg13_hv_nmos w=2u l=0.5u ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6
XGP gh pb vin vin sg13_hv_pmos w=2u l=2u ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6
* gl = not gh
XGIP gl gh vin vin sg13_hv_pmos w=0.5u l=0.45u ad=0.17e-12 as=0.17e-12 pd=1.68e-6 ps=1.68e-6
XGIN gl gh vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.17e-12 as=0.17e-12 pd=1.68e-6 ps=1.68e-6
* awb = not (run_h and ok_h and fl and gl)
XAP1 awb run_h vin vin sg13_hv_pmos w=0.5u l=0.45u ad=0.17e-12 as=0.17e-12 pd=1.68e-6 ps=1.68e-6
XAP2 awb ok_h vin vin sg13_hv_pmos w=0.5u l=0.45u ad=0.17e-12 as=0.17e-12 pd=1.68e-6 ps=1.68e-6
XAP3 awb fl vin vin sg13_hv_pmos w=0.5u l=0.45u ad=0.17e-12 as=0.17e-12 pd=1.68e-6 ps=1.68e-6
XAP4 awb gl vin vin sg13_hv_pmos w=0.5u l=0.45u ad=0.17e-12 as=0.17e-12 pd=1.68e-6 ps=1.68e-6
XAN1 awb run_h a1 vss sg13_hv_nmos w=1u l=0.45u ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6
XAN2 a1 ok_h a2 vss sg13_hv_nmos w=1u l=0.45u ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6
XAN3 a2 fl a3 vss sg13_hv_nmos w=1u l=0.45u ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6
XAN4 a3 gl vss vss sg13_hv_nmos w=1u l=0.45u ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6
* the stack's inner nodes held low by some 10 nA each: left floating between off devices, they
* kept the small-signal benches' operating points from converging
XAK1 a1 nb vss vss sg13_hv_nmos w=0.3u l=8u ad=0.102e-12 as=0.102e-12 pd=1.28e-6 ps=1.28e-6
XAK2 a2 nb vss vss sg13_hv_nmos w=0.3u l=8u ad=0.102e-12 as=0.102e-12 pd=1.28e-6 ps=1.28e-6
XAK3 a3 nb vss vss sg13_hv_nmos w=0.3u l=8u ad=0.102e-12 as=0.102e-12 pd=1.28e-6 ps=1.28e-6
* aw = not awb
XAIP aw awb vin vin sg13_hv_pmos w=1u l=0.45u ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6
XAIN aw awb vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.17e-12 as=0.17e-12 pd=1.68e-6 ps=1.68e-6
* hold and cuts
XAH v1 aw vd vss sg13_hv_nmos w=2u l=0.45u ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6
* 8 uA into v1 while held lifts it some 50 mV over vd, to the pull-up's trigger, so that the
* pull-up lifts g as soon as the hold lets go
XAI1 ai pb vin vin sg13_hv_pmos w=16u l=2u ng=2 ad=5.44e-12 as=5.44e-12 pd=32.68e-6 ps=32.68e-6
XAI2 v1 awb ai vin sg13_hv_pmos w=1u l=0.45u ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6
XAC1 d2 awb vin vin sg13_hv_pmos w=1u l=0.45u ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6
XAC2 u awb vin vin sg13_hv_pmos w=1u l=0.45u ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6

* compensation
* Cm1, 12.2 pF: the kit's largest single cap_cmim and a second beside it, for the margins at no
* load, where gmp is least
XCM1 vout cm1b cap_cmim w=75u l=75u
XCM1B vout cm1b cap_cmim w=50u l=50u
* S1 isolates Cm1 from v1 unless run_h and ok_h: once ok_h falls, calsw holds g at vin and VOUT
* collapses under the load, up to a microsecond before the logic lowers run
XS1 cm1b s1g v1 vss sg13_hv_nmos w=4u l=0.45u ad=1.36e-12 as=1.36e-12 pd=8.68e-6 ps=8.68e-6
* S2 holds the free plate at vss meanwhile; it carries Cm1 * dVOUT/dt, about 0.9 mA as VOUT
* falls 1.2 V in 12 ns at disable under 10 mA, with the plate above -0.3 V; twice that width for
* a brown-out, where its gate has only what is left of vin
XS2 cm1b s2g vss vss sg13_hv_nmos w=20u l=0.45u ng=2 ad=6.8e-12 as=6.8e-12 pd=40.68e-6 ps=40.68e-6
* s2g = not (run_h and ok_h), s1g its complement
XSP1 s2g run_h vin vin sg13_hv_pmos w=0.5u l=0.45u ad=0.17e-12 as=0.17e-12 pd=1.68e-6 ps=1.68e-6
XSP2 s2g ok_h vin vin sg13_hv_pmos w=0.5u l=0.45u ad=0.17e-12 as=0.17e-12 pd=1.68e-6 ps=1.68e-6
XSN1 s2g run_h s2a vss sg13_hv_nmos w=1u l=0.45u ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6
XSN2 s2a ok_h vss vss sg13_hv_nmos w=1u l=0.45u ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6
* s2a held while the output is high: between two off devices ok_h's fall took it to -0.33 V
XSK s2a s2g vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.17e-12 as=0.17e-12 pd=1.68e-6 ps=1.68e-6
XSIP s1g s2g vin vin sg13_hv_pmos w=1u l=0.45u ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6
XSIN s1g s2g vss vss sg13_hv_nmos w=1u l=0.45u ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6
* Cm2, 6.3 pF: 4 to 6 times the pass device's Cg, damping the non-dominant pair
XCM2 vout g cap_cmim w=65u l=65u
.ends ea
