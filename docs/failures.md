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

## Benches

- **Loop broken by an inductor read 43 dB at 10 Hz instead of 101 dB.** A 1 H / 1 F break passes
  the loop at 10 Hz when the loop gain is 10^5: the return current through 63 Ohm into 1 F is not
  negligible. The project's loop bench uses double injection (Tian) with no element in the loop;
  the development deck's break was raised to 1 GH / 1 MF for a cross-check.
