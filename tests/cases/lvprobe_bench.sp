lvprobe test bench: known terminal voltages
* a peaks at 1.1 V while b dips to -0.2 V, so the worst lv pair is a - b = 1.3 V (a alone 1.1,
* |b| 0.2, a + b 0.9) and the lowest net is b2 at -0.2 V (a sign error would read 0.2 or 1.1).
* c is ground. The test replaces PDK_ROOT with the kit's folder.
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
.include low.inc
echo "lv_peak = $&lv_peak"
echo "node_low = $&node_low"
echo "node_low_net = $&node_low_net"
.endc
.end
