lvprobe test bench: known terminal voltages
* Written for the project's tests. a peaks at 1.1 V and b dips to -0.2 V at the same moment, so
* the worst pair is a - b = 1.3 V (a alone 1.1, |b| 0.2, a + b 0.9: a factor of 2 or a sign
* would show). c is tied to ground.
* PDK_ROOT below is replaced by the test with the kit's folder
.lib PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
Va a 0 PWL(0 0.3 1u 0.3 2u 1.1 3u 0.3)
Vb b 0 PWL(0 0.1 1u 0.1 2u -0.2 3u 0.1)
Ra a a2 1
Rb b b2 1
X1 a2 b2 0 tcell
.include lvprobe_cell.spice
.control
.include save.inc
tran 10n 4u
.include peak.inc
echo "lv_peak = $&lv_peak"
.endc
.end
