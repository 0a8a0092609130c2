.subckt pass vin g vout
* 1 mm: dropout with about 1.3x margin at slow, -20 C, and the least Cg; l at the hv minimum
XMP vout g vin vin sg13_hv_pmos w=1000u l=0.45u ng=100
+ ad=1.90e-10 as=1.93e-10 pd=1.038e-3 ps=1.06e-3
* gate bus over 100 fingers, estimated
Cgw g vin 0.15p
.ends pass
