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
     │                                 ▲ pg ◀─[pgood]◀─ pgt (divider, 8.25/16 of VOUT)
```

ready = calibrated and VOUT in band (pg, about 3% below 1.2 V, with hysteresis).

Blocks, ports and conventions: doc/design.md. One block a file in ip/ (hand-written SPICE
subcircuits), the calibration logic in rtl/cal_ctrl.sv (run in ngspice through d_cosim by
sim/cal_ctrl.spice), the benches in benches/ (plain ngspice decks).

## Results

The figures are from `signoff run signoff/ldo.toml` as CI runs it (`.ci/run` on a clean clone,
2026-12-25, 15 min 51 s on 8 cores; reports in build/signoff/ldo/): the error amplifier ea
extracted from its drawn layout (Magic, capacitance only), every other block as its transistor
schematic, the logic through d_cosim. Corners: tt (1.8 V, 27 C), slow (ss, 1.6 V, -20 C,
res/cap wcs, VDDL 1.14 V), fast (ff, 2.2 V, 85 C, res/cap bcs, VDDL 1.26 V); "mismatch" is the
fixed-seed run of 10 samples at tt.

| row | limit | tt | slow | fast | worst |
|---|---|---|---|---|---|
| noise | ≤ 90 uVrms | 40.1 | 38.0 | 42.3 | 42.3 uVrms (fast) |
| noise_stretch (stretch) | ≤ 60 uVrms | 40.1 | 38.0 | 42.3 | 42.3 uVrms (fast) |
| vout_trimmed | ≤ 8 mV | 0.56 | 0.45 | 0.67 | 0.67 mV (fast) |
| vout_trimmed_mismatch | ≤ 8 mV, 10 samples | 0.07 to 1.77 | – | – | 1.77 mV (sample 8) |
| phase_margin, 0.1 / 10 mA | ≥ 45 deg | 54.9 / 56.2 | 58.7 / 55.8 | 49.4 / 54.3 | 49.4 deg (fast, 0.1 mA) |
| gain_margin, 0.1 / 10 mA | ≥ 10 dB | 16.4 / 28.1 | 18.5 / 30.6 | 13.6 / 25.6 | 13.6 dB (fast, 0.1 mA) |
| dropout | ≤ 300 mV, slow | – | 188 | – | 188 mV (slow) |
| load_step | ≤ 150 mV | 116.0 | 115.9 | 117.6 | 117.6 mV (fast) |
| load_step_settle | ≤ 1 % | 0.047 | 0.038 | 0.057 | 0.057 % (fast) |
| ready | ≤ 60 us | 32.0 | 33.0 | 31.0 | 33.0 us (slow) |
| quiescent | ≤ 120 uA, tt | 89.7 | – | – | 89.7 uA (tt) |
| psrr_10k (stretch) | ≥ 40 dB | 69.6 | 63.9 | 72.6 | 63.9 dB (slow) |
| tail_saturated | ≥ 0 mV, slow, VIN 1.5 V | – | 309.6 | – | 309.6 mV (slow) |
| lv_stress | ≤ 1.3 V | 1.251 | 1.237 | 1.291 | 1.291 V (fast) |
| regulates_typical | ≤ 1 %, tt | 0.048 | – | – | 0.048 % (tt) |
| regulates | ≤ 1 % | 0.048 | 0.040 | 0.058 | 0.058 % (fast) |
| bias_startup | ≤ 10 us | 0.99 | 1.07 | 0.94 | 1.07 us (slow) |
| vout_trimmed_slow_ramp (own row) | ≤ 8 mV, 10 samples | 0.07 to 1.77 | – | – | 1.77 mV (sample 8) |
| ready_after_vin (own row) | ≥ 1.2 V, 10 samples | 1.26 to 1.29 | – | – | 1.26 V |
| node_low (own row) | ≥ -0.3 V | -0.132 | -0.137 | -0.160 | -0.160 V (fast) |
| vout_at_ready (own row) | ≤ 12 mV | 0.56 | 0.45 | 0.67 | 0.67 mV (fast) |
| ready_through_steps (own row) | ≥ 0.5 vddl | 1.00 | 1.00 | 1.00 | 1.00 vddl |
| ready_dip_fall (own row) | ≤ 5 us | 3.91 | 3.84 | 3.96 | 3.96 us (fast) |
| ready_back (own row) | ≤ 10 us | 4.66 | 5.70 | 4.56 | 5.70 us (slow) |
| vout_peak_dip (own row) | ≤ 1.26 V | **1.306** | **1.285** | **1.335** | **1.335 V (fast): not met** |

Not met: vout_peak_dip at every corner, on signoff/pending with three recorded attempts
(doc/failures.md); before them the peak was 1.457 V at fast. Printed, not bound: the code found
(31 at every corner; 29 to 33 over the mismatch run) and the untrimmed offset at VOUT it implies
((code - 31.5) times 1.2 mV a code: -0.6 mV at every corner, -3.0 to +1.8 mV over the mismatch
run), the 0.1 -> 10 mA edge's dip (67 mV at
each corner), the plateaus' load currents (0.102, 1.008, 5.015, 10.017 mA at tt), ok's lowest
level in the dip (at vddl: ok stays high, the trim is not rerun). The line step of the linestep
bench (VIN 1.6 -> 2.2 -> 1.6 V, 1 us edges; `make corners` prints it at tt, slow and fast) moved
VOUT by 67 / 77 mV at 10 mA and 66 / 86 mV at 0.1 mA (up / down; `signoff sim signoff/ldo.toml
linestep --corner tt`, same circuit, ea extracted; not bound).

The drawn core: `signoff run signoff/ea.toml` (the same CI run) ends in SIGNOFF PASS: DRC clean,
LVS match (44 devices), 30,225 um2, and ea's own row, the phase margin of ea with the pass device
and divider at 0.1 mA, met at every corner. The project's own measurement of LU.b and the
wide-metal spacing (layout/rules.py) finds no violation in it. Both planted faults are caught:
the start-up injector's gate on nb (row bias_startup) and the hv NMOS group drawn without its
ring (LU.b, make core).

The model, the logic's bench and reset test, the logic's flow and the datasheet are not built
yet; signoff/pending lists them, and CI prints that list. The crossings of the corners are run
outside CI (`make crossings`) and recorded in doc/crossings.md.

![the regulator bench at tt](doc/typ.png)

doc/typ.png: the regulator bench at tt (ea extracted, other blocks schematic), from the CI run's
clone by `make typ` (scripts/plot_typ.py). doc/ea_layout.png: the drawn ea, by `make core-plot`.

![the drawn ea](doc/ea_layout.png)

## Commands

    make typ     # the whole regulator bench at tt, and its plot doc/typ.png (it draws the core
                 # first; it exits non-zero while a row is missed at tt, today vout_peak_dip)
    make test    # the logic's d_cosim object, the project's own tests, the drawn core, then
                 # signoff run on signoff/ldo.toml and signoff/ea.toml (what .ci/run runs)

Also: `make corners` (the regulator bench at slow and fast, the line step at every corner),
`make mismatch` (over 10 samples at tt), `make crossings` (each block's bench at the crossings of
the ranges, doc/crossings.md), `make core` (draw ea, check LU.b and wide-metal spacing),
`make core-plot`, `make loopfit` (the poles and zeros of the loop gain at tt). The targets build
the pinned Python they need (requirements.txt) in build/venv, installing python3-venv where it is
missing.

The project needs `signoff`, its sign-off tool, with ngspice (with d_cosim and Icarus's
ivlng.so), Icarus Verilog, Magic, Netgen, KLayout and the IHP SG13G2 kit under $PDK_ROOT. The last
line that `signoff run` prints is its verdict: only SIGNOFF PASS is signed off. Today
signoff/ldo.toml ends in SIGNOFF OPEN while rows and parts stand on signoff/pending, and
signoff/ea.toml in SIGNOFF PASS.

## Documents

- doc/design.md: blocks, ports, bias conventions, power-good, the logic, the sequence, the
  benches and the drawn core.
- doc/design_review.rst: every review finding (the plan's, the first circuit's, power-good's),
  its fix and the test or run that covers it.
- doc/failures.md: each design failure met, with cause and fix, and the attempts on missed rows.
- doc/crossings.md: the crossings of the corners, outside CI.
