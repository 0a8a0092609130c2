# Design failures and recorded attempts

Each entry: what failed, the cause, the fix, and the run that showed it (schematic unless said).
Attempts on a row that is still missed are numbered under that row.

## Loop (ea, pass, divider)

- **Light-load margins short in the first cut.** Loop development run at tt, 0.1 mA, bench-side
  bias (a development deck outside the project): stage 2 at 10 uA (transconductor 24/6),
  Cm1 5.4 pF, Cm2 4.5 pF gave PM 52 deg and GM 11.8 dB (10 mA: 64 deg, 24.5 dB). Cause: gm2 too
  high for the feedforward's zero and the crossover at 1.5 MHz with gmp of 2.7 mS. Fix: the
  transconductor to 6/6 (about 5 uA, gm2 about 60 uS), Cm1 to 6.4 pF, Cm2 to 3.8 pF, the
  feedforward to 30/6 (about 55 uA): PM 60.6 deg, GM 16.7 dB at 0.1 mA; with the pass device's
  and the wires' estimated loads, 56.6 deg and 13.9 dB (Tian injection, same deck).
- **v1 clamp set too low.** The clamp's replica diode (lv NMOS 24/6 at 0.5 uA) sat at 0.12 V,
  276 mV below vd, where the first cut wanted about 150 mV: the mirror is in strong inversion and
  the replica in weak inversion, so the density ratio did not give the voltage estimated. Fix:
  the replica is a copy of the transconductor (6/6) at a tenth of its current: 0.21 V, 190 mV
  below vd, with 0.8 nA of leakage into v1 (same deck).

- **Fast-corner light-load margins short after integration.** Whole loop bench (benches/loop.sp)
  at fast, 0.1 mA, with Cm1 6.4 pF and Cm2 3.8 pF: PM 42.8 deg, GM 9.99 dB (tt 0.1 mA had met).
  Cause: at ff and 85 C the pass device's gmp and stage 2's gm2 both rise, so the non-dominant
  pair moves in while the crossover (set by gm1/Cm1) moves out. Fix: Cm1 to 7.4 pF (cap_cmim
  70u x 70u), Cm2 to 4.8 pF (56u x 56u), within the plan's Cm1 + Cm2 <= 20 pF. Loop bench,
  schematic: fast 0.1 mA PM 48.9 deg / GM 12.2 dB, 10 mA 57.9 / 25.2; tt 0.1 mA 55.7 / 14.9,
  10 mA 59.8 / 27.5; slow 0.1 mA 60.5 / 17.1, 10 mA 59.3 / 29.9
  (`signoff sim signoff/ldo.toml loop --corner tt|slow|fast`).
- **Cm1's isolation switch S2 dragged vd at disable.** With S2 (the switch that holds Cm1's free
  plate at vd while isolated) at hv 0.5u/2u: at disable under 10 mA, VOUT collapses and drags the
  free plate below vss, and S2 pulled vd to -0.18 V (regulator bench, tt). Cause: S2 strong
  enough to carry that plate's charge out of vd. Fix: S2 to hv 0.3u/8u, under 1 uA out of vd
  there, still enough to keep the plate near vd over a 20 us calibration (regulator, tt).
- **Cm1's free plate below -0.3 V at disable.** With S2 at 0.3u/8u to vd, en falling at 10 mA
  let VOUT fall 1.2 V in about 20 ns and drag the plate (cm1b) to -0.728 V at fast and
  -0.755 V at slow (copies of the regulator bench that wrote their waveforms); S1, whose gate was
  then at vss, conducted and pulled v1 to -41 mV. Cause: S2 could not carry Cm1 * dVOUT/dt,
  about 0.7 mA. Fix: S2 to vss, hv 10u/0.45u, on as run_h falls. cm1b's lowest point is now
  -0.116 V at tt, -0.122 V at slow, -0.109 V at fast; row node_low (regulator.node_low_v, every
  net of the IP, the simulator's own points): -0.157 V at tt (calsw's NAND node nna as VIN
  rises), -0.165 V at slow (ea's boost node s as run rises), -0.188 V at fast (lshift's xb as
  run rises) (`signoff sim signoff/ldo.toml regulator --corner tt|slow|fast`, schematic). A
  copy of the bench with a 5 ns maximum step, fast: node_low_v -0.187886 V, cm1b -0.1085 V, the
  same as with 20 ns. Reconnecting the plate, now at vss, kicks v1 towards vss as run rises;
  v1 was going to its low clamp anyway (fb starts at 0), and VOUT's first peak after run is
  1.2227 V at tt, 1.2167 V at slow, 1.2366 V at fast, against 1.2239, 1.2167 and 1.2354 V with
  the old S2 (same copies). This supersedes the S2 entry above.
- **v1 rose to the pair's source with VDDL absent.** As VIN first ramps, fb sits at about
  0.77 V until calsw settles it at vref, so P1 takes the tail and nothing holds v1 (the trim
  switches are off without VDDL and Cm1 is isolated): v1 reached 1.319 V at 8.4 us at slow,
  and 1.189 V after disable. Fix: a high clamp, an lv PMOS 4u/1u with source and well on v1,
  gate on vd and drain to vss. v1's highest point over the run is now 0.77 V at tt, 0.84 V at
  slow, 0.72 V at fast (regulator copies). Its current at fast, 85 C, v1 at 0.4 V (dc sweep of
  the device alone, outside CI): 0.57 nA at v1 = vd, 2 nA at vd + 50 mV, 7.4 nA at
  vd + 0.1 V, 27 nA (about an LSB) at vd + 0.15 V; the last decisions of a trim integrate a
  few mV, where it is far below an LSB, and the leakage at v1 = vd is trimmed out. Codes and
  vout_err_mv are unchanged at every corner (31; 0.621, 0.512, 0.741 mV). Loop bench after the
  clamp and S2: tt 0.1 mA 55.6 deg / 14.9 dB, 10 mA 59.7 / 27.4; fast 48.8 / 12.2, 57.8 / 25.2;
  slow 60.3 / 17.0, 59.2 / 29.9 (`signoff sim signoff/ldo.toml loop --corner tt|fast|slow`).

- **Margins at fast, 0.1 mA, eroded by the added devices.** With the overshoot catch's output
  device and the power-good tap, the loop bench at fast, 0.1 mA gave PM 47.6 deg and GM 11.7 dB
  (tt 54.7 / 14.5). Fix: Cm1 to 9.6 pF (80u x 80u) and Cm2 to 6.3 pF (65u x 65u): fast 55.8 deg
  and 14.8 dB, 10 mA 59.9 / 27.3; 75u/62u gave 51.9 / 13.7 and 78u/60u 55.2 / 13.5 (loop, fast,
  schematic). The load step grew from 113 to 117 mV at fast (regulator, fast).
  Then the drawn core showed the schematic's single wide fingers to be unlike the drawn 10 um
  fingers (phase_margin, below): with ng on the wide devices, Cm1 at the kit's largest single
  cap_cmim, 75u x 75u (8.4 pF), Cm2 65u x 65u and the feedforward 40u in 10 um fingers gave 50.5
  deg and 14.3 dB at fast, 0.1 mA on the extracted core (loop, fast); 50u gave 52.5 deg on the
  schematic but about 117 uA of quiescent current, too near 120.

- **Trim off by 8.9 mV in one mismatch sample: the overshoot catch on at the operating point.**
  `signoff run` (CI, tt, 10 samples, extracted ea): sample 3 gave vout_err_mv 8.946 (limit 8) and
  ready at 69 us, with v1 46 mV below vd in regulation and VOUT creeping for 40 us. Cause: the
  catch's threshold was the ratio of two bias currents from different mirrors (its hv PMOS tail
  against an hv NMOS sink of 0.6 of it), whose mismatch moved its 14 mV margin past zero, so it
  sourced into g at the operating point. Fix: the threshold is a ratio inside the catch, its fb
  side's current mirrored 1 : 1.6 against the ref side's (2u/4u and 3.2u/4u), and the pair
  8u/2u: 0.05 to 2.78 mV over the same 10 samples (regulator, tt, schematic); loop at fast on
  the extracted core 49.4 deg and 13.6 dB at 0.1 mA.

- **Light-load limit cycle of the overshoot catch and the boost.** At fast, enable into 1 to 30 uA,
  VOUT ran between 1.011 and 1.389 V at about 2.1 MHz to the end of the run, and the loop bench at
  no load read 38.85 deg and 10.02 dB (`signoff sim signoff/ldo.toml loop --corner fast --at
  iload=0`, extracted). Cause: the catch sourced up to 190 uA into g (x48), the boost sinks up to
  80 uA from it, and at no load nothing but the divider and the feedforward (about 63 uA) takes
  charge off VOUT, so the two acted as a relay round the pass device; and at no load gmp is least,
  which moves the non-dominant pair in. Fix: the catch's excess current, times 16, now sinks from
  VOUT through the feedforward's cascode XCF (XOS beside XNF), and XO3, XOPD and XO4 are gone: a
  path from VOUT to VOUT of at most 64 uA, off at the operating point. Cm1 to 12.2 pF (the 75 um
  cap and a 50 um one beside it; Cm1 + Cm2 = 18.5 pF). Loop bench at no load, schematic: tt 56.8
  deg / 13.5 dB, slow 60.7 / 15.2, fast 51.5 / 11.5 (38.6 / 9.9 before, `signoff sim
  signoff/ldo.toml loop --corner C --at iload=0 --schematic`); enable at fast, no load and 30 uA:
  peaks 1.218 and 1.216 V, no ring (`signoff sim signoff/ldo.toml enable --corner fast --at
  iload=0|30u --schematic`). As drawn, with the pull-up boost below, PM / GM at no load 57.1 deg /
  13.9 dB tt, 61.6 / 15.9 slow, 51.3 / 11.7 fast; at 0.1 mA 66.9 / 17.6, 70.5 / 19.6, 61.6 / 15.0;
  at 10 mA 67.0 / 28.8, 66.2 / 31.1, 65.2 / 26.4 (`signoff sim signoff/ldo.toml loop --corner
  tt|slow|fast`).
- **Release to no load overshot 90 mV.** The release bench at fast (10 mA to none in 1 us) peaked
  at 1.2915 V, 10 mA to 0.1 mA at 1.285 V, after the catch change above (`signoff sim
  signoff/ldo.toml release --corner fast --schematic`). Cause: at the end of the ramp the pass
  device must fall from about 1 mA to 60 uA within 0.1 us, and g rises only as fast as the
  degenerated stage 2 lifts it (a few uA into Cm2 and the gate); VOUT peaks as the last milliamp
  goes. Sinks on VOUT were tried first, all at fast on the schematic (copies of the deck outside
  the project): the catch's gain x48, 1.2916 V; Cm2 at 56 um (5 pF), 1.281 V; the catch's tail at
  16 uA, 1.2888 V (and with a 1 : 1.3 ratio the catch was on at the operating point); ratio 1 : 1.3,
  x64 and XCF at 100 um, 1.2863 V (the catch gave only 17 to 24 uA at the peak: its pair, 8u/2u at
  2 uA, is near strong inversion); the catch's pair at 32u/1u, 1.2827 V, but on at the operating
  point. Fix: a pull-up boost, a fourth copy of the transconductor (XN6) against 7 uA from pb, whose
  excess, times 8 (XPD, XPG), lifts g once v1 is some 50 mV above its operating point; off at the
  operating point at every corner. Release at fast 1.237 V on the schematic with 7 uA and x8 (a
  copy); as drawn, 1.2426 V tt, 1.2506 V slow, 1.2433 V fast, with VOUT then down to 1.144, 1.148
  and 1.123 V (`signoff sim signoff/ldo.toml release --corner tt|slow|fast`). The loop bench did
  not move (fast, no load, 51.1 deg / 11.7 dB, schematic).
- **Loop bench's operating point failed at slow, 10 mA, with the pull-up boost drawn.** gmin
  and source stepping and the transient operating point all failed ("timestep too small"), on the
  extracted core only; the schematic converged (66.7 deg), and so did the drawn core without the
  pull-up (66.5 deg) (`signoff sim signoff/ldo.toml loop --corner slow --at iload=10m`). The
  pull-up's threshold source XPU from 12u to 14u (6 to 7 uA) mended slow (66.2 deg) and broke tt
  at 10 mA the same way. Fix: the pull-up's gain from 16 to 8 (XPG 32u to 16u): 67.0 / 66.2 / 65.2
  deg at tt / slow / fast, 10 mA, all converged (same command, a copy with its core redrawn). The
  operating points of the small-signal benches rest on the transient fallback at some corners and
  stay as fragile as the entries under Benches say.

## Bias and start-up (bias)

- **cb out of its window over temperature.** cb built as an hv diode over rppd gave a cascode
  V_DS under it of 0.29 to 0.44 V over tt -20..85 C, outside the 0.3..0.4 V convention. Cause:
  the bias current rises 0.36 %/K and rppd is nearly flat. Fix: R_cb in rhigh (-2300 ppm/K),
  which cancels most of the rise: 0.32..0.37 V (bias_blk cas_vs_v, tt/slow/fast).
- **ok_h's tail detector too coarse.** A 4u detector flagged the replica tail saturated some
  150 mV late at slow. Fix: detector w=16u, in weak inversion at the threshold sink, so ok_h rises
  65..94 mV inside saturation (bias_blk, tt/slow/fast).
- **"timestep too small" as ok_h switched.** The hysteresis loop of ok_h switches over
  regeneratively; with bare nodes the switch-over was faster than ngspice could resolve. Fix: the
  flag's short nets carry their few fF of wire load (estimates, in ip/bias.spice) (bias_blk).
- **"timestep too small" again, as e switched.** The regulator bench's mismatch sample 7 stopped
  at 7.07 us (VIN 1.27 V in its first ramp) with a step of 2.5e-20 s, as the tail detector's
  inverter output e rose; any small change (10 fF on e, or gmin 1e-15) let it through, so the
  node was simply too bare. Fix: bd, e and n1 carry 10 fF, their wire and the gates they drive
  rounded up (regulator, tt, sample 7 run alone to 8 us).
- **Startup bench's measures.** A measure of the dip-and-return case searched from t = 0 and found
  the first start-up instead of the return, and one figure was printed twice under one name. Fix:
  each case's measures start at its own time (from=), one figure a name (startup, tt).

## Shifters and switches (lshift, dshift, calsw)

- **lshift slow to fall after vddl is lost.** With the vddl-absent detector's diode at
  hv 0.3u x 2u, only its subthreshold current charged nr over the last 0.1-0.2 V to the
  inverter's trip point: 13 us at slow before y fell. Fix: the diode wide and short (2u x 0.45u):
  y falls within 0.4 us (tt) to 4 us (slow, VIN 1.5 V) (shift_blk).
- **g hold too weak.** The hv PMOS that holds g at vin unless sel, at 40u x 0.45u, gave 228 Ohm at
  tt, 1.8 V, where 20 mV at 100 uA needs 200 Ohm or less (more at slow, VIN 1.5 V). Fix:
  160u x 0.45u in 16 fingers, about 60 Ohm at tt; 7.9 mV at 103 uA at slow, VIN 1.5 V
  (calsw_blk).
- **Equaliser too weak at slow.** The lv NMOS v1-vd equaliser, gate at vddl, sits near threshold
  at slow: w = 1u gave 199 kOhm, 2u 68k, 4u 22k. Fix: w = 5u, l = 0.13u, 20 kOhm or less at every
  corner (calsw_blk). Its charge injection into v1 at eq falling is not simulated on its own; it
  lies inside the whole regulator bench's trim result.

- **dshift raised ok with VIN absent.** With vddl up and VIN at 0 (the ramp bench: en high, VIN
  ramped over 1 ms), ok_h is undriven. The first cut, a cross-coupled lv PMOS latch with an hv
  pass device from a to it, had a second DC state there: the pass device charged a to about
  vddl - VT (0.48 V), mn1's leakage then held the latch high, and ok read 1 from t = 0. In 4 of
  the 8 mismatch samples that finished, the logic calibrated and raised ready within 25 us with
  VIN at 0.04 V (ramp, tt, 10 samples; the code was redone once ok fell and rose again, so
  VOUT's error stayed at 1.5 mV or less, but ready had been high with no output). The block
  bench had always driven a.
  Attempt 1: a weak hv NMOS holder on a (0.3u x 20u, gate vddl). The block bench's new undriven
  case passed (y 1.2 V before, 0.016 V after, shift_blk, tt), but the whole ramp bench still
  raised ready at VIN 0.04 V in 4 of 10 samples: the holder's 0.2 uA cannot beat the latch's
  PMOS through the pass device, so a still sat at 0.48 V (ramp, tt, sample 2 run alone).
  Fix: dshift made ratioed with no latch: mn1 against a long always-on lv PMOS (0.3u x 20u),
  the holder kept. Sample 2 alone: ok stays at 0 V with VIN absent; block bench: delay 7.1 to
  10.4 ns, 0.5 to 0.6 uA from vddl and 0.1 to 0.3 uA from vin while a is high (shift_blk,
  tt/slow/fast).

## Comparator and trim DAC (comparator, trimdac)

- **Latch loaded by its state.** A first cut hung the SR latch's gates directly on the StrongARM's
  outputs xo1/xo2, which then saw a load that depended on what the latch held: a hysteresis at the
  decision. Fix: each xo drives one small inverter, and the latch sits behind both (comparator_blk).
- **DAC bits not binary.** Bits built as single devices of width 1u..32u gave bit 0 a sixth of its
  share (width effect, amplified near weak inversion). Fix: equal unit fingers 0.5u x 40u, bit k
  one device of 2^k fingers; the diode of 66 fingers, not 63, because the units' drains at 0.45 V
  against the diode's 0.29 V added 2.7% by output conductance (full scale 2.05 uA) (trimdac_blk).
- **Comparator p-nodes below ground.** When the tail turns on, the pair's forming channel draws
  about 10 fC from its drains, which took the bare p1/p2 nodes (about 8 fF) to -0.46 V, 1.66 V
  below vddl: over the lv limit. Fix: 54 fF of cap_cmim on each p node; they stay within 50 mV of
  vss (comparator_blk, tt; regulator, tt).
- **NAND inner nodes below ground.** The SR latch's NAND inner nodes reached -0.19 V on the same
  edge in the whole regulator bench; fix: 24 fF on each (regulator, tt).
- **Comparator nodes past its rails at fast.** With vddl at 1.26 V, 40 mV over a rail breaks
  the lv limit. The regulator at fast (copy that wrote its waveforms) showed xo1 at -0.094 V
  as xo2 fell at reset (coupling through M3-M6), p2 at -0.087 V as the tail turned on (the
  pair's forming channel), qb 68 mV over vddl as q rose, and clkb 55 mV over vddl at
  cmpclk's rise (the clock inverter's Cgd). Fix, found on a block deck outside CI (two
  decisions a clock at +-20 mV, fast): the clock inverter's NMOS to 0.5u/0.5u, so the tail
  turns on over about 1 ns, and its PMOS to 1u; 54 fF on clkb; p's reset switches to 1u, on
  clkd, clkb through 44 kOhm of rhigh and 12 fF, so they hold p until the tail is on; 24 fF on
  xo1, xo2, q and qb. On the way: M5/M6 at 0.5u/0.25u gained 4 mV and were put back (matching);
  clkd from its own inverter on clk dipped to -0.07 V itself; 37 fF on xo was worse than 24 fF
  (1.303 against 1.292 V). Worst pair in the comparator, regulator at fast: 1.289 V (xo below
  vss at reset). comparator_blk tt / slow / fast: delay 4.8 / 7.5 / 3.6 ns (was 3.0 / 4.9 /
  2.1), offset under 0.03 mV, resolution 0.024 / 0.026 / 0.074 mV (fast was 0.024, one step of
  the ramp), kick 4.8 / 2.2 / 10.4 mV (unchanged).
- **Trim DAC complements past a rail.** A bit's fast edge kicked its complement t_kb through
  the inverter's own Cgd: 90 mV over vddl at tt, 0.14 V under vss at slow (disable), 67 mV over
  at fast. Fix: 24 fF of cap_cmim on each t_kb; the worst DAC pair is now a bit input from the
  logic's buffers, 1.244 V at tt and 1.287 V at fast (regulator).

- **Trim DAC unit drain with no path (design review, L7).** Each unit was steered by two lv
  NMOS, to v1 on its bit and to vd on the bit's complement: with the bit low the vd switch (gate
  at vddl) turns off once vd comes within a threshold of vddl, as vd rises while the bias
  restarts, and with vddl absent both switches are off. Fix: each side a transmission gate, an lv
  PMOS beside each NMOS with its gate on the other polarity and its well on its side's node; with
  vddl absent its gate is at vss, so it conducts wherever v1 or vd can carry a unit's current (and
  with vddl absent the bias, and with it every unit, is held off). At 0.5u/0.5u the PMOS's gate
  leakage at 85 C turned the off side's current into v1 at code 0 from +1.04 pA into -5.1 pA;
  at 0.15u/0.13u it is -0.51 pA; with its well on vddl, -18.7 pA (trimdac_blk, fast). trimdac_blk
  before / after (`signoff sim signoff/ldo.toml trimdac_blk --corner tt,slow,fast`):

  | figure | tt | slow | fast |
  |---|---|---|---|
  | dac_lsb_na | 31.155 / 31.156 | 30.855 / 30.855 | 31.453 / 31.456 |
  | dac_dnl_lsb | 0.0202 / 0.0195 | 0.0312 / 0.0312 | 0.0065 / 0.0057 |
  | dac_inl_lsb | 0.0144 / 0.0141 | 0.0203 / 0.0202 | 0.0105 / 0.0096 |
  | dac_iv1_c0_na, off side into v1 | 1.2e-4 / -1.2e-4 | 1.7e-5 / -2.2e-5 | 1.04e-3 / -5.1e-4 |
  | dac_iq_ua | 3.969 / 3.969 | 3.947 / 3.947 | 4.014 / 4.014 |
  | dac_noise_vout_uvrms | 6.867 / 6.867 | 6.794 / 6.794 | 6.881 / 6.882 |

  In the supplies bench (tt) the units' drains stay between -0.40 and 0.79 V through the three
  losses of vddl; the -0.40 V is v1's own low, below (the brown-out).

## Supplies lost (ea, the supplies bench)

- **xs, e and fl below -0.3 V as VIN is removed; 1 uA in power-down.** With en low the bias is
  off, and the feed's diode node xs, the boost's e and the anti-windup's fl had no path: VIN's
  fall in 1 us pulled xs to -0.60 V at fast, e to -0.45 V and fl to -0.39 V at tt (a copy of the
  supplies run saving ea's nodes, ea extracted). gh floated too, and its inverter drew about 1 uA
  from VIN: shutdown at fast read 1.949 uA (1038 nA from VIN; `signoff sim signoff/ldo.toml
  shutdown --corner fast`). Fix: each held at vss by a 0.5u/0.45u hv NMOS on en_hb: xs -0.25 V,
  e and fl above -0.2 V; shutdown at fast 0.938 uA.
- **v1 and Cm1's plate dragged below vss in the brown-out.** VIN falling to 1.1 V at 10 mA drops
  ok_h, so calsw holds g at VIN and VOUT collapses under the load, while run, and with it S1,
  falls only when the logic next clocks, up to a microsecond later: Cm1 pulled v1 to -0.32 V and
  cm1b to -0.40 V at tt, and the trim DAC's switches saw 1.52 V (lv_stress). Attempt 1: an hv
  NMOS from VIN into v1 with its gate on ref, a clamp near vss that needs no bias: the loop
  bench's operating point then failed at slow (schematic). Attempt 2, kept: S1's gate is run_h
  AND ok_h and S2's its complement, from a NAND and an inverter in ea (the inverter that gave S2
  run_hb is gone), and S2 twice as wide for the lower gate drive left in a brown-out. The dropout
  bench, which ramps VIN through ok_h's fall, then stopped at fast on a too small step with its
  100 ns maximum step; it runs at 10 ns.

## Logic (cal_ctrl, sim/cal_ctrl.spice)

- **Unloaded buffer kick.** The d_cosim bridge's 1 ps edges into the kit's buffers rang the
  buffers' outputs above vddl, and ready, with no load, overshot. Fix: 200 ps bridge edges and a
  load on ready (regulator, tt).

- **por_n held low from time zero left the flops unknown in the logic bench.** With por_n at 0
  from the bench's first instant, Icarus saw no falling edge of the reset (en & por_n) and the
  flops stayed x through power-up: 7 failures, all from the first calibration (`make logic`). In
  silicon the reset is a level; the bench now drives por_n from x to 0 at 5 ns, as vddl's reset
  asserts while the supply comes up, and en from x to 0 at 10 ns: failures = 0.

## Power-on reset (por)

- **Level too soft and too wide on rhigh.** The first level, an lv PMOS of 0.3u/9u with its gate
  at vss against 1 MOhm of rhigh, read by an inverter, released on a 1 ms ramp at 0.77 V at tt,
  lower than the 0.8 V wanted; resized for 0.9 V at tt it released at 0.87 V at slow and 1.06 V
  at fast (`signoff sim signoff/ldo.toml por_blk --corner tt|slow|fast`). Cause: rhigh moves by
  -35% to +39% over the corners (0.64 / 0.97 / 1.35 MOhm for 0.5u x 300u at fast / tt / slow,
  an operating point of each), and the PMOS's current into a resistor rises slowly with vddl, so
  the inverter's trip reads the resistor's spread. Fix: rppd (139 / 152 / 167 kOhm for the same
  size) and the PMOS at about 14 uA a square, near its zero temperature coefficient (a single
  0.15u/10u device at 200 nA gave 0.839 / 0.878 / 0.787 V of V_SG at tt / slow / fast): 0.885 /
  0.901 / 0.875 V.
- **18 nA at ff, 85 C.** The first cut drew 18.1 nA from vddl at fast (an operating point of por
  alone, device by device). Cause: lv NMOS of 0.5 and 1 um length leak ten times what 0.13 um
  does at ff, 85 C (5.5 against 0.5 nA at 0.15 um of width, V_GS 0, V_DS 1.26 V: the kit's
  halo implant raises the threshold of short channels), and the rd switch and d's pull-down were
  at 1 um; d sat 29 mV under vddl, leaving the trigger's 0.13 um PMOS partly on (2.3 nA); the
  long PMOS gates at vss tunnel about 0.27 nA a square micron. Fix: every NMOS that is off once
  released at 0.13 um, the charging stack from six to four 0.15u/10u devices, the trigger's PMOS
  at 0.5 um: 5.6 nA at fast, 0.54 nA at tt, 0.12 nA at slow (por_blk, static current).
- **Released at 0.05 V on a 1 ms ramp at fast.** por_n followed vddl from 0 V at ff, 85 C: below
  the devices' thresholds the leakage of the level's inverter NMOS (0.15u/0.5u) held detb at vss,
  so the charging stack stayed on, and the 2 um discharge diode's leakage lifted d, so the loop
  came up released. Cause: the latch's state below Vt is set by leakage ratios, and those of the
  first cut favoured the released state. Fix: the inverter's NMOS at 0.13 um (a tenth of the
  leakage) against a 0.3 um PMOS, the discharge diode at 0.5 um: the reset state wins from 0 V at
  every corner; por_n at most 0.24 mV while vddl is under 0.8 V at fast (por_blk).
- **The model's operating point at 10 mA not found with por.** With por in ldo, the model
  bench's closed deck at 10 mA failed its operating point (dynamic and true gmin stepping and
  source stepping; the transient fallback is off there), while 0.1 mA converged (`signoff sim
  signoff/ldo.toml model --corner tt`). The same deck without por converged by true gmin
  stepping. Cause: the Schmitt trigger's hysteresis is a fold that the steppings do not cross;
  with its feedback devices weakened to 1 um, or the PMOS one removed, it still failed (the
  deck run by hand). Attempt 1: a .nodeset of the released state inside por's subcircuit: the
  model converged, but the iq bench then stopped at 7 us on a too small step as vddl rose
  through the level (`signoff sim signoff/ldo.toml iq --corner tt`). Attempt 2: no hysteresis,
  a plain inverter on d: gmin stepping converged, but a return of vddl with 100 ns edges after
  0.1 us left d at 0.40 V (tt) to 0.50 V (slow), which the inverter read as released while vddl
  rose: por_n followed vddl to 0.7 to 1.0 of it for some 20 ns before falling, with two rising
  edges at slow and tt (por_blk); neither a reader of d against Vtn plus a diode's drop nor a
  pulse from a 100 ns lagged copy of vddl emptying d cured it at slow, the first also dragging
  its own node 0.6 V below vss at vddl's fall. Fix: the Schmitt trigger kept, and the nodeset of
  por's released state in ldo's body (ip/ldo.spice), which the model's decks take with it: model
  converged (model_noise 0.590% at tt, as before), iq 94.63 uA at tt.
- **A diode to empty por_n stopped the fast run.** An lv NMOS diode from por_n into vddl, to
  empty the charge left on por_n during a loss, stopped the fast run on a too small step as por_n
  released on the first power-up, and at slow left 0.359 of vddl on por_n as vddl returned against
  0.355 without it. Removed: por_n keeps up to 0.36 of vddl (slow, 0.1 us loss, 1 ns edges) for
  the nanosecond before s, which follows vddl through 24 fF, turns the output's NMOS on.
- **The charging stack's inner nodes volts below vss (supplies).** With vddl lost for 0.1, 1 and
  30 us with 10 ns edges, xmc3 saw 8.94 V (vddl to c3) and c3 fell to -7.74 V at tt (`signoff sim
  signoff/ldo.toml supplies --corner tt`, lv_peak_v and node_low_v). Cause: c1 to c3, between
  four 0.15u/10u lv PMOS, are p+ in the n-well with no diode to vss and a few hundredths of a fF,
  so the gates' channel charge set them; a model artefact in part, but nothing held them.
  Attempt 1: one 0.15u/40u device, gate on detb as before (por_blk unchanged within 0.01 V and
  0.1 us; 0.875 / 0.885 / 0.901 V level at fast / tt / slow): the stack's nodes were gone, and
  the supplies run (tt / slow / fast) showed two more of por's own: the trigger's sp, p+ between
  xsp1, xsp2 and xsp3, followed the n-well down as vddl fell, to -0.72 V at tt and fast (d to sp
  1.43 V at fast); and d fell 47 mV under vss at fast as the level tripped just after vddl's
  return, vddl to d 1.307 V: detb turns mc on as it turns mdd off, and the long gate's channel
  charge, some 40% of 36 fC, lands on d with mdd already off. Fix: mc always on (gate at vss),
  mdd holding d against its 0.1 uA while the level is low, so no gate of it moves as the level
  trips; 24 fF of cap_cmim from sp to vss. The release then no longer waits for mc's slow turn-on
  on a 1 ms ramp, which had added 6 to 11 mV to the level: rd from 600 to 592 um. por_blk
  (by hand, the same deck and models; signoff sim refuses por_blk at any corner because its deck
  never uses {vdd}), tt / slow / fast: level 0.882 / 0.895 / 0.876 V, first power-up 1.37 / 2.07 /
  0.89 us, losses 1.67 to 1.77 / 2.02 to 2.30 / 1.38 to 1.44 us, one edge each, static current
  0.55 / 0.12 / 5.62 nA. Supplies (`signoff sim signoff/ldo.toml supplies --corner
  tt,slow,fast`): por's highest pair 1.222 / 1.164 / 1.280 V (xsp2, d to s) and lowest net
  -0.035 / -0.037 / -0.035 V (s), read from a copy of the run that lists every pair and net.
  The bench's figures are now set outside por and still over their limits: lv_peak_v 1.706 /
  1.722 / 1.680 V on dshift's xmpu (vddl to n, also xmpy ok to n), node_low_v -0.776 V (bias np,
  tt), -0.596 V (dshift n, slow), -1.049 V (bias np, fast): n as vddl returns after the 30 us
  loss, np as VIN is removed; also under -0.3 V in that copy: bias csr and rd, ea's a1, a2, e, fl
  and xs. ready_after_vddl_mv 0.629 / 6.081 / 0.614,
  ready_after_brownout_mv 0.679 / 0.605 / 0.697.

## Power good (pgood, divider, cal_ctrl)

- **ready said "calibration done", not "VOUT in band".** ready rose at 54.05 us with VOUT at
  -1 mV, 1.1 to 2.2 us before VOUT entered its 1% band, and stayed high through the VIN dip to
  1.3 V at 10 mA with VOUT at 1.096 V (tt) or 1.030 V (slow) (regulator, every corner, before
  this change). Fix: ready = calibrated AND pg. pg compares a second divider tap, a quarter unit
  above fb, with vref; cal_ctrl takes it through two flops and moves ready only in the done
  state, after 2 low or 4 high samples in a row. Regulator, schematic, tt / slow / fast: VOUT
  1.2 V less 0.62 / 0.51 / 0.75 mV at ready's first rise, ready_us 31.0 / 31.0 / 30.0, ready's
  lowest level over the scored steps 1.00 vddl at all three (pg falls for 257 / 528 / 251 ns at
  edge A and 456 / 558 / 389 ns at edge B, rejected; read from copies of these runs with pg's
  crossings measured, outside the project), ready falls 3.91 / 3.82 / 3.95 us after
  VOUT first falls below 1.164 V in the dip and rises 5.63 / 4.49 / 5.69 us after VOUT's last
  return above it; ok stays high in the dip (lowest 1.200 / 1.140 / 1.260 V) and the code is 31
  before and after it. VOUT's level in the dip is 1.096 / 1.030 / 1.123 V, below the falling
  trip at every corner. At fast VOUT's first crossing is the line-step dip at 220.1 us, as VIN
  starts to fall, not the dropout at 221 us; the row measures from the first.
- **Mirror ratio 3.1 instead of 2.** The pgood tail, an lv NMOS 8u x 2u under a 4u x 2u diode,
  drew 1.64 uA for 0.52 uA (pgood_blk, tt: 1.79 uA from vddl in band where 1.15 was estimated).
  Cause: in weak inversion the lv NMOS's current per um rises with the finger width (at the same
  V_GS: 92 nA/um at 1u, 102 at 2u, 130 at 4u, 183 at 8u; a development deck outside the
  project, tt). Fix: every device of the tail's mirror in 1u fingers (ng).
- **Hysteresis and current too large in the first cut.** Tail 1 uA, second-stage sink 0.5 uA and
  a switched sink of 1/8 of the tail gave 20 to 25 mV of hysteresis at vout (rising trip 98.7 to
  99.2%, too near the regulated 1.2 V) and 3.95 uA at fast (pgood_blk, tt and fast). With no
  switched sink at all the trips were 97.08 / 97.10% (tt), so all of it came from that sink, more
  than the weak-inversion estimate. Attempt: tail 0.75 uA, sink 0.25 uA, switched sink 1u x 4u:
  19.3 mV (tt). Fix: switched sink 1u x 6u: 14.6 / 17.1 / 13.3 mV, 1.88 / 1.31 / 2.78 uA
  (pgood_blk, tt / slow / fast).
- **Gate on pgt over 20 fF.** The pair at 4u x 2u loaded pgt with 22 fF (tt) to 25 fF (fast).
  Fix: 3u x 2u, 15 to 18 fF (pgood_blk).
- **pgood's first-stage nodes below vss at run's rise.** At fast, o1 and cs went to -37 mV as run
  rose at 54.0 us, 1.297 V from vddl across the mirror PMOS (a copy of the regulator run at fast
  with the lv probes restricted to pgood's devices, outside the project). Cause: calsw's
  switch-over of fb from vref to the tap (then at 0 V) dips vref by 70 mV for about a ns, and
  m2's channel (its gate on vref, pgt at 0 V so o1 and cs sit at vss) carries the dip into both
  nodes. Attempt: 37 fF on cs: o1 still -33 mV. Fix: m2's gate fed from vref through 100 kOhm
  of rhigh onto 0.2 pF: pgood's highest stress 1.260 V (vddl itself) at fast, 1.152 slow,
  1.221 tt (same copies). The dip on vref itself is calsw's and is left to it.
- **Loop bench's operating point failed at 10 mA with pgood in.** "Timestep too small" in the op
  and in the transient fallback (loop, tt, 10 mA). Fix: a nodeset of pgood in band (pg at
  vddl, its second stage low). Loop, schematic: tt 0.1 mA PM 55.3 deg / GM 14.7 dB (55.7 / 14.9
  before), 10 mA 59.5 / 27.2 (59.8 / 27.5); slow 60.1 / 16.8 and 59.0 / 29.6; fast 48.4 / 12.0
  and 57.6 / 24.9. The small loss is most likely pgt's 21 fF a quarter unit above fb
  (not run apart).
- **No upper trip.** A release from 10 mA to 14 uA took VOUT to 1.286 V at fast with ready high
  throughout (design review, D2). Fix: pg a window. A second pair of the same size, inputs
  crossed, compares the divider's tap pgh (a quarter unit below fb, 0.4844 of vout) with vref,
  and either side out of band pulls yb up; each side has its own switched hysteresis sink.
  pgood_blk, tt: trips 97.20 / 98.42% under and 102.99 / 101.68% over (rising / falling back),
  2.87 uA worst (budget 3).
- **The window's second output over vddl.** With both pairs in, regulator at fast: lv_stress
  1.296 V, set by o2 37 mV over vddl at 54.006 us, as run rose. Cause: calsw's switch-over of fb
  lifts the tap to 0.46 V, and pgh to 0.44 V, for a few ns with VOUT at 5 mV; pgh's rise reaches
  o2, then at vddl (pgh under vref), through m2u's gate-drain capacitance (copies of the run
  measuring o2, pgh and the tap, outside the project). Attempt 1: 14 fF on o1 and o2: 1.2907 V,
  but ready_dip_fall at fast went from 3.96 to 4.96 us (limit 5): in that row pg must fall before
  the clock edge at 221 us, and o1's added load moved it past. Attempt 2: the yb switch of each
  hysteresis sink below its sink, m5 and m5u at 0.5u: 1.301 V, worse (most likely as o2
  lost half of m5u's gate capacitance; not run apart); with the switches below the sinks pg's rising edge on the slow ramp also grew from
  35 to 180 ns at tt (pgood_blk). Fix: 14 fF on o2 alone, o1 bare, the switches back above the
  sinks (regulator, fast).

- **The one-hot sequencer never left its unknown state under d_cosim.** After the sequencer
  became one-hot (shutdown at fast, below), the regulator bench at tt calibrated nothing: run
  never rose, the code stayed 0 (`.ci/run` on a clean clone, and `signoff sim signoff/ldo.toml
  regulator --corner tt --samples 0`; the logic bench had passed). Cause: en is low from time
  zero with the clock gated, so no edge of en or of the clock resets the flops in simulation; they
  start unknown, ok rose before the second gated edge, so the !ok branch never cleared them, and
  the one-hot next-state logic carried the unknown for ever (the enum sequencer before it fell
  into its default branch). In silicon the reset is a level and this cannot happen. Attempt: the
  en synchroniser on the free clock: it worked (regulator tt met), but the flow then built a
  second clock tree with five delay buffers, all toggling in power-down (95 cells). Fix: the
  sequencer as a case on its five flops whose default, unknown patterns included, returns to
  wait: regulator tt met (ready 29.0 us), the logic bench 0 failures; 95 cells, no clock cell
  added.

## Drawn core (ea, layout/ea.tcl)

- **rppd read as no device.** LVS of the first drawing found no resistor in the layout: Magic
  writes rppd without EXTBlock (111/0), and the body is PolyRes (128/0), not GatPoly
  (`signoff extract signoff/ea.toml ea`). Fix: layout/extblock.py adds EXTBlock 0.18 um round the
  body and both heads of every rppd cell, as Magic's own rule does for rsil; the resistors are
  drawn with guard 0 inside a ring of their own, so EXTBlock keeps its 0.31 um from that ring's
  pSD (EXTB.c).
- **ThickGateOx too thin at the hv rings.** The kit's hv guard rings get a thick-oxide frame under
  0.86 um wide where no device's own oxide joins it (TGO.f, 2 places; `signoff run
  signoff/ea.toml --only drc`). Fix: one MASKHINTS_THKOX rectangle over each hv group.
- **Metal3 under its least area.** A track with one drop and its spine at the same x is a
  0.3 um square (M3.d, 3 places, same run). Fix: tracks at least 0.6 um long.
- **Metal1 under its least area on the keepers.** The kit's generator gives a 0.3 um finger a
  0.3 x 0.21 um Metal1 pad on each contact, 0.063 um2 (M1.d, 6 places on XAK1-3; `signoff run
  signoff/ea.toml`). Fix: a 0.5 x 0.21 um pad, widened away from the gate, on each source and
  drain contact of a finger under 0.43 um.
- **Wiring of the first floorplan.** With every spine in one bus right of the rows, the tracks ran
  up to 100 um: 165 fF on v1, 99 fF on vd, 122 fF on g, and ea_loop's phase margin fell from
  57.5 deg (extracted, wiring removed) to 55.7 deg at tt. Removing one net's wiring at a time
  (fast, 0.1 mA, regulator loop bench, a copy outside the project) showed vd the most sensitive,
  about 1 deg a 100 fF, then fb, n3d, n4d, d2 and g. Fix: each spine near its pins' mean x, the
  caps under the rows with their spines over them: v1 109 fF, vd 60 fF, g 75 fF; ea_loop
  56.4 deg at tt (`signoff sim signoff/ea.toml ea_loop --corner tt`, extracted).
- **ea_blk held g at vin.** ea_blk's operating point had VOUT at 0 V (`signoff sim
  signoff/ldo.toml ea_blk --corner tt`, schematic): it ties nb to 0 V, which removes the
  overshoot catch's threshold sink, and the catch then holds g at vin. ea_loop, ea's own bench,
  feeds nb from a bench diode of one unit; ea_blk is left as it was.

## Benches

- **Loop broken by an inductor read 43 dB at 10 Hz instead of 101 dB.** A 1 H / 1 F break passes
  the loop at 10 Hz when the loop gain is 10^5: the return current through 63 Ohm into 1 F is not
  negligible. The project's loop bench uses double injection (Tian) with no element in the loop;
  the development deck's break was raised to 1 GH / 1 MF for a cross-check.
- **Loop bench operating point failed at slow, 10 mA.** The op fell into a state with g at vin
  (the latches and start-up have several DC solutions). Fix: a nodeset of g from the pass
  device's V_SG at the load, g = vdd - 0.65 - 45 iload, and a reset before the .ac runs so that
  their operating point is the circuit's own (loop, slow).
- **Ramp bench stopped with "timestep too small" (mismatch sample 2).** At 689.8 us of the ramp,
  with maximum step 50 ns. Fix: the bench's maximum step to 20 ns, the run shortened to 1.1 ms
  with VOUT read at 1.05 ms (ramp, tt; the mismatch run's result is in the README).

- **Loop bench's operating point failed on a reordered netlist.** After the comparator's lines
  were regrouped (same devices, another order) the loop bench at tt, 0.1 mA stopped with
  "timestep too small" in its transient operating point; in the original order it passed
  (55.6 deg, 14.9 dB). The comparator keeps its original order with the added loads after it.
  The bench's operating point rests on its nodeset and is fragile.
- **Mismatch run after the added devices.** vout_trimmed_mismatch went from 0.14-1.24 mV to
  0.20-2.00 mV (tt, 10 samples). The new devices shift the fixed-seed draws: the old circuit
  with one dummy lv PMOS at the high clamp's place gave the same vout_err_mv as the new one in
  6 samples to 1 uV; in the other 4 the trim's last decision differs, 2 closer to 1.2 V and 2
  further. One code step moved VOUT by 1.18-1.22 mV in those runs, twice the bench's
  lsb_vout_mv (0.6), so offset_untrimmed_mv prints half the untrimmed offset.

- **Loop bench operating point failed at 10 mA, tt, after the v1 high clamp.** ngspice's gmin
  and source stepping and its transient operating point all failed ("timestep too small"); the
  same deck converged with the clamp removed, and a reordering of the comparator's lines had
  already broken tt at 0.1 mA once. Fix: `.option rshunt=1e12` in the loop bench (1 TOhm from
  every node to ground, a pA at most): every corner and load converges; the margins were the same
  as the runs that had converged without it to 0.1 deg (loop, tt).
- **Loop, noise and psrr benches printed vout_op_v from an operating point taken before their
  reset.** Fix: the figure is read after the analysis from the pass device's own operating-point
  values (VIN less its V_SD, less 0.5 Ohm times its current), so it is the analysis's own point.
- **Small-signal benches took their operating point from the transient fallback.** At slow,
  loop, noise, psrr, dropout and ea_loop reached their operating point only by ngspice's
  transient op after gmin and source stepping failed (design review, D3); their check held VOUT
  within 60 mV only. Fix: each deck turns the fallback off (optran with a zero step), so a point
  that does not converge is an error and voids the run; nodesets on the logic's levels, the
  shifters' latches (x, xb, okh, nr), calsw's sel, the comparator's latch and pgood in band,
  besides the loop's own nets; rshunt 1e12 in all but dropout; and each voids its figures unless
  VOUT is within 1% and run_h, ok_h and sel are within 5% of vin. Convergence with nodesets
  is fragile: in development decks of the loop at slow (outside the project) the same
  nodesets with pb 4 mV off its settled value failed, and with every top-level net at its
  settled value but the logic's levels left free also failed; ea_loop at slow failed with v1
  and vd at 0.43 V and converged at 0.45 V; the loop at slow with no load failed with v1 and vd
  at 0.40 V and converged at 0.42 V, after the window's last change; dropout's transient stopped
  with "timestep too small" at slow and tt with rshunt, so it has none, and its g at 1.05 V under
  vin. A netlist change can break convergence again; the run then fails loudly. The model
  bench's closed loop at 0.1 mA took the same fallback at slow; with it off and the same
  nodesets it converges, and its phase margin reads 57.842 deg against 57.840 from the transient
  op (model, slow, the same netlist).

- **Enable bench stopped in the calibration at tt, 1 mA.** "Timestep too small" at 31.005 us, 5 ns
  after a clock edge, with the maximum step at 20 ns; 0 and 0.1 mA ran (`signoff sim
  signoff/ldo.toml enable --corner tt --at iload=1m`). Fix: the maximum step to 10 ns; where both
  ran (fast at 0, 0.1 and 1 mA, tt at 0 and 0.1 mA) the peaks agree to 0.1 mV.

- **The small-signal benches' operating points failed once power-down joined the merged
  circuit.** With the transient fallback off, loop at tt (0.1 mA and no load), noise and psrr at
  tt, dropout at slow and the model bench's closed deck at tt, 10 mA stopped with "the operating
  point could not be simulated"; curves (tt) failed in its transient op too. Cause: the bias's
  power-down switches and their inverter are new nodes with no hint, and with the discharge
  device on vout (missing from the loop bench's own list of blocks until then) the op no longer
  found the running state. Fix: a nodeset of the bias running (pb at vdd - 0.9 V, nb 0.78 V, cb
  1.17 V, its inverter's output and the start-up node x at vss, the flag's a and e at vin, from an
  op of the converged tt, 10 mA loop deck) in every small-signal deck and the model's, the
  discharge device in the loop bench, and curves given the other benches' nodesets: every corner
  and load converges (`signoff sim signoff/ldo.toml loop|noise|psrr|dropout --corner
  tt,slow,fast`, `model --corner tt|slow|fast`, `curves --corner tt`). Nodesets remain this
  project's weak point: each new node with two states needs its hint.

- **linestep and release reach their first operating point by ngspice's transient fallback.**
  signoff notes it in CI's run; their figures are read after 15 to 30 us of transient and voided
  when VOUT is not within 12 mV of 1.2 V with the load in place. Attempt: the small-signal
  benches' nodesets for each copy of the regulator in these decks: release still fell back at tt
  and slow, and linestep at fast then failed in its transient op too (`signoff sim
  signoff/ldo.toml linestep|release --corner tt,slow,fast`, a change not kept). Left open.

- **linestep and release from a converged operating point (design review, L5).** The fallback
  above had three causes, each found on copies of the two decks that run the operating point
  alone with the fallback off (`optran 1 1 1 0 10u 0`). (1) benches/statics.inc hangs kit gates on
  cmpout, ok and pg, which no copy drives in these decks (each copy's outputs are named apart):
  nets of gates alone, with no DC path. With every other hint right, release failed at slow; they
  now hang on the first copy's outputs, and each other copy gets the same gates. (2) g's hint: the
  pass device's V_SG at the load is 1.26 / 0.73 / 0.68 V at slow (10 mA, 0.1 mA, none; VIN 1.6
  V), 1.17 / 0.62 / 0.57 V at tt and 1.08 / 0.49 / 0.44 V at fast. A hint that leaves the pass
  device short of its load fails: tt's values failed at slow with every other hint right. Hints
  at the slow corner's V_SG, which overdrive it by up to 0.25 V elsewhere, converged at every
  corner. (3) The leakage-held nodes (the shifters' vddl detector ns, the bias start-up's xu and
  xu2) taken from the transient fallback's state were 0.1 to 0.25 V off their settled values
  (they settle at fA): release then failed at tt and fast; at their settled values (vin - 0.17,
  vin - 0.09, 0.9 V) it converged everywhere. Even from good hints the direct solution takes 43
  to 252 iterations (linestep; release 49 to 91), past ngspice's 100, and the gmin and source
  stepping that follow fail; with every node set to its converged value it still took 69 at
  slow, the devices' own step limits from their initial state. Both decks set itl1 = 1000. The
  count moves by hundreds with a hint a few tens of mV apart (linestep at slow, before the
  power-on reset: 94 with the settled leakage hints, 215 with the fallback's, 447 without), so
  a new node with two states needs its hint. Each bench voids its figures (peaks 99, lows -99)
  unless every copy starts within 12 mV of 1.2 V with en_h, run_h, ok_h and calsw's sel within
  5% of vin and the logic's static inputs within 5% of their rails. `signoff sim
  signoff/ldo.toml linestep|release --corner tt,slow,fast`: no gmin stepping, source stepping or
  transient operating point in any log; the start within 0.39 to 0.74 mV of 1.2 V.

- **linestep and release with the VIN feed and the anti-windup: one copy a run.** With ea's new
  nodes the three-copy linestep deck failed its operating point at tt (hints on every new node),
  and with hints on none at fast; release failed at slow (`signoff sim signoff/ldo.toml
  linestep|release --corner tt,slow,fast`, ea extracted). Each deck now holds one regulator, its
  load a parameter that the rows sweep (at = rl or iref_after), so each run solves one copy: it is
  also quicker, about 3 minutes a run. Which of ea's nodes get a hint decides convergence: copies
  of the failing runs' operating point alone at tt, slow (10 mA, 0.1 mA) and fast (no load), each
  with the anti-windup's logic hinted and one group of the rest added, found the feed's analog
  nodes and the fb comparator's breaking tt and slow, and the g detector's (gc, gd, gm) needed at
  fast with no load; rshunt = 1e12, itl1 = 100, 300 or 3000, noopiter, gminsteps = 50 and
  reltol = 1e-3 each failed there. The decks hint the anti-windup's logic and the g detector
  only: 9 of 9 linestep and 6 of 6 release runs converge on the extracted ea.

- **The planted relay is not caught (design review, L3).** The fault catch_into_g returns the
  overshoot catch's output into g (through the pull-up's diode and mirror) as before the light-load
  repair, for the ring rows to catch. With it the enable run rings by 0 mV at every corner at no load,
  0.1 and 1 mA (the enable deck on a patched copy, `signoff sim` at tt, slow and fast, ea extracted), and the catch's old path itself (XO3 4u from od2 into a 2u diode, XO4 24u
  into g, in place of XOS; schematic) rings by 0 mV at every corner and load. Enable peaks with
  the old path: 1.203 to 1.221 V. Cm1 at 12.2 pF and the feed's and pull-up's changes since have
  taken the relay away at these loads; the fault stays in as a listed miss on signoff/pending.

## Model (model/)

- **The bare three-node loop read 10 degrees too much phase margin.** The node equations at v1, g
  and vout alone, with values from the tt run of the model bench, gave 65.6 / 64.5 deg at 0.1 /
  10 mA against the loop bench's 54.9 / 56.2 deg (a development run of model/loop.py, not kept).
  Cause: two poles and a path of this circuit are not in the reference's three nodes: the
  mirror's diode vd (5.4 MHz at tt, 6 deg at 0.1 mA), the divider's tap against fb's capacitance
  (9.7 MHz, 4.5 deg), and fb's path to g through vd and stage 2's sink (44 uS, more than gm2's
  31 uS). Fix: all three added to the equations; the model now reads 55.1 / 56.3 deg at tt and is
  within about 1 deg of the loop bench at every corner (doc/design.md, "The model").

## Logic's flow (flow/)

- **The kit's KLayout deck counted 15 density markers on the routed block.** Its global density
  and coverage rules (Activ, GatPoly and the metals over 800 um windows) hold a whole chip with
  its fill; a 104 by 106 um block with no Activ or GatPoly fill meets none of them (`make flow`
  with the deck as installed, one-off run). Not a fault of the block: flow/run.sh runs the deck
  with its own densityRules switch off, and the README and doc/design.md say so.

## Power-down (bias, discharge, cal_ctrl, shutdown bench)

- **Start-up pull-up node below vss at disable.** With the power-down switch xpu0 at the top of
  the pull-up stack (vin to xu0), en falling at 10 mA took xu to -9.3 V at tt (row node_low;
  regulator bench, schematic, `signoff sim signoff/ldo.toml regulator --corner tt --samples 0`).
  Cause: xu and xu0 floated between off devices and nb's fall pulled them down through the long
  pull-ups' gates. xpu0 moved to the stack's foot (xu and xu2 then sit at vin through the on
  pull-ups): xu at -1.35 V, from nb pulled to vss in about a nanosecond, whose fall drew the
  pull-ups' channel charge out of xu (a copy of the tt run that wrote xu's waveform). Fix: xdnb
  weak (0.3u/8u), so nb falls in some 100 ns: xu stays above vss.
- **hy and bd below vss.** Next lowest at tt: the hysteresis node hy at -0.347 V (free once ok_h
  falls, then pulled down by nb's fall), then bd at -0.210 V; at fast bd reached -0.321 V at
  en's rise, where pb falls from vin and couples into bd through xmc's overlap (a copy of the
  fast run). Fix: hy and bd held at vss by enb, and 24 fF of cap_cmim on bd. Regulator bench at
  fast afterwards: node_low -0.247 V (the replica tail's csr), ready 28.0 us.
- **dshift's lv node past 1.3 V at disable.** With a at vss through a 0.5u/0.45u switch, ok_h
  fell in about a nanosecond at en's fall and kicked dshift's node n to -0.042 V through the
  input's gate overlap: lv_stress 1.302 V at fast (vddl to n of xmpu). Fix: ok_h's pull-down
  xl3n at l = 1 um: lv_stress 1.291 V at fast.
- **Kit flops stopped the shutdown bench.** The logic as the kit's transistor cells stopped on
  a too small step (2.5e-20 s) at clock edges where flops toggled, with the project's options
  (gear, reltol 1e-4), also with the logic alone on an ideal supply and with the clock gate
  replaced by a buffer; one flop toggling alone ran. trap, rshunt, cshunt, gmin, maxord, itl4
  and a 100 pF decoupling of vddl did not help; chgtol=1e-16 did (in that deck only). With the
  transistor logic calibrating, a 105 us run at tt had not finished after 25 minutes, so the
  shutdown bench holds en low from power-up (no flop toggles; 8.7 minutes at tt) and the
  discharge, which needs no supply current from the logic, has its own bench with the d_cosim
  logic.

## Missed rows: recorded attempts

### lv_stress at slow and fast (regulator.lv_peak_v <= 1.3 V)

Before: tt 1.290 V met (t0b over vddl); slow 1.319 V (v1 with VDDL absent); fast 1.354 V (the
comparator's xo1 below vss) (`signoff run signoff/ldo.toml`, 2026-12-25, schematic).

1. ea: the v1 high clamp and S2 to vss; 24 fF on the DAC's complements; comparator 30 fF on
   clkb, 10 fF on xo and on q, qb. Slow 1.237 V, met (the logic's ready buffer); fast 1.338 V,
   the comparator's p2 at -0.078 V and xo at -0.07 V (regulator copies, slow and fast).
2. Comparator as in its entry above (slower clock edges, p held until the tail is on, 24 fF on
   xo, q, qb, 54 fF on clkb). Regulator, schematic: tt 1.264 V, slow 1.237 V, fast 1.306 V,
   not met. Set at tt and fast by lshift's lv inverter output ab, which overshoots vddl as run
   rises (0 V to ab 1.306 V at 54.004 us) and falls under vss as run falls; at slow by the
   logic's ready buffer. The worst pair inside ea, comparator and trimdac: 1.244 V at tt (a DAC
   bit from the logic's buffers), 1.226 V at slow (cmpclk at the clock inverter), 1.289 V at
   fast (xo at reset) (`signoff sim signoff/ldo.toml regulator --corner tt|slow|fast`).
3. A copy with 14 fF of cap_cmim on lshift's ab: fast 1.290 V, met, set by the logic's ready
   buffer (0 V to ready, 250.005 us). Taken into lshift, with Cm1 and Cm2 enlarged (Loop, above):
   fast 1.291 V, slow 1.237 V (`signoff sim signoff/ldo.toml regulator --corner fast|slow`). Met.

### vout_peak_dip (regulator.vout_peak_dip_v <= 1.26 V, project row)

VOUT's peak after the regulator bench's VIN dip to 1.3 V and back (1 us edges, 10 mA) was 1.457 V
at fast, 1.362 V at tt and 1.305 V at slow (regulator, schematic, before any attempt). In the dip the
loop saturates: v1 sits on its low clamp (0.13 V at fast, 250 mV below its operating point), the
class-AB boost pulls g to vss, and the pass device is in triode with V_SG about 1.3 V. When VIN
returns, VOUT follows VIN (charging 90 pF at 0.9 V/us takes only 80 uA more than the load) until
the loop has lifted g by VIN's rise plus the 0.12 V by which V_SG must fall to put the pass device
back in saturation; v1 has to climb 250 mV before stage 2 pulls g up at all. A clamp on V_SG alone
does not help: any V_SG whose saturation current exceeds the load lets VOUT track VIN. Runs below:
the dip bench of the attempts (a copy of the regulator's dip with static controls and 120 Ohm, at
fast, schematic; a development deck, not kept) and the regulator bench.

- Attempt 1, an engaged v1 clamp: the low clamp's follower current, mirrored against 1 uA, raised
  the clamp's replica current by 3 uA while it flowed, so that v1 waited about 60 mV below its
  operating point in dropout and the boost was off. Regulator fast 1.305 V (from 1.457). Rejected:
  at 60 mV the follower still carries about 0.6 uA at the operating point, and the loop bench at
  fast found the engaged state as its operating point (VOUT 1.170 V, DC loop gain 74 dB instead of
  99 dB); with 1 or 2 uA more the clamp never engaged in the dip (dip bench 1.31 V).
- Attempt 2, an overshoot catch: a second lv pair on fb and ref whose ref-side current above a
  threshold is mirrored into g. As a comparator (its output switching an hv PMOS of 40 uA) it fired
  at 1.256 V and rang between 1.11 and 1.27 V; as a proportional path (threshold 0.55 of its tail,
  gain 48) with attempt 1, 1.250 V at fast in the regulator bench, but with a threshold 7 mV from
  balance it acted at the operating point (loop bench: VOUT 1.170 V), and at 0.525 it held VOUT at
  1.05 V. At a threshold of 0.6 (14 mV at fb, 4.5 sigma of its pair) it is off at the operating
  point (loop bench at fast: PM 48.2 deg, GM 12.0 dB, 98.9 dB, VOUT 1.2007 V): dip bench 1.314 V.
- Attempt 3, the boost released while v1 is on its clamp (the follower's current mirrored against
  0.25 uA pulls the boost's gate node to vss), with the catch at 0.6: dip bench 1.300 V; regulator
  fast 1.303 V, tt 1.272 V, slow 1.250 V. The boost alone gave 1.422 V in the dip bench. What is
  left: during the return v1 climbs back through the boost's trigger, so the boost turns on again
  while VOUT is above 1.2 V, and g starts from vss.

Kept: attempt 3, with the catch's threshold later made a mirror ratio (Loop, above). After the
compensation change for the extracted core (Cm1 8.4 pF, Cm2 6.3 pF, feedforward 40u) the peak rose
again: 1.306 V tt, 1.285 V slow, 1.335 V fast (`signoff run signoff/ldo.toml`, CI, ea extracted).
The row stays open on signoff/pending; its best figure at fast is 1.303 V (attempt 3, before the
compensation change).
- A fourth run, the boost also released while the catch acts (an hv NMOS from the catch's diode node
  to the boost's gate node): regulator fast 1.304 V, no better; not kept.

- Attempt 5, the light-load repair (Loop, above): the catch now sinks from VOUT and no longer
  sources into g, Cm1 is 12.2 pF, and the pull-up boost lifts g once v1 is 50 mV high. In the dip
  v1 sits on its clamp, so the pull-up waits for it as stage 2 did: 1.385 V tt, 1.325 V slow,
  1.471 V fast (`signoff sim signoff/ldo.toml regulator --corner tt|slow|fast`, ea extracted).
  Kept, for the light-load rows; the catch into g was what had held the peak near 1.3 V.
- Attempt 6, the catch also driving the pull-up (an hv NMOS from the catch's diode node od2 to
  the pull-up's node u, times 2 or 4 of the catch's current, so that the catch's excess above the
  pull-up's threshold lifts g 16 times over): regulator fast 1.392 V (x2), 1.372 V (x4), on the
  schematic (a copy of the project with the device added), enable into 30 uA at fast without a
  ring. Not kept: it brings back a path from fb into g, the relay's half, and does not reach the
  limit.

- The repair of this row is the VIN-slope feed and the dropout anti-windup (doc/design.md, Line
  steps and dropout), each tried first on a development dip bench (the regulator's dip alone: VIN
  from vdd to 1.3 V and back with 1 us edges at 10 mA, static controls, schematic, not kept):
  - Attempt 7, the anti-windup holding v1 at vd alone: fast 1.29 V; VOUT in the dip fell further,
    since the hold by itself left stage 2's mirror driving g.
  - Attempt 8, the hold plus a lift of vd: 1.261 V at fast.
  - Attempt 9, a lift of v1 by 16 uA to the pull-up's trigger while armed: 1.221 V at fast, but
    with the feed still a capacitor into the class-AB node it lagged VIN by about 170 ns.
  - Attempt 10, a kick capacitor from aw to u as the anti-windup lets go: 1.286 V; removed.
  - A PMOS gate on g for the g-near-vss detector stopped every small-signal bench's operating point
    from converging; an hv load diode in the detector never armed it (dip 1.42 V); a 4 uA sense
    current made the op fail at slow. The detector reads n4d, stage 2's sink cascode node, with an
    lv pair and 1 uA pull-ups.
  - Kept: the feed as a current (a capacitor into a stacked diode, mirrored class-AB into g) with
    the anti-windup holding v1, lifting it by 8 uA and cutting stage 2's mirror and the pull-up:
    dip bench 1.208 V tt, 1.208 V slow, 1.229 V fast, VOUT at VIN 1.3 V 1.11 / 1.08 / 1.11 V
    (schematic). The regulator's figures, ea extracted, are in the README from CI's run.

### phase_margin at fast, 0.1 mA, on the extracted core (loop.pm_deg >= 45 deg)

The loop bench with ea extracted (`signoff sim signoff/ldo.toml loop --corner C`, view: extracted
ea, the other blocks schematic), 0.1 / 10 mA: fast 43.85 deg / 10.72 dB and 55.67 / 23.76, tt
51.30 / 13.44 and 57.78 / 26.18, slow 56.47 / 15.71 and 57.23 / 28.72. The schematic had given
fast 48.4 / 12.0 at 0.1 mA. Noise at 10 mA on the same core: 39.99 / 37.91 / 42.25 uVrms at tt /
slow / fast (`signoff sim signoff/ldo.toml noise --corner C`).

Cause: the layout draws no finger wider than 10 um, and the kit's models do not scale one finger
past about 10 um. At the pair's bias (gate 0.6 V, source 1.0 V, drain 0.4 V, tt), an lv PMOS of
one finger carries 0.24 uA per um at 10 um (within 18% of that from 1 to 15 um), 0.68 of it at
20 um and 0.02 at 40 um; with ng set, 0.24 uA per um at every width (a development deck outside
the project). The schematic's pair, two single 40 um fingers, sits at |Vt| 0.505 V where the
drawn 10 um fingers have 0.353 V; at the same tail current the drawn pair's gm is about 109 uS
instead of 100 uS (tt), and the crossover at fast, 0.1 mA moves from 1.20 to 1.27 MHz. The other
wide devices (feedforward 30u, its cascode 50u, the boost sink 40u, the catch's 24u, the tail
20u) move less. Copies of the fast, 0.1 mA loop run outside the project: schematic as committed,
47.86 deg / 11.79 dB; schematic with ng = 4 on the pair and the boost sink, 3 on the feedforward
and the catch's output device, 5 on the feedforward cascode, 2 on the tail, 44.48 / 10.88;
extracted with its wiring capacitance removed, 45.06 / 11.19; extracted, 43.85 / 10.72.

1. Spines near their pins instead of one bus right of the rows (above): the wiring's cost at
   fast, 0.1 mA is now 1.2 deg, and the margin without any wiring would still be 45.06 deg.

2. The schematic given the drawn fingers (ng) and the compensation re-tuned (Loop, above):
   49.4 deg and 13.6 dB at fast, 0.1 mA, extracted (CI); met. The aim of 54 deg is not reached.

### vout_peak_line (linestep.vout_peak_line_v <= 1.26 V, project row)

VIN 1.6 to 2.2 V and back in 1 us at no load, 0.1 and 10 mA. With the light-load repair (Loop,
above), ea extracted: 1.288 V tt (no load, down step), 1.277 V slow (no load, down step), 1.278 V
fast (0.1 mA, down step) (`signoff sim signoff/ldo.toml linestep --corner tt|slow|fast`).
The up step peaks 62 to 76 mV at every load: g lags VIN by 30 mV within 0.1 us of the ramp (Cm2
holds it to VOUT), which at no load, with the pass device in weak inversion, doubles its current;
VOUT has risen 60 mV before stage 2 moves g. The down step is worse: V_SG shrinks, VOUT dips 80 to
100 mV, v1 falls 130 mV, the boost pulls g down, and VOUT overshoots as VIN stops (tt, no load,
1.288 V). During the up ramp the pull-up boost switches on and off at about 2.5 MHz until VIN
stops (a copy of the bench saving g, v1, u at tt, schematic, outside the project).

1. A capacitor from VIN to g, 2 pF (cap_cmim 36u), so that g follows VIN at once, before the
   pull-up: linestep at fast 1.269 V (1.261 V without it), and the loop at fast, no load, 47.1 deg
   and 10.8 dB instead of 51.5 and 11.5 (`signoff sim signoff/ldo.toml linestep|loop --corner
   fast --schematic`, a copy of the project). It helps the up step a little and the down step not
   at all: 2 pF is a third of Cm2 + Cg. Not kept.
2. The pull-up boost (kept for the release): linestep at fast 1.2615 V on the schematic, 1.2756 V
   extracted (the down step at 0.1 mA).
3. The catch's gain at VOUT from 16 to 4, and the catch also driving the pull-up (x4, as attempt 6
   on vout_peak_dip): 1.2615 V each at fast on the schematic (copies). The peak does not come from
   the catch.

4. The catch's pair from 8u/2u to 16u/1u (two fingers), for more transconductance at its 4 uA:
   1.2772 V at tt, no load, down step (1.2795 V before), up steps 1.2655 to 1.2678 V (a copy of
   the merged project, `signoff sim signoff/ldo.toml linestep --corner tt --schematic`). Not kept.
   A copy of that run saving the catch's nodes showed why the catch hardly acts on these peaks:
   at fb 34 mV above ref the 8u/2u pair splits its tail only 38 / 62 % (1.64 and 2.73 uA), its
   gm about half the weak-inversion figure, so the ref side's current barely passes 1.6 times the
   fb side's and od2 creeps up over 300 ns on about 0.1 uA; the sink carried under 0.03 uA at the
   up step's peak (tt, no load, schematic). On edges of 1 us the catch's threshold is nearer
   35 mV at fb (70 mV at VOUT) than 16.
5. The catch's output device XOS at 64 um (gain 64) with the pair as drawn: 1.2797 V, no change
   (same copy and command). Not kept.

After attempt 5 the row stood open with its best figure, 1.2615 V at fast on the schematic
(attempts 2 and 3), every corner missing it drawn; the feed (attempts 6 to 8) answers it.

6. A capacitor straight from VIN into the feed's class-AB node instead of a stacked diode: 1.26 to
   1.29 V (development line bench, a copy of linestep with rshunt, schematic); the node's own
   slew lagged the edge by about 170 ns. Not kept.
7. The feed as kept (1 pF into the stacked diode xs at 2 uA, times 7 into g) with the anti-windup:
   1.237 V tt, 1.254 V slow, 1.229 V fast, lows 1.165 to 1.176 V (the development line bench,
   three copies, schematic). With ea extracted and one copy a run (Benches, above), slow at 0.1
   mA read 1.2616 V: the down step's peak after VIN stops, the feed having pulled g down with it.
8. Cs against that peak, ea extracted (`signoff sim signoff/ldo.toml linestep --corner
   slow,tt,fast --at rl=12000,1e15`): 27.5 um a side 1.2652 V, 26 um 1.2616 V, 24 um 1.2582 V, 22
   um (0.73 pF, about 5 pF at g) 1.2573 V at slow with no load, every corner and load met, lows
   1.151 V and up; kept. The catch's mirror at 1.3:1 and the pull-up at 16 times (vout_low_release,
   below) are in these figures.

### vout_low_release (release.vout_low_release_v >= 1.14 V, project row)

The load released in 1 us from 10 mA to 0.1 mA or none: after its peak VOUT falls to 1.122 V at
fast in CI's run before the feed. Cause (a copy of the release run at fast saving g, v1, u and the
catch's nodes, outside the project): through the 1 us ramp the pass device needs g to climb about
0.5 V, most of it in the last 0.1 us where the pass device is in weak inversion; stage 1
integrates the 15 to 20 mV at fb meanwhile, so v1 winds up to 137 mV over its operating point
before the pull-up lifts g. Cm1 then holds v1 - VOUT, and the stored difference can only go as
VOUT falls: the feedforward XNF, in strong inversion at fast (64 uA, 0.44 mS), sinks some 80 uA
more at that v1, and VOUT falls about as far as v1 had wound up. At tt and slow the pull-up's
trigger, 7 uA from pb, sits nearer the transconductor's own current and the wind-up is smaller.
Runs: `signoff sim signoff/ldo.toml release --corner tt,slow,fast --at iref_after=0.77u
--schematic` on copies of the project, the lowest at tt / slow / fast:

1. The catch's mirror from 1.6:1 to 1.3:1 (XOM 3.2u to 2.6u): 1.1437 / 1.1483 / 1.126 V. Kept.
2. The pull-up's output from 16u to 32u (times 16): 1.1496 / 1.1528 / 1.1336 V. Kept.
3. Its diode from 2u to 1u (times 32): 1.1454 / 1.1232 / 1.1345 V; g is carried past its level at
   slow. Not kept.
4. The output at 64u: 1.1298 / 1.0401 / 1.1403 V, and with the catch at 1.15:1 1.1272 / 1.042 /
   1.1408 V. Not kept: at slow the pull-up overdrives g and VOUT falls 160 mV.
5. A copy of the pull-up's diode current (2u/0.5u into a 2u/1u lv mirror) sinking from v1, so that
   v1 stops winding up once g is lifted: 1.1534 / 1.1587 / 1.1364 V. Not kept: 3 mV at fast for a
   node that needs its own operating-point hint in every deck.
6. The pull-up's threshold from a copy of the transconductor with its gate on vd, times 1.4
   (about 30 mV of v1 at every corner): 1.1812 / 1.1405 / 1.1721 V, peaks up to 1.2565 V, the line
   steps met; but the copy's gate on vd took the loop's gain margin at fast with no load from 11.24
   to 10.61 dB, and at half size (3u/6u over twice the resistor; 10.83 dB) release read 1.1085 V
   at tt and the no-load line step 1.2755 V at slow: a threshold a few mV lower already turns the
   pull-up into the light-load relay, which mismatch alone would reach. At a quarter size the
   loop bench's operating point at slow failed for every hint tried. Not kept.

Kept: 1 and 2, with the feed's Cs at 22 um (vout_peak_line, above): 1.1453 / 1.1514 / 1.1309 V
with ea extracted (`signoff sim signoff/ldo.toml release --corner tt,slow,fast --at
iref_after=0.77u,0`). The row stays open on signoff/pending, best figure at fast 1.1336 V on the
schematic (attempt 2) and 1.1309 V extracted. What a next attempt needs: a pull-up whose trigger
tracks the transconductor without loading vd, or a feedforward whose excess current is limited
above its operating point, with the light-load ring rows rerun over mismatch.

### lv_stress_supplies and node_low_supplies (supplies.lv_peak_v <= 1.3 V, node_low_v >= -0.3 V, project rows)

The supplies bench's first run read 8.94 V across one of por's charging devices and -7.74 V on
its stack's inner node (tt). The repairs, each recorded under its block above: por's stack as one
always-on device and 24 fF on sp (Power-on reset); dshift's pull-up at a quarter of its gate with
14 fF from n to vddl, the bias's ok_h NOR reordered and csr held at vref in power-down (Shifters
and switches, Bias); ea's power-down holds and S1 closed only with run_h and ok_h (Supplies lost).
After them, `signoff sim signoff/ldo.toml supplies --corner tt,slow,fast` (ea extracted):

| figure | tt | slow | fast |
|---|---|---|---|
| lv_peak_v, V | 1.266 (trimdac xsa0) | 1.332 (trimdac xsa1) | 1.291 (ready's buffer) |
| node_low_v, V | -0.288 (run_hb) | -0.323 (run_hb) | -0.258 (ea y) |

Both rows stay open at slow on signoff/pending with these best figures: the trim DAC's unit drains
under their 40 um channels go below vss as the bias collapses in the brown-out, and run_hb, the
run shifter's complement, at VDDL's fall.

### shutdown at fast (shutdown.shutdown_ua <= 1 uA, project row)

The shutdown bench (en low from power-up, VIN, VDDL and the 1 MHz clock present, the logic as
the kit's transistor cells from the flow's final netlist) gives 1.168 uA at fast: 23.5 nA from
VIN and 1144 nA from VDDL; tt 0.054 uA (0.22 nA and 53.5 nA), slow 0.014 uA (0.085 nA and
13.9 nA) (`signoff sim signoff/ldo.toml shutdown --corner tt|slow|fast`, ea extracted, other blocks
schematic). The
gated clock stays below 21 uV in all three. Where the current goes: an operating point of the
fast deck with the clock low and the logic on its own supply (a copy outside the project) puts
1.058 uA in the logic's 137 cells, the leakage of its lv devices at ff and 85 C; the rest of
the transient's VDDL current, about 0.09 uA, is the analog side's and the clock's. The clock gate removes the flops' clock
power, so what is left is static.

Per cell type (a deck outside the project: the flow's netlist alone, each cell through its own
ammeter, ff, 85 C, VDDL 1.26 V, clk, en, ok, pg and cmp low, operating point): 939 nA in all, of
which the 26 flops (sg13g2_dfrbpq_1, held in reset) 489 nA, 18.8 nA each; 22 buf_1 123 nA (5.6
each: 14 port buffers, 8 from placement's fanout and timing repair); 5 clock-tree buf_2 52 nA
(10.4 each); 3 hold delay cells (dlygate4sd3_1) 40 nA (13.2 each); the clock gate 16 nA; the 76
gates and inverters 1 to 9 nA each, 219 nA. With the clock high the flops leak 17.6 nA each.
A flop costs about six small gates, a buffer about two, so the cheap levers come first.

1. Fewer flops (rtl/cal_ctrl.sv): the sequencer one-hot with the wait state as all zeros and
   eq, cmpclk and run as its own flops (Yosys had recoded it one-hot beside separate eq and run
   flops), and no bit counter: the bit on trial is the lowest set bit of code. 20 flops instead
   of 26, the same sequence edge by edge (`make logic`: failures = 0 over 835 calibrations,
   reset_unknowns = 0; the ready_ok fault still gives failures = 4). `make flow`: 98 cells,
   violations 0, setup 9.138 / 9.526 ns, hold 0.344 / 0.115 ns (slow / fast). Per cell type
   deck: 738 nA. Kept; the bench was not run on this netlist alone.
2. No port buffers (DONT_BUFFER_PORTS) and buf_1 in the clock tree (CTS_BUF_LIST), hold still
   repaired to 0.1 ns: 86 cells, but the flops now drive the outputs directly and the repair put
   three more delay cells on t0, t5 and eq, six in all: 670 nA in the deck; hold 0.097 ns at
   fast. Kept but for the hold margin.
3. The hold repair's margin from 0.1 to 0.05 ns (HOLD_SLACK_MARGIN; the SDC's 0.05 ns hold
   uncertainty and the 5% derate stay): the routed design meets it with no delay cell at all,
   worst hold 0.067 ns at fast, 0.221 ns at slow; setup 9.280 / 9.583 ns; violations 0; 80
   cells (20 flops, 5 clock buf_1, 3 fanout buf_1 on the flops' reset, the clock gate, a tie
   cell and 50 gates). Deck: 591 nA, 376 nA of it the flops. Shutdown bench: fast 0.844 uA
   (23.5 nA from VIN, 820 nA from VDDL), met (`signoff sim signoff/ldo.toml shutdown --corner
   fast`, ea extracted, other blocks schematic, 7.5 minutes). tt 0.047 uA (0.20 nA and 46.8 nA,
   8.0 minutes), slow 0.013 uA (0.086 nA and 13.3 nA, 6.7 minutes) (`--corner tt|slow`). The
   flow's rows with it (`signoff sim signoff/ldo.toml flow`): violations 0, setup 9.280 ns, hold
   0.067 ns; the logic's rows 0 and 0; the regulator bench at tt, with the logic through d_cosim
   from the new RTL (`signoff sim signoff/ldo.toml regulator --corner tt --samples 0`): VOUT
   trimmed 0.554 mV, ready 29.0 us, lv_stress 1.253 V, node_low -0.183 V, every row met
   but vout_peak_dip (1.385 V, unchanged).

The bench's time: without `.option chgtol=1e-16` it ran in 3.8 minutes at tt (0.048 uA) and
4.5 at fast (0.848 uA), but at slow it stopped at 3.9 us, as VDDL rises, on a too small step (a
copy of the project; `signoff sim signoff/ldo.toml shutdown --corner tt|fast|slow`), so the
option stays. Without the 20 ns maximum step, fast took 7.3 minutes for the same 0.844 uA: the
step is not what costs.

Met at every corner with 16% to spare at fast, without the logic's supply switched off. What is
left at fast is the flops' leakage in reset (376 nA in the deck), which only a switched supply
would remove.

### discharge at fast (discharge.discharge_us <= 20 us, project row)

At fast and no load VOUT does not settle before en falls (1.0695 V and ready low at 44.5 us): the
light-load relay between ea's overshoot catch and its boost, which ea's own repair addresses. The
bench voids its figure when VOUT is not within 12 mV of 1.2 V with ready high before en falls, so
the row reads 999 at fast; VOUT fell from there to 0.1 V in 0.28 us (tt 0.418 us, slow
0.579 us) (`signoff sim signoff/ldo.toml discharge --corner tt|slow|fast`, ea extracted, other
blocks schematic). No attempt in the discharge path: it is not the cause.
Mended by ea's light-load repair (Loop, above), with nothing changed in the discharge path: on
the merged circuit the row reads 0.30 to 0.59 us at tt, slow and fast (`signoff sim
signoff/ldo.toml discharge --corner tt,slow,fast`, ea extracted, other blocks schematic).

### dshift and bias in the supplies run (supplies.lv_peak_v <= 1.3 V, supplies.node_low_v >= -0.3 V)

Before, with por's fix (Power-on reset, above): lv_peak_v 1.706 / 1.722 / 1.680 V at tt / slow /
fast on dshift's xmpu (vddl to n), node_low_v -0.776 V (bias np, tt), -0.596 V (dshift n, slow),
-1.049 V (bias np, fast); bias csr at -0.420 V and rd also under -0.3 V (`signoff sim
signoff/ldo.toml supplies --corner tt,slow,fast`, and a copy of the tt run that lists every net).

- **dshift's n under vss as vddl returns.** During the 1 and 30 us losses en_h falls, so ok_h
  and a are low and xmn1 is off when vddl comes back in 10 ns. The drain's share of the 0.3u/20u
  pull-up's channel charge, as its channel forms, lands on n, which has only xmn1's drain
  junction: n at -0.52 V, held by that junction, vddl to n 1.706 V (tt). The model's
  quasi-static charge is part of it, but nothing held n. Fix: xmpu at 0.15u/11u (0.52 against
  0.54 uA at tt, an operating point of each), a quarter of the gate and its charge; alone it left
  n at -0.24 V (a copy of lshift, bias and dshift on the bench's edges, outside the project), so
  14 fF of cap_cmim (3u x 3u) from n to vddl, whose 17 fC at vddl's return outweigh the channel's
  share: with less charge than the model's, n is only lifted further toward vddl, never above it.
  shift_blk at tt: ds_tpd_ns 23.4 (y's fall after a, n now charged through the cap by 0.5 uA;
  7.0 before), 0.52 uA from vddl while a is high, ds_float_y_v 0.1 uV (`signoff sim
  signoff/ldo.toml shift_blk --corner tt`).
- **bias np under vss as VIN is removed.** In power-down x is held at vss and n1 at vin, so
  xl3p, at the top of ok_h's NOR, was off and xl4p could pull np down only to a threshold above
  ok_h: np floated at 0.67 V, and its junctions to the vin well took it 1.45 V down with vin, to
  -0.776 V (tt) and -1.049 V (fast). Fix: the two PMOS swapped, x's at the top: on in
  power-down, so np stays at vin down to the last few hundred mV; the same NOR.
- **bias csr under vss as VIN is removed.** csr floated at about 0.7 V in power-down, and pb,
  held at vin, fell with it; through xmc's 16u x 2u gate over its own well, which is csr, it
  took csr to -0.420 V (tt), held there by xprp's drain junction to rd. Attempt 1: an hv NMOS
  holding csr at vss in power-down (gate enb): -0.22 V at the removal, but csr then started
  from 0 V at enable, where pb falls 1.5 V in some 60 ns: -0.50 V (the copy, tt). Attempt 2: a
  second such holder gated by x, to hold csr through the start as well: bias_blk's ok_h rose at
  VIN 0.608 V against 1.228 V (tt): x's fall released csr with a already high, the detector read
  the uncharged csr as a saturated tail, e rose, ok_h rose and its hysteresis kept it. Attempt 3:
  no holder, 160 fF of cap_cmim (10u x 10u) on csr: csr -0.153 V at worst (fast) in the supplies
  run, every bias and dshift net above -0.17 V and every dshift pair under 1.27 V at every
  corner, but bias_blk's ok_h again rose at VIN 0.606 V (tt), by the same race: csr charges
  slower than a rises (6u x 6u left csr at -0.49 V at fast in the copy). Fix: csr held at vref
  in power-down by an hv NMOS on enb (0.5u/0.45u), where xprt, xprp and xmc are all off, so no
  current flows and csr starts at enable from about where it floated before; the switch lets go
  as vin falls under vref plus a threshold, and csr is left at -0.17 / -0.22 / -0.15 V (the copy,
  tt / slow / fast). bias_blk at tt: okh_rise_v 1.229 V, okh_fall_v 1.175 V, iq_bias_ua 4.74,
  startup_release_v 0.604 V, all as before (`signoff sim signoff/ldo.toml bias_blk --corner tt`);
  startup at tt: bias_us 0.982, bias_us_en 1.016 us, okh_ramp_v 1.229 V (0.606 V with the 160 fF).

Afterwards (`signoff sim signoff/ldo.toml supplies --corner tt,slow,fast`), tt / slow / fast:
lv_peak_v 1.524 / 1.415 / 1.539 V, now the trim DAC's switches (t0 to v1; xpa5 at slow) as v1
falls under vss in the brown-out; node_low_v -0.410 V (ea cm1b) / -0.477 V (ea fl) / -0.602 V
(ea xs); ready_after_vddl_mv 0.629 / 6.081 / 0.614, ready_after_brownout_mv 0.679 / 0.605 /
0.697. In a copy of each run that lists every pair and net: bias's and dshift's lowest nets
-0.169 / -0.224 / -0.172 V (csr, csr, bd), dshift's highest pair 1.207 / 1.148 / 1.266 V (vddl
or ok to n, at enable), all of dshift's pairs within vddl. Still under -0.3 V there: ea's cm1b,
fl, e and xs, v1 and the DAC's x0 to x3 (-0.32 V, tt, the brown-out), the logic's output
buffers' inner nets (-0.36 V, slow, at vddl's 10 ns fall) and run_hb (-0.32 V, slow). Above
their supply by more than 0.1 V: the bias's nodes that PMOS hold at vin (enb, n1, xu, xu2 up to
0.38 V, e up to 0.55 V, pb 0.15 V) as vin reaches 0 V at the removal, ok 0.11 to 0.29 V over
vddl during vddl's 10 ns fall, x 0.14 to 0.20 V over vin as it rises at enable, and csr, rd and
bd up to 0.2 V at the run's first point, with vin at 0 V.
  The shutdown bench at fast reads 11.0 uA (10.1 uA from VIN, 0.91 uA from VDDL) with these
  changes and without them (copies of the fast run, the branch's committed bias and dshift
  against the new ones): the rise from the 0.84 uA recorded above is not theirs.
