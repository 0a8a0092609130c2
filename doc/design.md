# cutwater-ldo: blocks, ports and conventions

This is the project's own description of the circuit, for designers of its blocks. The
specification's limits are in signoff/ldo.limits.toml (a copy of the locked file).

## Supplies and domains

| net | level | what |
|---|---|---|
| vin | 1.6 to 2.2 V (1.5 V for the headroom row) | regulator input; the VIN domain (hv devices only where a node can reach VIN) |
| vddl | 1.2 V (1.14 slow, 1.26 fast) | comparator, trim switches, logic; may be absent (0 V) while vin is up |
| vref | 0.6 V | noiseless reference from the bench, through 1 kOhm in the whole regulator's benches, the highest source resistance that the figures hold for |
| vout | 1.2 V | regulated output; 100 pF of cap_cmim and the load on it |

No sg13_lv device may see more than 1.3 V between any two of its terminals at any moment of
any bench. A node that can reach vin (g, the drains of the cascodes, VIN-domain logic) meets hv
devices only.

## Bias conventions (the bias block's outputs)

| net | meaning, at every corner |
|---|---|
| pb | gate of VIN-referenced current sources. A unit sg13_hv_pmos w=2u l=2u, source at vin, gate at pb, saturated, carries I_U = 1 uA at typical. A source of N uA is one device of w = 2u·N, l = 2u (or a repeated unit where matching matters). |
| nb | gate of VSS-referenced sources. A unit sg13_hv_nmos w=1u l=2u, source at vss, gate at nb, carries 1 uA at typical. |
| cb | gate of sg13_hv_nmos cascodes over lv NMOS: V_GS of an sg13_hv_nmos w=1u l=1u at 1 uA, plus 0.3 to 0.4 V. A cascode is sized at 1 uA per um of width, l = 1u, so the lv device under it keeps V_DS of 0.3 V or more. |
| it | the bias sources 2.0 uA (typical) into this node; the trim DAC sinks it in its lv NMOS diode. |
| ok_h | VIN-domain logic: high (at vin) only when the bias current has passed half its final value AND vin is high enough to keep the first-stage tail saturated (sensed by a replica of the tail and the pair's source at vref, with hysteresis); low otherwise, also with vin up and the bias not started. |

## Blocks and ports (one file each, in ip/)

| block | ports, in order | function |
|---|---|---|
| ea | vin vss ref fb vd v1 g vout pb nb cb run_h ok_h en_hb | stage 1 (lv PMOS pair, well on source; hv PMOS tail of 10 uA; lv NMOS mirror, vd its diode side), stage 2 (degenerated lv NMOS transconductor with hv cascode, hv PMOS mirror onto g, sink a replica of the transconductor with its gate on vd, class-AB boost when v1 falls, released while v1 is on its low clamp), feedforward (lv NMOS gated by v1, width ratio to the mirror, hv cascode, drain on vout), v1 low clamp (follower from a replica of stage 2's cut-off) and high clamp (lv PMOS from v1 to vss, gate on vd), overshoot catch (a second pair on fb and ref; once its ref side carries 1.3 times its fb side, fb about 9 mV above ref at tt, the excess times 16 sinks from vout through the feedforward's cascode, at most 64 uA; it never reaches g), pull-up boost (a fourth copy of the transconductor against 7 uA from pb; its excess, times 16, lifts g once v1 is about 50 mV high; off at the operating point), VIN-slope feed (0.73 pF of cap_cmim from VIN, switched off in power-down, into a stacked diode at 2 uA; its current less an equal reference, split class-AB at a few tenths of a uA standing, times 7 into g both ways: about 5 pF times dVIN/dt; no capacitor on g, no path from vout), dropout anti-windup (armed while run_h and ok_h are high, fb about 8 mV below ref on its own pair, and stage 2's sink cascode near vss; it holds v1 at vd, lifts v1 to the pull-up's trigger and cuts stage 2's mirror and the pull-up from g; it lets go as fb reaches ref; the feed stays on), power-down holds (xs, e, fl and gh to vss on en_hb), Cm1 12.2 pF in two cap_cmim, 75u and 50u (vout to v1, isolated by S1 unless run_h and ok_h are both high, its free plate then held at vss by S2, 20u), Cm2 6.3 pF (vout to g) |
| pass | vin g vout | sg13_hv_pmos pass device |
| divider | vout fb pgt pgh vss | rppd R1 = R2, fb = vout/2; pgt a quarter unit above fb, vout × 8.25/16 (0.5159 with the contacts); pgh a quarter unit below fb (0.4844) |
| bias | vin vss vref en_h pb nb cb it ok_h | beta multiplier on vin, start-up, ok_h as above; while en_h is low (power-down) pb is held at vin and nb, cb and the flag's nodes at vss, the start-up pull-ups are cut at their foot and ok_h is low |
| trimdac | vd v1 vss it vddl t0 t1 t2 t3 t4 t5 | 6-bit binary current steering; bit k steers 2^k unit currents into v1 when t_k = 1, into vd when t_k = 0; full scale about 2 uA |
| comparator | vddl vss inp inn clk out | StrongARM with SR latch on vddl; out goes high at a rising clk when inp > inn, and holds until the next rising clk |
| lshift | vin vddl vss a y yb | vddl to vin, non-inverting y and inverting yb; fail-safe: y high only while a is high and vddl is present, weakly pulled low otherwise |
| dshift | vddl vss a y | vin-level a (ok_h) to vddl-level y (ok), hv NMOS input against a long lv PMOS pull-up (0.15u/11u; ratioed, no latch: about 0.5 uA from vddl while a is high), 14 fF from the pull-up's drain to vddl so that vddl's return lifts it; y low whenever a is low or undriven (VIN absent), with a weak holder on a; y falls some 23 ns after a (tt) |
| calsw | vin vss vref tap fb g v1 vd run_h ok_h eq | sel = run_h AND ok_h (VIN domain); fb = tap when sel, else vref; g held at vin by an hv PMOS unless sel (on by default with no vddl and no bias); lv NMOS equaliser v1 to vd while eq (vddl level) is high |
| pgood | vin vddl vss pb vref pgt pgh pg | power-good window on vddl: two lv NMOS pairs, pgt against vref (under-trip) and pgh against vref with its inputs crossed (over-trip), vref through 100 kOhm and 0.2 pF, one tail mirror from half a pb unit on vin; either side out of band pulls pg low; hysteresis by a sink switched onto each pair's output while out of band; a current-limited second stage with a weak pull-up and a kit inverter (sg13g2_inv_1) to pg. pg = 1 needs the bias: pg is 0 with vin absent, the bias dead or starting, or pgt at 0 V |
| discharge | vout en_hb vss | an hv NMOS of 2.5u/0.45u, about 2 kOhm, from vout to vss while en_hb is high (power-down, also with vddl absent) |
| por | vddl vss por_n | power-on reset of the logic on vddl: a level (an lv PMOS near its zero temperature coefficient against rppd) that lets a delay capacitor charge above about 0.88 V, a Schmitt trigger on it to por_n; por_n low below the level and for 0.9 to 2.3 us after vddl returns from any loss of 0.1 us or more; the level's resistor is cut once por_n is high, so it draws leakage alone (5.6 nA at ff, 85 C) |
| ldo | vin vss vout vref vddl en run eq cmpclk cmpout ok pg t0 t1 t2 t3 t4 t5 por_n | the analog top (ip/ldo.spice), a parent, never a listed cell; en (vddl level) reaches the bias and the discharge through a second lshift, en_h and en_hb; por_n goes to the logic |

The divider's tap is the net tap in ldo; calsw passes it to fb. Its second tap, pgt, feeds pgood: pgood
compares the divider itself, not fb, which calsw holds at vref while calibrating. The comparator is wired inp = v1,
inn = vd, so cmpout = 1 says v1 is still above vd and the trial bit is kept (more current is
steered into v1).

## Power good (ip/pgood.spice)

pgood is a window on the divider. Two lv NMOS pairs in weak inversion share one tail mirror fed by
half a pb unit. One compares pgt (a quarter unit above fb, 0.5159 of vout) with vref; the other,
its inputs crossed, compares pgh (a quarter unit below fb, 0.4844 of vout) with vref. Both trips are
set by the divider's ratio alone: 1.163 V (3.1% low) and 1.239 V (3.2% high). Either side out of
band pulls the second stage's yb up and pg falls. While yb is high a long finger sinks from each
pair's output, so each trip moves about 1.3% back towards 1.2 V. The over-trip's output o2 carries
14 fF, since calsw's switch-over lifts the tap for a few ns as run rises. pg = 1 needs the bias.
Each tap sees about 16 fF of gate. ready falls after two low samples whichever side trips.
Figures of `signoff sim signoff/ldo.toml pgood_blk --corner C` (schematic: bias, divider and pgood),
the taps ramped and stepped through both trips:

| figure | tt | slow | fast |
|---|---|---|---|
| under-trip falling / rising, % of 1.2 V | 97.20 / 98.42 | 97.09 / 98.52 | 97.40 / 98.51 |
| under hysteresis, mV | 14.7 | 17.1 | 13.4 |
| over-trip rising / falling back, % | 102.99 / 101.68 | 103.10 / 101.56 | 102.78 / 101.59 |
| over hysteresis, mV | 15.8 | 18.5 | 14.4 |
| pg delay at 60 mV past the under-trip, fall / back, ns | 23 / 138 | 28 / 170 | 19 / 116 |
| pg delay at 60 mV past the over-trip, fall / back, ns | 40 / 175 | 54 / 219 | 30 / 147 |
| current from vin, uA | 0.52 | 0.38 | 0.75 |
| current from vddl in band / under / over, uA | 1.79 / 2.30 / 2.34 | 1.20 / 1.58 / 1.61 | 2.75 / 3.46 / 3.51 |
| total, worst state, uA (budget 3 at typical) | 2.87 | 1.99 | 4.26 |
| pg with vin absent / bias dead / bias starting | < 0.1 mV | < 0.1 mV | < 0.1 mV |
| gate load on pgt / pgh, fF | 16.5 / 17.2 | 15.1 / 15.4 | 18.3 / 19.8 |

The row ready_over forces VOUT to 1.26 V from a 1.265 V bench supply through 2 Ohm and an hv PMOS
switch of 2000u/0.45u (its gate through 1 kOhm, 100 ns edge) at 80 us, well after ready has risen
(benches/ready_over.sp, the logic acting, 0.1 mA of hv NMOS mirror load). The figure runs from
VOUT first reaching 1.26 V to ready falling through vddl/2; it is 999 when ready was not high
before, never falls, or VOUT over 90-100 us is not within 5 mV of 1.26 V.

## Light load

At no load only the divider and the feedforward, about 63 uA, take charge off VOUT, and the pass
device's gm is least. An overshoot path that turns the pass device off waits and then overcorrects,
and with enough gain it closes a relay loop with the class-AB boost: the landed core's catch,
sourcing up to 190 uA into g, did at fast below 60 uA. The catch now sinks from VOUT itself: its
excess current, times 16, flows in XOS beside the feedforward's XNF under the feedforward's hv
cascode, so no device is added on VOUT; it removes charge only above its threshold and cannot pull
VOUT below it, so it has nothing to relay with. Releases to light load need g to rise faster than
the degenerated stage 2 lets it: a fourth copy of the transconductor against 7 uA from pb lifts g
with its excess, times 16, once v1 is about 50 mV high. Cm1 is 12.2 pF, two cap_cmim, for the
margins at no load. The catch responds slowly to edges of 1 us: its 8u/2u pair is not in weak
inversion, and on such edges it acts nearer 35 mV at fb than 16 (doc/failures.md, vout_peak_line).

## Line steps and dropout (ea)

Cm2 holds g to VOUT, so a VIN edge moves the pass device's V_SG long before the loop answers. The
VIN-slope feed makes g follow VIN by itself: 0.73 pF of cap_cmim (XCS) from a switched copy of VIN (t,
through XFT, open in power-down so the plate floats) into a stacked diode at 2 uA (XFDC over XFD),
whose mirrored current less an equal reference (XFR) is about 0.73 pF times dVIN/dt at y. Two
followers at y, standing at some 60 nA, split it by sign; each side is mirrored 1:7 into g, up
through XFPA/XFPS and down through XFNB/XFNS behind the cascode XFNC. That is about 5 pF times
dVIN/dt into g, less than Cm2 plus the part of the pass device's gate that does not return to VIN
(about 7 pF): with 1 pF of Cs the down step's overshoot, once VIN stops, was 4 mV over the row at
slow with ea extracted (doc/failures.md, vout_peak_line). There is no capacitor on g and no path
from VOUT, so the feed adds no pole or zero to the loop and cannot relay. At 10 kHz the loop
dominates PSRR; at 1 MHz the feed cancels part of VIN's ripple at g (psrr.psrr_1m_db). In
power-down xs, like the anti-windup's fl and the boost's e, is held at vss on en_hb: with the bias
off nothing else holds it, and VIN's fall pulled it to -0.6 V at fast (supplies bench).

In dropout nothing can hold VOUT, so the loop winds up: g at VSS, v1 on its low clamp. The
anti-windup is armed only while run_h and ok_h are high, fb is about 8 mV below VREF on its own
pair (XW1/XW2 with a 4:5 mirror), and stage 2's sink cascode n4d, which follows g below some 0.3 V,
reads near VSS (XG1 against XG2, 16:1). Armed, it holds v1 at vd (XAH), lifts v1 to the pull-up's
trigger (XAI1/XAI2) and cuts stage 2's PMOS mirror and the pull-up at their gates (XAC1, XAC2), so
the sink still takes g to VSS and the dropout figure stands. It reads neither v1 nor VIN - VOUT,
so it lets go as fb reaches VREF and cannot latch. The feed stays on while armed: at rest it
sources a few tenths of a uA, which the sink outweighs, and as VIN returns it lifts g with VIN.

The overshoot catch's mirror is 1.3:1 (fb about 9 mV above VREF at tt) and the pull-up lifts g 16
times its excess; both shorten VOUT's rise after a load release, which winds v1 up less and so
shortens the undershoot that follows (doc/failures.md, vout_low_release).

## Power-down

Power-down is en low. en_h, from a second lshift (low while VDDL is absent), holds the bias in its
zero-current state: pb at vin, and nb, cb and the flag's nodes x, a, hy and bd at vss, through
switches driven by a local inverter. The start-up pull-ups are cut at their foot, and nb falls
through a weak 0.3u/8u switch, so no floating node goes below vss. In ok_h's NOR the PMOS on x
is at the top, on in power-down, so the node between the two stays at vin as VIN is removed; the
replica tail's csr is held at vref, where none of the replica's devices conducts, so that pb's
fall with vin does not take it below vss through the detector's gate. Everything in ea, pgood and the
trim DAC stops with pb, nb and cb; ok_h is held low, so calsw holds g at vin. The discharge leaf
(an hv NMOS of 2.5u/0.45u, about 2 kOhm, gate on en_hb) empties VOUT. On en rising the bias starts
from zero in about 1 us (startup.bias_us_en) and ready follows as before, so the row ready now
counts the bias's start. cal_ctrl gates its clock with sg13g2_lgcp_1 (GATE = en), so no flop
toggles in power-down. The shutdown bench (benches/shutdown.sp) holds en low from power-up with
VIN, VDDL and the 1 MHz clock present and reads both supplies' current over 15 to 20 us, 10 us
after VDDL and the clock came up and 8 us after por released, with the logic as the kit's
transistor cells: sim/cal_ctrl_cells.spice, written by scripts/vlog2spice.py from the
flow's final netlist and rebuilt by flow/run.sh, signoff's rebuilt check comparing the two. At
ff, 85 C the logic's own leakage is about 1.06 uA of the total (doc/failures.md, shutdown at fast).

## Power-on reset (ip/por.spice)

Flops come back from a loss of vddl in any state, the run state among them, and ok may stay high
through a short loss, so the logic has a reset of its own on vddl (por_n, ANDed with en). A
level, an lv PMOS of 0.3u/3u with its gate at vss against 300 kOhm of rppd (det), is read by an
inverter (detb); above it one 0.15u/40u lv PMOS, its gate at vss, charges d, about 0.3 pF of
cap_cmim, with some 0.1 uA, and below it an NMOS on detb holds d at vss against it while the
level is low. A Schmitt trigger on d gives s, and an inverter por_n. The charging PMOS is one
device, never a stack, and always on: the inner p+ nodes of a stack have no diode to vss and
almost no capacitance, and a charging gate switched as the level trips puts its channel's charge
on d once the NMOS is off (doc/failures.md). The trigger's own inner p+ node, sp, carries 24 fF
to vss for the same reason. The PMOS runs at about 14 uA a square, near its zero temperature coefficient, and
rppd moves 9% over the corners, so the level stays within 0.876 to 0.895 V. Once por_n is high s
opens the level's resistor: nothing is left but leakage, and vddl is not watched any more. A loss
is seen on d instead: an NMOS diode empties d into vddl as vddl falls, and as vddl returns det
starts low, so detb pulls d to vss before the level rises; d charges again from there. por_n stays
low for 0.9 to 2.3 us after vddl is back at 90%: the logic leaves reset with vddl at its level
after a 5 us ramp (the level trips 1.5 us before its end) and takes two clocks more itself. From
0 V, leakage ratios below the devices' thresholds put the latch in its reset state (the level's
inverter NMOS at 0.13 um, which leaks a tenth of a longer one at ff, 85 C). s follows a fast vddl
edge through 24 fF, so por_n has no pulse as vddl returns; what is left on por_n from before the
loss (at most 0.36 of vddl, slow) is gone within about a nanosecond. The trigger's hysteresis
keeps what a loss leaves on d (0.4 to 0.5 V after 100 ns edges) from reading as released while
vddl rises; it is also a fold that gmin stepping does not cross, so ldo's body carries a .nodeset
of por's released state for the decks without the transient fallback and the model's.

Figures of `signoff sim signoff/ldo.toml por_blk --corner C` (por alone, schematic):

| figure | tt | slow | fast |
|---|---|---|---|
| 1 ms ramp: vddl as por_n passes half of it, V | 0.882 | 0.895 | 0.876 |
| 1 ms ramp: por_n's highest while vddl is under 0.8 V, mV | 0.06 | 20 | 0.24 |
| first power-up in 5 us: release after vddl at 90%, us | 1.37 | 2.07 | 0.89 |
| loss of 0.1 / 1 / 30 us, 1 ns edges: release after vddl at 90%, us | 1.67 / 1.75 / 1.68 | 2.02 / 2.19 / 2.22 | 1.42 / 1.42 / 1.43 |
| the same, 100 ns edges, us | 1.72 / 1.70 / 1.77 | 2.24 / 2.30 / 2.24 | 1.44 / 1.40 / 1.38 |
| por_n's lowest in 0.5 us from vddl at 90% after each loss | 0.000 vddl | 0.000 vddl | 0.000 vddl |
| left on por_n as vddl returns, 1 ns edges, 0.1 / 1 / 30 us, of vddl | 0.23 / 0.16 / 0.09 | 0.36 / 0.30 / 0.22 | 0.10 / 0.05 / 0.05 |
| rising edges of por_n, each case | 1 | 1 | 1 |
| por_n's rise, 10 to 90%, first power-up, ns | 0.91 | 1.39 | 0.65 |
| static current from vddl, nA (budget 50) | 0.55 | 0.12 | 5.6 |

While por_n is low the level draws vddl / 300 kOhm, up to 4.5 uA at fast, and the charging PMOS
some 0.1 uA into the NMOS below it, for the 2 us of the delay.

## The logic (rtl/cal_ctrl.sv, on vddl)

| port | dir | what |
|---|---|---|
| clk | in | 1 MHz |
| en | in | enable; low resets everything (asynchronous assert, release through two flops) and gates the flops' clock (sg13g2_lgcp_1) |
| cmp | in | the StrongARM's decision, read at the end of its compare clock |
| ok | in | bias up and vin sufficient (ok_h shifted to vddl), through two flops |
| pg | in | vout in band (pgood), through two flops |
| por_n | in | vddl's power-on reset (por); low resets everything as en low does, released through the same two flops; it does not gate the clock |
| run | out | loop closed: fb to the divider, g released, Cm1 reconnected |
| eq | out | v1-vd equaliser |
| cmpclk | out | the comparator's clock |
| t[5:0] | out | trim code, offset binary |
| ready | out | calibrated and vout in band |

The sequencer is one-hot with the wait state as all zeros; eq, cmpclk and run are three of its
five flops, and any other pattern of them, unknown ones in simulation too, returns to wait. The
search keeps no bit counter: the bit on trial is the lowest set bit of t. 20
flops in all: en, ok and pg two each, five for the sequence, six for the code, ready, and a
two-bit run-length counter for pg; all of them run on the clock gated by sg13g2_lgcp_1 (GATE =
en), so none toggles while en is low. Every output is a flop reset to 0.

With en and ok high: 2 clocks to settle, then six bits from
the MSB, 3 clocks a bit (eq high with the trial bit set; eq low while v1 integrates; cmpclk high,
the comparator decides at its rising edge, and the bit is kept if cmp = 1 or cleared at the end of
that clock). Then run goes high, eq and cmpclk stay low and the code is held. From en rising with
ok already high, run rises at the 24th rising clock edge. ok falling with en high drops run and
ready and restarts from the settle phase once ok is back.

ready is a flop that follows pg_q2 (pg after its two flops) only in the done state: it rises after
4 high samples in a row and falls after 2 low samples in a row, so it rises 5-6 us after pg and
falls 3-4 us after pg (plus the comparator's delay), and a pg-low pulse shorter than 1 us never
drops it, at any clock phase. The run-length counter is cleared on reset, while ok_q2 is low,
outside the done state and whenever pg_q2 agrees with ready. pg touches nothing else: a restart on
pg low would deadlock, since calibration holds g at vin and vout, hence pg, stays low.

The logic through d_cosim with the real comparator and trim DAC (`signoff sim signoff/ldo.toml
cal_ctrl_blk --corner C`, schematic, tt / slow / fast alike to 0.01 us): run 23.3 us after en, ready
4.0 us after run; pg low for 0.9 us at five clock phases leaves ready at vddl; a 2 us pg-low
pulse drops ready 3.2 us after it starts and ready is back 5.2 us after it ends; with pg held
low through a restart run rises again (same code) and ready stays at 0 V; pg back, ready
follows in 5.5 us with the code unchanged.

sim/cal_ctrl.spice (cal_ctrl_sim: vddl vss clk en cmp ok pg por_n run eq cmpclk t0..t5 ready) runs the
module in ngspice through d_cosim with Icarus (build/cal_ctrl.vvp, `make cosim`), one input and
one output vector in the module's port order. Inputs pass adc_bridges at vddl/2 (10 ps; the cells'
input inverters are not modelled); d_cosim's delay is 0.3 ns, about a kit flop's clock to output;
dac_bridges with 200 ps edges feed the kit's buffers on vddl (sg13g2_buf_1, buf_2 on cmpclk),
whose outputs are the ports.

## The logic's bench and reset test (benches/logic_tb.sv, benches/logic_reset_tb.sv)

benches/logic.sh compiles both from rtl/cal_ctrl.sv with Icarus (`iverilog -g2012`) into the
run's folder (build/logic for `make logic`) and runs them; the bench logic prints failures (row
logic_bench) and reset_unknowns (row logic_reset). It has no corners: the RTL is zero-delay.

The self-checking bench closes the SAR through a model of the analog side, in v1 - vd at the
comparator's input: the first stage's offset vos; the trim DAC in offset binary, one code moving
two of its 31 nA units from vd to v1, taken as 7.4 mV (one clock on 8.4 pF, Cm1's size; only the
noise's ratio to it matters), so the balance is c* = 31.5 + vos / LSB and the range +-31.5 LSB; and
the comparator, deciding at cmpclk's rise on that imbalance plus a seeded normal draw, its output 8
ns later and held to its next rise. The noise is 0.074 mV (comparator_blk's worst resolution) or
0.74 mV (the budget, half an LSB at 5 sigma). The SAR's one-sided end rounds down: it ends on the
largest code below the balance, floor(c*), v1 left above vd by less than one LSB. With noise draws
up to N LSB in a calibration it ends in [ceil(c* - N) - 1, ceil(c* + N) - 1]. A reference of the
sequence as documented above (en and por_n through two flops, then ok and pg through two more; 2 clocks to
settle, 3 a bit; ready after 4 high or 2 low samples of pg's second flop in the done state) steps
at each rising edge, and every output is compared with it 1 ns later (t in the search, after run
and in reset). Each check that fails counts once a case, with one line saying what.

| case | what it sweeps |
|---|---|
| offset sweep | c* = k + 0.25 and k + 0.75 from -3.75 to 66.75, beyond the range both ways: 142 calibrations from en at spread phases; noise 0.074 mV |
| random offsets | 200 seeded c* from -2 to 65; noise 0.74 mV |
| ok | ok falling after each of the edges 0 to 34 after en (en's and ok's flops, settle, each bit's three clocks, run, ready's count, ready), low for no sample, 1, 2 and 5 samples; ok rising after each of the edges 0 to 8 after en |
| en | en falling after each of the edges 0 to 36 after en, low for under a clock and for 3 clocks |
| por_n | por_n falling with en high after each of the edges 0 to 36 after en (every step of the search, run, ready's count and ready high), low for 0.3 of a clock between two edges, for 1 and for 3 clocks; ready must be back 30 edges later after a fresh calibration; por_n low before en rises and falling with en |
| pg pulses | pg low for 0.9 us and for 1.1 us at 10 phases each, and for 2, 4 ... 12 samples; pg high for 3 to 5 samples while ready is low |
| pg during a calibration | pg pulses of 2 samples during the search, pg rising at 31 points from the search into the done state |
| pg held low through a restart | a restart by ok, then by en, with pg low; pg back 40 clocks later |
| random | 1500 seeded actions: en, por_n, ok or pg low at random phases and lengths, a new offset while en is low; noise 0.74 mV |

| check | fails when |
|---|---|
| run | run differs from the reference: it rises at the 24th rising edge after en with ok high, the 22nd after ok's return |
| eq, cmpclk | eq is not high at steps 2 + 3j, or cmpclk at 4 + 3j, of the sequence |
| trial | t in the search is not the decided bits with the trial bit set, each bit kept when cmp = 1 |
| hold | t moves after run |
| code | abs(code - c*), c* clamped to 0..63, exceeds 1 + N LSB |
| rounding | code lies outside [ceil(c* - N) - 1, ceil(c* + N) - 1], clamped to 0..63 |
| order | eq and cmpclk high together, either high with run, ready high with run low |
| ready | ready differs from the reference: up 4 edges after pg's second flop in the done state, down after 2 low samples |
| reset | an output is not 0 while en or por_n is low, or 1 ns after either falls |
| edges | an output moves other than at clk's rise or a fall of en or por_n |

The reset test runs 64 copies of the logic, one for each mix of unknown inputs: clk running, x, z
or stopped; cmp, ok, pg and por_n each x or z. All start from x, and en falls to 0 at 0.1 us. Every
output bit of every copy is checked while en is low with those inputs (0.15, 2.15 and 5.15 us),
with the inputs known and en still low, 1 ns after each of the 40 edges after en's release, while
por_n alone is low with en high and the other inputs x or z again, 1 ns after each of the 40 edges
after por_n's release, and after en falls again as the inputs return to x or z. An unknown bit
counts once a copy and stage.

`signoff sim signoff/ldo.toml logic --corner tt` (RTL): failures = 0 over 982 calibrations,
reset_unknowns = 0 over 57,600 bit checks. The planted fault tests/faults/ready_ok.patch (ready
cleared outside the done state only, not as ok falls) gives failures = 4 on a patched copy run by
hand: ready stays high for a clock after run falls, in the ok case and the random case.

## Sequence

1. VIN alone, or en low: power-down; g held at vin, fb at vref, the bias at zero current, VOUT
   discharged.
2. vddl, then en: por holds the logic in reset until 0.9 to 2.1 us after vddl is at 90% (a 5 us
   ramp; it trips at about 0.88 V); the bias starts from zero and raises ok_h; cal_ctrl leaves reset; en and ok through two
   flops.
3. Calibration: 2 + 18 clocks of 1 MHz (20 us), pass device held off.
4. run: fb to the divider, g released, Cm1 reconnected, code held; vout rises, pg rises at its
   rising trip and ready follows 4 clocks after pg's second flop.
5. vout out of the window either way for 2 us or more (a brown-out, or held or ringing high)
   drops ready; ready rises again once vout is back in band, with no new calibration.
6. en low, loss of vddl or of ok_h: g to vin at once; en low returns to power-down; ok falling with
   en high restarts calibration. A loss of vddl of 0.1 us or more resets the logic through por, so
   its return starts from wait, with ready low until a new calibration and pg.

## Benches

The regulator bench (benches/regulator.sp) runs the whole sequence once, in microseconds: VIN
0 to {vdd} over 0-10 with VDDL absent; VDDL 0 to {vddl} over 20-25; the clock from 26; en at 30.
Load plateaus: 1 mA to 100, 0.1 mA to 130, edge A 0.1 to 5 mA (1 us, scored) at 130, 5 mA to
160, edge B 5 to 0.1 mA (1 us, scored) at 160, 0.1 mA to 190, 0.1 to 10 mA over 5 us (not
scored) at 190, 10 mA to 250 with a VIN dip to 1.3 V (1 us edges, 4 us low) at 220, en low at 250
(disable at 10 mA), end at 270. The load is an hv NMOS mirror from a reference current, trimmed
at tt to 0.10, 1.01, 5.01 and 10.02 mA.

| bench | figures |
|---|---|
| regulator | ready_us, vout_err_mv (1 mA), step_mv and settle_pct (edges A and B), reg_pct (end of every plateau), lv_peak_v and node_low_v (whole run, from the generated probes), vout_at_ready_mv, ready_steps_min, ready_dip_fall_us, ready_back_us, vout_peak_dip_v; printed: code, offset_untrimmed_mv, dip10_mv, the plateaus' currents |
| loop (broken between calsw's fb output and ea's fb input by Tian's double injection; load 1.2 V / iload and 100 pF; iload = 0 is no load element) | pm_deg, gm_db, ugf_mhz, lg_dc_db, lg_10k_db, vout_op_v, cg_pf; loop_gain.txt |
| noise | vn_uvrms, vn_1k_nv, vout_op_v |
| psrr | psrr_db (10 kHz), psrr_100_db, psrr_1m_db, vout_op_v |
| dropout | vdo_mv, iload_ma, vout_start_v |

The loop, noise, psrr, dropout, linestep and release benches, ea_loop and the model's decks turn ngspice's
transient fallback off (`optran`), so an operating point that gmin and source stepping cannot find
is an error that voids the run; their nodesets cover the logic's levels, the shifters' latches,
calsw's sel, the comparator's latch, pgood in band and v1, vd and g. Each takes an explicit op
first and voids its figures unless VOUT is within 12 mV of 1.2 V and run_h, ok_h and sel are at
least 0.95 of vin; VOUT is checked again on the analysis's own operating point.

| bench | figures |
|---|---|
| iq | iq_ua, ivin_ua, ivddl_ua, iload_ua, vout_ss_v |
| headroom | tail_margin_mv, tail_vsd_mv, tail_vdsat_mv, vout_ss_v |
| startup | bias_us_en, en rising through an lshift with VIN up, from the zero-current state (row bias_startup_en); bias_us, the worst of three cases: VIN at DC with the bias's nodes at their dead values under uic (timed from 0), a 1 ms ramp, and a dip to 0.3 V for 20 us and back (both timed from VIN at 90%); settled means a unit pb mirror's current within 10% of its final value |
| ramp | vout_err_mv, okh_vin_v, ready_vin_v, code: en high through a 1 ms VIN ramp |
| linestep | vout_peak_line_v and vout_low_line_v, VOUT's peak and lowest through VIN 1.6 to 2.2 V and back (1 us edges), one run for each load (rl: 120 Ohm, 12 kOhm, 1e15 Ohm for none); printed: the peak deviation both ways; void unless the start is within 12 mV with the controls at their rails |
| enable | vout_peak_enable_v (VOUT's peak after run rises), vout_ring_mv (peak-to-peak over 60-70 us, 26 us after run): VIN, then VDDL, then en through 1 kOhm, the logic through d_cosim, into no load, 0.1 or 1 mA (a resistor; iload = 0 is none); void if run never rises or VOUT ends more than 12 mV off |
| release | vout_peak_release_v and vout_low_release_v, VOUT's peak and its lowest after the peak as an hv NMOS mirror sink falls in 1 us from 10 mA to 0.1 mA or none, one run each (iref_after), static controls; void unless the start is within 12 mV with the controls at their rails |
| supplies | ready_after_vddl_mv, ready_after_brownout_mv, lv_peak_v, node_low_v: en high, VDDL lost for 0.1, 1 and 30 us at 0.1 mA, VIN down to 1.1 V and back at 10 mA, then en low and VIN removed, the logic through d_cosim; printed: por_n's lowest and its level at each return, ready's return times |
| ready_over | ready_over_us: ready's fall after VOUT is forced to 1.26 V (Power good, above) |
| shutdown | shutdown_ua, and the VIN and VDDL currents apart: en low from power-up, VIN, VDDL and the 1 MHz clock present, the logic as the kit's transistor cells, over 15 to 20 us |
| discharge | discharge_us: en falling at no load to VOUT at 0.1 V, the logic through d_cosim; void unless VOUT is within 12 mV of 1.2 V with ready high before en falls |
| model (command: model/bench.py, its own decks of the whole regulator, ea extracted) | noise_err_pct, noise_model_uvrms, noise_transistors_uvrms (10 mA); the model's pm_100u_deg, gm_100u_db, fc_100u_mhz and the same at 10m |

Block benches, run while designing and at the crossings (`make crossings`):

| bench | stimulus | figures |
|---|---|---|
| bias_blk | the bias with its loads (pb into hv PMOS gates of 90u in all, nb 4u, cb a 60u cascode, it the DAC's diode) | currents, cas_vs_v, ok_h's trips |
| shift_blk | lshift's a from a kit buffer; VIN alone, vddl absent with a high, edges, vddl lost while a is high; a dshift with a undriven | ls_y_powerup_v, ls_y_novddl_v, ls_tpd_ns, ls_iq_na, ls_lost_us, ds_tpd_ns, ds_float_y_v |
| calsw_blk | VIN ramp with run_h = ok_h = 0, then ok_h, vddl, eq, run_h up and down; g loaded by 5 pF and 100 uA | switch resistances, g held at vin |
| comparator_blk | ramps of +-2 mV at 0.45 V common mode, 1 MHz clock from a kit buffer; a copy on 10 MOhm for kickback | cmp_offset_mv, cmp_res_mv, cmp_tpd_ns, cmp_iq_na, cmp_kick_mv |
| trimdac_blk | codes 0 to 63 from kit buffers, v1 and vd held at 0.45 V | dac_lsb_na, dac_fs_ua, dac_dnl_lsb, dac_inl_lsb, dac_iq_ua, dac_noise_vout_uvrms |
| pgood_blk | the taps ramped and stepped through both trips | trips falling and rising, hysteresis, current, delays, pg with VIN absent or the bias dead |
| ea_blk | ea, pass and divider with bench-side bias, loop broken at fb | pm_deg, gm_db, lg_dc_db, v1_vd_mv, currents |
| cal_ctrl_blk | the logic through d_cosim with the real comparator and DAC; ok and pg pulses | code, ready's timing |
| por_blk | por alone, a copy a case, each from its own vddl source through 1 Ohm: a first power-up in 5 us, losses of 0.1, 1 and 30 us at 0 V with 1 ns and with 100 ns edges, a 1 ms ramp; por_n into a kit inverter and 10 fF | up_hold_us, i_static_na; for each loss its lowest level after the return, what is left on por_n as vddl returns, hold_us and rising edges; ramp_vddl_v, ramp_low_max_v, ramp_edges |

## The drawn core (layout/ea.tcl, make core)

ea is drawn by a short Magic script on the kit's device generators. Devices stand in rows inside
their rings (hv n-well, n-well, substrate ties), gates up, drains and sources down; each pin drops
on Metal2 to its net's Metal3 track in the channel above or below its row, and a net in several
tracks joins them by a Metal4 spine near its pins (g's by hand, over Cm2). Cm2, Cm1's two caps and
the feed's Cs sit below the rows, Cm1's joined on Metal5, their top plates joined to vout on
TopMetal1; Cs's top plate t goes out on TopMetal1 to its own spine. No finger is wider than 10 um:
the kit's models do not scale one finger past about that, so the schematic gives its wide devices
the same fingers (ng). The pair is ABBAABBA with dummies, the mirror ABBA with dummies, the four
copies of the stage-2 transconductor ABCDDCBA with dummies, and their degeneration resistors sit
between dummies. The VIN-slope feed's mirror XFD/XFM is ABBA between dummies, its pmos XFS/XFR
ABBA, and its sink XFNB stands in one row amid XFNS's seven fingers; the anti-windup's pair
XW1/XW2 is ABBA between dummies, its 5:4 mirror interleaved, and the g-low detector's XG2 stands
amid XG1's eight fingers. The anti-windup's logic and cascodes share a second hv substrate ring
with the feed's cascodes. A source or drain contact on a finger under 0.43 um (the keepers XAK1-3,
0.3 um) gets a wider Metal1 pad. `make core` draws it into build/core/, adds the EXTBlock layer
that Magic leaves off rppd (layout/extblock.py), and runs the project's own measurement of LU.b
and wide-metal spacing (layout/rules.py), failing on any violation. `make core-plot` renders
doc/ea_layout.png.

| figure (`signoff run signoff/ea.toml` unless said) | value |
|---|---|
| area | 235.8 x 256.2 um, 60,414 um2 (206.6 x 204.4 um, 42,230 um2, before the feed and the anti-windup) |
| LVS | 111 devices and 14 ports match ip/ea.spice |
| wiring, extracted | 1724 fF in all; v1 147 fF, vd 84 fF, g 133 fF, fb 25 fF, ref 26 fF |
| ea_loop phase margin, extracted, tt / slow / fast | 69.1 / 68.7 / 69.7 deg |
| loop bench phase margin, extracted ea, fast, 0 / 0.1 / 10 mA (`signoff sim signoff/ldo.toml loop --corner fast`) | 49.2 / 59.6 / 63.8 deg |

## The logic's flow (flow/, make flow)

`make flow` (flow/run.sh) runs OpenROAD-flow-scripts' stock flow ($FLOW_HOME, platform
ihp-sg13g2) on rtl/cal_ctrl.sv, read by Yosys's read_slang, into build/flow, then times the
final netlist with its extracted parasitics in OpenSTA, one corner loaded at a time (slow
1.08 V 125 C, fast 1.32 V -40 C) with derates of 0.95 early and 1.05 late. It prints
violations (the detailed router's report, its antenna check and the kit's KLayout deck by
`make drc`), setup_slack_ns and hold_slack_ns, the worst of both corners, for the bench flow and
the rows flow_violations, flow_setup and flow_hold; a missing report or figure fails it. The
KLayout deck runs without its global density rules (its switch densityRules): they hold a whole
chip with its fill, in 800 um windows, and a lone block without Activ or GatPoly fill fails each
of its 15 density and coverage rules once. `make flow-plot` draws doc/cal_ctrl_layout.png.

| setting (flow/config.mk) | value | why |
|---|---|---|
| CORNERS, HOLD_SLACK_MARGIN | slow fast, 0.05 ns | the flow repairs setup and hold at both corners; a margin that the routed design meets with no delay cell, which would leak in power-down (the SDC's 0.05 ns hold uncertainty and the 5% derate stay) |
| DONT_BUFFER_PORTS | 1 | the flops drive the ports' 8 fF; a port buffer leaks 5.6 nA at ff, 85 C in power-down |
| CTS_BUF_LIST | sg13g2_buf_1 | half of buf_2's leakage |
| DIE_AREA, CORE_AREA | 103.68 x 105.84 um, core 69.12 x 68.04 um (18 rows) | 1470 um2 of cells after synthesis, two thirds of it the 20 flops; a third of the core after the tree. The platform's TopMetal power ring takes 17.5 um on each side, more than half the die |
| MAKE_TRACKS | Metal1 to Metal5 at 0.48 um in x, 0.42 um in y | the platform's tracks miss the cells' pins |
| FASTROUTE_TCL | layer adjustment 0.3, Metal2 to Metal5 | |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | the library's fanout limit of 8 binds the clock tree too |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | port budgets count from the mean clock arrival at the registers (at_mean_arrival of /opt/signoff/sdc.tcl), known once the tree is built: the SDC is read again then, before repair |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decaps among fillers placed after detailed routing |
| NUM_CORES | 2 | |

| port (flow/cal_ctrl.sdc) | constraint | what the port sees |
|---|---|---|
| clk | 1000 ns, uncertainty 0.2 ns setup and 0.05 ns hold | a kit buffer (sg13g2_buf_1) |
| en, ok, pg, por_n | input delay 0, no hold or removal check | asynchronous, into two flops each (en and por_n clear the first two): a whole cycle to the first flop; por_n from por's output inverter, timed as from an inv_1 |
| cmp | 0.5 to 100 ns after the mean clock arrival, from an inv_1 | the comparator's latch, set within 8 ns of cmpclk rising at 2 mV overdrive (doc/crossings.md) and held to the next rise |
| run, eq, cmpclk, t, ready | valid 0 to 10 ns after the mean clock arrival, 8 fF | a kit buffer on vddl (2.4 fF buf_1, 2.8 fF buf_2 on cmpclk) and about 50 um of wire; the analog benches see the outputs 0.3 ns after the edge |

`make cells` (the flow, before the datasheet's run): 96 cells, 20 flops, the clock tree's buf_1,
the clock gate, a tie cell and the gates (an and2_1 joins en and por_n); violations 0 (router 0,
antenna nets 0, KLayout 0).

| figure | slow | fast |
|---|---|---|
| setup slack, ns | 9.276 | 9.581 |
| hold slack, ns | 0.258 | 0.081 |

Yosys finds no latch and no problem in its check. The
datasheet has the figures of CI's run.

## The model (model/)

model/loop.py is the loop of Section III of "A Multistage Nested-Loops Stabilized Operational
Amplifier" (eqs. 1 to 4) written for this regulator: node equations at v1, g and vout, with Cm1
from vout to v1, Cm2 from vout to g, the feedforward from v1 to vout, the pass device from g to
vout, and the 100 pF and the load at vout. Three parts of this circuit are added to it: half of
stage 1's signal reaches v1 through the mirror, whose diode vd has a pole of its own; fb reaches g
through vd, since stage 2's sink is gated by vd; and fb is a node of its own, the divider's tap
(beta = 1/2) against fb's capacitance. From these it gives the loop gain, its poles and zeros, the
phase and gain margins, the crossover, and VOUT's noise density and its integral from 10 Hz to
100 kHz, each noise current taken through its own transfer to vout and the sources as
uncorrelated.

The model bench (model/bench.py, `signoff sim signoff/ldo.toml model --corner C`) writes its own
decks of the whole regulator with ea extracted: closed at 0.1 and 10 mA for the operating point,
then with fb, v1, g and vout held at those levels by voltage sources. An .ac from each source in
turn gives the admittances Y(k, j) among the four ports, a current into vd gives the mirror, and a
.noise of each source's current gives each port's short-circuit noise. At 10 mA the closed deck
also runs the transistors' own .noise of VOUT, and noise_err_pct compares the two integrals.

| value | what | from | tt, 0.1 / 10 mA |
|---|---|---|---|
| gm1 | stage 1, current into v1 per volt at fb | -Re Y(v1, fb) at 10 Hz | 106.4 / 106.4 uS |
| g1, c1 | v1's own conductance and capacitance, Cm1 aside | Y(v1, v1) | 1/0.724 MOhm, 3.21 pF |
| gm2 | stage 2, current into g per volt at v1 | -Re Y(g, v1) | 31.5 / 31.7 uS |
| gm2f | fb to g, through vd and stage 2's sink | -Re Y(g, fb) | 44.2 / 44.1 uS |
| g2, c2 | g's own conductance and capacitance (the pass device's gate), Cm2 aside | Y(g, g) | 1/11.9 and 1/16.5 MOhm; 1.46 / 1.87 pF |
| gmp | the pass device | Re Y(vout, g) | 2.81 / 34.7 mS |
| gmf | the feedforward | Re Y(vout, v1) | 446 / 445 uS |
| gl, cl | at vout: the load, the pass device's and the divider's conductance; 100 pF and the rest, Cm1 and Cm2 aside | Y(vout, vout) | 1/9191 and 1/99.8 Ohm; 100.3 / 100.7 pF |
| cm1, cm2 | the Miller capacitors (Cm2 with the pass device's Cgd) | -Im Y(v1, vout) / w, -Im Y(g, vout) / w at 10 kHz | 8.46 pF; 6.52 / 6.57 pF |
| gmn, cvd | the mirror's diode vd | vd's admittance, a current injected there | 39.0 uS, 1.14 pF |
| gfb, cfb | fb's conductance to the divider, and fb's capacitance | Y(fb, fb) | 19.9 uS, 0.325 pF |
| beta | the divider | its drawn ratio, 1/2 (the ports give 0.49999) | |
| i1, i2, io, ifb | short-circuit noise currents at v1, g, vout, fb (10 mA) | .noise of each holding source's current | |

Each run prints the values and the poles and zeros into its command.log and writes them to
model.json in its folder. At tt, 0.1 mA the model's poles are at 2.6 Hz, 0.56, 3.6, 5.4 (the
mirror) and 9.7 MHz (the divider), its zeros at 0.78 MHz and 26 MHz in the left half-plane and
18 MHz in the right; at 10 mA the poles are at 14 Hz, 0.42, 5.4, 9.7 and 56 MHz, the zeros at
0.95 and 71 MHz (left) and 64 MHz (right).

The tables below are of the circuit before the light-load repair (Cm1 8.4 pF, the catch into g);
the datasheet has the model bench's figures of the present circuit from CI's run. Runs of
`signoff sim signoff/ldo.toml model --corner C` (ea extracted, the other blocks schematic) beside the loop bench (`signoff sim signoff/ldo.toml loop --corner tt`, extracted-core
transistors) and the noise figures of the same model runs; the loop bench's slow and fast figures
are those of the README's CI run:

| figure, 0.1 / 10 mA | tt | slow | fast |
|---|---|---|---|
| noise at 10 mA, model, uVrms | 39.78 | 37.77 | 41.98 |
| noise at 10 mA, transistors (the model bench's own .noise), uVrms | 40.06 | 38.00 | 42.32 |
| noise_err_pct (row model_noise, at most 20) | 0.69 | 0.60 | 0.80 |
| phase margin, model, deg | 55.1 / 56.3 | 58.1 / 55.3 | 50.4 / 55.0 |
| phase margin, loop bench, extracted-core transistors, deg | 54.9 / 56.2 | 58.7 / 55.8 (CI) | 49.4 / 54.3 (CI) |
| gain margin, model, dB | 15.5 / 27.3 | 17.0 / 29.6 | 13.4 / 24.8 |
| gain margin, loop bench, extracted-core transistors, dB | 16.4 / 28.1 | 18.5 / 30.6 (CI) | 13.6 / 25.6 (CI) |
| crossover, model, MHz | 0.787 / 0.642 | 0.643 / 0.499 | 0.989 / 0.809 |
| crossover, loop bench, extracted-core transistors, MHz | 0.793 / 0.647 | | |

The model without the mirror's pole and the divider's, on the same tt values (a development run,
not kept), read 65.6 / 64.5 deg; at 0.1 mA the divider's pole costs 4.5 deg of it and the
mirror's 6 deg.

The planted fault cm1_small (tests/faults/cm1_small.patch: Cm1 netlisted and drawn at 45 um a
side, about 3.0 pF, in place of 75 um) moves the model and the transistors together. On a patched
copy with its core redrawn, at tt, 0.1 / 10 mA: the model bench gives a phase margin of 27.8 /
32.2 deg (noise_err_pct 0.82) and the loop bench 27.2 / 31.5 deg; signoff's fault run (`signoff
run signoff/ldo.toml --only faults`) failed phase_margin at 22.0 deg (fast, 0.1 mA).

### Trim and mismatch (model/trim.py, make model-mc)

VOUT's error after trim, from three parts. Stage 1's offset: the pair's and the mirror's delvto
(2.2 mV um for the lv PMOS over the pair's 40 um2, 3.9 mV um for the lv NMOS over the mirror's 24
um2, from the kit's sg13g2_moslv_mismatch.lib), the mirror's referred to fb by gmn / gm1. The
trim's quantisation: the balancing code is 31.5 plus twice the offset over the step at VOUT; the
successive approximation of rtl/cal_ctrl.sv keeps a trial bit while v1 is above vd, so it ends on
the largest code at or below the balancing one and VOUT lies up to one step low, never high (and
the code sticks at 0 and 63). The step is 1.2 mV at tt, as the regulator bench has it; at slow and
fast it is scaled by the model's own dac unit current over gm1 (4 Iu / gm1 is the step at VOUT;
the model's own figure at tt is 1.12 mV). The divider's ratio: each rppd unit of ip/divider.spice
drawn alone, with the kit's 1.5 % um on sheet resistance over sqrt(W L) and 0.01 um^1.5 on width
and length (resistors_mod_mismatch.lib, scaled as r3_cmc scales them), the contacts fixed.
`make model-mc` runs the model bench at tt, slow and fast and then `python -m model.mc` over their
model.json, 10,000 samples with seed 1 at each corner:

| figure (model, 10,000 samples, seed 1), mV | tt | slow | fast |
|---|---|---|---|
| the dac's step at VOUT | 1.20 | 0.97 | 1.51 |
| stage 1's offset at fb, 3 sigma | 1.90 | 1.94 | 1.84 |
| left by the trim: worst / 3 sigma | -1.20 / 1.04 | -0.97 / 0.84 | -1.51 / 1.31 |
| divider: worst / 3 sigma | -3.08 / 2.33 | -3.08 / 2.33 | -3.08 / 2.33 |
| VOUT's error: mean / worst / 3 sigma | -0.60 / -3.57 / 2.53 | -0.48 / -3.43 / 2.49 | -0.75 / -3.87 / 2.67 |

The divider's 2.3 mV at 3 sigma is more than the 1.8 mV that the architecture's budget of the
trimmed error gives it; the worst sample stays under 4 mV, within the 8 mV of vout_trimmed. Not in
the model: the comparator's offset and kickback, the dac's own
mismatch, stage 2's offset, leakage.
