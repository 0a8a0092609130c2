# cutwater-ldo

A capless, low-noise linear regulator on IHP SG13G2: 1.2 V at up to 10 mA from VIN 1.6 to
2.2 V, with its 100 pF of load capacitance on chip, at most 90 uVrms of output noise
(10 Hz to 100 kHz), and its error amplifier's offset trimmed at every enable by a 6-bit
successive approximation on a StrongARM comparator. The loop is a three-stage nested Miller
with feedforward; the pass device is an sg13_hv PMOS.

```
VIN ─┬─────────────┬──────────────────────────────┬─────────────┐
   [bias]─pb nb cb it ok_h                         │          [pass] sg13_hv PMOS
     │        ┌──────────── ea ────────────────┐   │            │
VREF─┼─[calsw]─ref─▶ stage 1 ─v1─▶ stage 2 ──g──┼───┴──── g ─────┤ (g is a VIN-domain node)
     │    └──fb─▶ lv PMOS pair,   degenerated   │  Cm1: VOUT→v1   ├── VOUT ── load: 100 pF + I
     │   ▲        hv tail, lv    gm2, hv mirror,│  Cm2: VOUT→g    │
     │   │        NMOS mirror    class-AB sink  │  ffwd NMOS sinks VOUT
     │   │          vd   v1 ── v1 low clamp     │              [divider] rppd, fb = VOUT/2
     │   │          │ ▲  ▲
     │   │     [trimdac]◀─ t[5:0]      [comparator] StrongARM (v1, vd) on VDDL
     │   └ run_h ◀─[lshift]◀─ run ─ [cal_ctrl] ◀─ cmp, clk 1 MHz, en, ok ◀─[dshift]◀─ ok_h
```

Blocks, ports and conventions: doc/design.md. One block a file in ip/ (hand-written SPICE
subcircuits), the calibration logic in rtl/cal_ctrl.sv (run in ngspice through d_cosim by
sim/cal_ctrl.spice), the benches in benches/ (plain ngspice decks).

## Results

Every figure below is from the transistor schematic (no layout is drawn yet), made by
`signoff run signoff/ldo.toml` on 2026-12-25 (CI's run; the reports are in build/signoff/ldo/).
Corners: tt (1.8 V, 27 C), slow (ss, 1.6 V, -20 C, res/cap wcs, VDDL 1.14 V), fast (ff, 2.2 V,
85 C, res/cap bcs, VDDL 1.26 V). The worst corner is named; "mismatch" is the fixed-seed run of
10 samples at tt.

| row | limit | tt | slow | fast | worst | view |
|---|---|---|---|---|---|---|
| noise | ≤ 90 uVrms | 40.9 | 38.7 | 43.2 | 43.2 uVrms (fast) | schematic |
| noise_stretch (stretch) | ≤ 60 uVrms | 40.9 | 38.7 | 43.2 | 43.2 uVrms (fast) | schematic |
| vout_trimmed | ≤ 8 mV | 0.62 | 0.51 | 0.75 | 0.75 mV (fast) | schematic |
| vout_trimmed_mismatch | ≤ 8 mV, 10 samples | 0.14 to 1.24 | – | – | 1.24 mV (tt, sample 10) | schematic |
| phase_margin, 0.1 / 10 mA | ≥ 45 deg | 55.7 / 59.8 | 60.5 / 59.3 | 48.9 / 57.9 | 48.9 deg (fast, 0.1 mA) | schematic |
| gain_margin, 0.1 / 10 mA | ≥ 10 dB | 14.9 / 27.5 | 17.1 / 29.9 | 12.2 / 25.2 | 12.2 dB (fast, 0.1 mA) | schematic |
| dropout | ≤ 300 mV, slow | – | 188 | – | 188 mV (slow) | schematic |
| load_step | ≤ 150 mV | 107.7 | 107.6 | 109.3 | 109.3 mV (fast) | schematic |
| load_step_settle | ≤ 1 % | 0.053 | 0.044 | 0.064 | 0.064 % (fast) | schematic |
| ready | ≤ 60 us | 25.6 | 26.2 | 25.1 | 26.2 us (slow) | schematic |
| quiescent | ≤ 120 uA, tt | 79.0 | – | – | 79.0 uA (tt) | schematic |
| psrr_10k (stretch) | ≥ 40 dB | 72.2 | 64.7 | 75.8 | 64.7 dB (slow) | schematic |
| tail_saturated | ≥ 0 mV, slow, VIN 1.5 V | – | 159.6 | – | 159.6 mV (slow) | schematic |
| lv_stress | ≤ 1.3 V | 1.290 | **1.319** | **1.354** | **1.354 V (fast): not met** | schematic |
| regulates_typical | ≤ 1 %, tt | 0.053 | – | – | 0.053 % (tt) | schematic |
| regulates | ≤ 1 % | 0.053 | 0.046 | 0.065 | 0.065 % (fast) | schematic |
| bias_startup | ≤ 10 us | 0.99 | 1.07 | 0.94 | 1.07 us (slow) | schematic |
| vout_trimmed_slow_ramp (own row) | ≤ 8 mV, 10 samples | 0.13 to 1.24 | – | – | 1.24 mV (tt, sample 10) | schematic |
| ready_after_vin (own row) | VIN ≥ 1.2 V at ready's first rise, 10 samples | 1.25 to 1.29 | – | – | 1.25 V (tt, sample 5) | schematic |

Not met: lv_stress at slow and fast (signoff/pending, doc/failures.md). Printed, not bound:
the code found (31 at every corner; 29 to 33 over the mismatch run) and the untrimmed offset
at VOUT (-0.3 mV at every corner; -1.5 to +0.9 mV over the mismatch run), the unscored
0.1 -> 10 mA edge's dip (59 mV tt, 59 slow, 59 fast), VOUT's peak after the dropout dip
(1.362 V tt, 1.305 slow, 1.457 fast), the loop's crossover (0.95 MHz tt at 0.1 mA; 0.59 to
1.20 MHz over corners and loads), its gain at 10 kHz (38.4 to 42.6 dB) and the g node's
capacitance (0.96 pF at 0.1 mA, 1.44 pF at 10 mA, tt); VIN at which ok_h rose in the ramp
bench (1.21 to 1.25 V over the mismatch run).

The model, the logic's bench and reset test, the logic's flow, the drawn core and the
datasheet are not built yet; signoff/pending lists them, and CI prints that list.

![the regulator bench at tt](doc/typ.png)

doc/typ.png: the regulator bench at tt (schematic), from the run above by scripts/plot_typ.py,
as `make typ` makes it.

## Commands

    make typ     # the whole regulator bench at tt, and its plot doc/typ.png
    make test    # builds the logic's d_cosim object, runs the project's own tests, then
                 # signoff run signoff/ldo.toml (what CI runs, through .ci/run)

Also: `make corners` (the regulator bench at slow and fast), `make mismatch` (over 10 samples at
tt), `make loopfit` (the loop bench at tt and the poles and zeros of its loop gain).

The project needs `signoff`, its sign-off tool, with ngspice (with d_cosim and Icarus's
ivlng.so), Icarus Verilog and the IHP SG13G2 kit under $PDK_ROOT. The last line that
`signoff run` prints is its verdict: only SIGNOFF PASS is signed off. Today the run ends in
SIGNOFF OPEN while rows and parts stand on signoff/pending.

## Documents

- doc/design.md: blocks, ports, bias conventions, the sequence.
- doc/review.md: the findings of the plan's review (O1-O5, L1-L5, B1-B5), each with the bench,
  case or run that shows it.
- doc/design_review.rst: cases from a second reading of the plan.
- doc/failures.md: each design failure met, with cause and fix, and the attempts on missed rows.
