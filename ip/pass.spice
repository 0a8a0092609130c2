* pass: the regulator's pass device, an sg13_hv_pmos (hand-written).
* Dropout: 10 mA at V_SD = 0.3 V with g pulled to about 0.1 V, slow, -20 C: a 0.8 mm device gave
* 11 mA there (device sweep at ss, -20 C, VIN 1.5 V, g 0.1 V), so 1.0 mm leaves about 1.3x margin
* while keeping the gate capacitance small (the g node's own capacitance does Cm2's job, which the
* light-load gain margin pays for). L = 0.45 um, the hv minimum, for the least area and Cg.
* 100 fingers of 10 um (ng, one device); junction areas from the kit's shared-diffusion formula.
.subckt pass vin g vout
XMP vout g vin vin sg13_hv_pmos w=1000u l=0.45u ng=100
+ ad=1.90e-10 as=1.93e-10 pd=1.038e-3 ps=1.06e-3
* estimated wire load of the gate bus over 100 fingers (about 1 mm of Metal2), an estimate:
Cgw g vin 0.15p
.ends pass
