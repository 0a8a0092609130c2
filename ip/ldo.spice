* ldo: the analog top of cutwater-ldo (hand-written). A parent: never a listed cell; each deck
* includes it and signoff supplies the leaf blocks from ip/{cell}.spice.
* Ports: vin vss vout vref vddl run eq cmpclk cmpout ok t0 t1 t2 t3 t4 t5 (doc/design.md).
*   run, eq, cmpclk, t0..t5 come from the calibration logic (vddl level); cmpout and ok go to it.
.subckt ldo vin vss vout vref vddl run eq cmpclk cmpout ok t0 t1 t2 t3 t4 t5
* bias: beta multiplier on vin with start-up; ok_h once the bias is up and vin keeps the tail saturated
Xbias vin vss vref pb nb cb it ok_h bias
* error amplifier: stage 1 (ref = vref, fb from calsw), stage 2 onto g, ffwd, clamp, Cm1, Cm2
Xea vin vss vref fb vd v1 g vout pb nb cb run_h ea
* pass device and divider (tap = vout / 2)
Xpass vin g vout pass
Xdiv vout tap vss divider
* calibration switches: fb from tap or vref, g hold, v1-vd equaliser
Xcalsw vin vss vref tap fb g v1 vd run_h ok_h eq calsw
* level shifters: run up to vin (fail-safe), ok_h down to vddl
Xls vin vddl vss run run_h run_hb lshift
Xds vddl vss ok_h ok dshift
* offset trim: 6-bit current steering between vd and v1
Xdac vd v1 vss it vddl t0 t1 t2 t3 t4 t5 trimdac
* StrongARM comparator: cmpout = 1 while v1 > vd at the last cmpclk edge
Xcmp vddl vss v1 vd cmpclk cmpout comparator
* estimated wire loads between blocks (estimates, not extracted): v1 and vd run from the
* amplifier to the comparator and the trim DAC (about 100 um of Metal2 each); vout from the
* pass device to the divider and the amplifier's capacitors (about 200 um of wide Metal).
Cw_v1 v1 vss 15f
Cw_vd vd vss 15f
Cw_fb fb vss 10f
Cw_vout vout vss 60f
.ends ldo
