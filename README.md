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

The table is the datasheet's (doc/datasheet.md, written by `make datasheet` from the last
`signoff run signoff/ldo.toml`, here CI's; it has the pins, the sequence, the model's figures and
the plots). View "extracted core": the error amplifier ea extracted from its drawn layout (Magic,
capacitance only) and every other block as its transistor schematic, the logic through d_cosim;
"model": the Python model of the loop (model/); "RTL": the logic in Icarus; "routed": the logic
after the stock OpenROAD flow. Corners: tt (1.8 V, 27 C), slow (ss, 1.6 V, -20 C, res/cap wcs,
VDDL 1.14 V), fast (ff, 2.2 V, 85 C, res/cap bcs, VDDL 1.26 V); samples are the fixed-seed
mismatch run at tt.

<!-- datasheet table, by make datasheet -->
<!-- end of datasheet table -->

Not met: vout_peak_dip at every corner, on signoff/pending with three recorded attempts
(doc/failures.md); before them the peak was 1.457 V at fast.

The model (doc/design.md, "The model") takes each stage's values from admittances and .noise at
ea's ports in the whole regulator at the corner, and agrees with the transistors' own .noise
within 1% at every corner; its phase margin is within about 1 degree of the loop bench's. Over
10,000 fixed-seed samples (`make model-mc`, model, outside CI) VOUT's error after trim is at
worst -3.6 / -3.4 / -3.9 mV at tt / slow / fast, 2.5 / 2.5 / 2.7 mV at 3 sigma, most of it the
divider's mismatch.

The logic's self-checking bench (benches/logic_tb.sv) closes the SAR through a model of the offset,
the trim DAC and a noisy comparator, over 835 calibrations with ok, en and pg toggled at every
step, and its reset test checks every output bit of 32 copies with unknown inputs. The stock
OpenROAD flow of cal_ctrl (flow/run.sh, `make flow`) routes 136 cells on a 104 by 106 um die and
times it at slow and fast with a 5% derate. Its KLayout deck runs without the kit's global density
rules (800 um windows over a chip with its fill): this block alone, with no Activ or GatPoly fill,
meets none of the 15 and is counted without them; doc/design.md says so with the settings.

Four planted faults, each caught: the start-up injector's gate on nb (row bias_startup), Cm1
drawn and netlisted at 45 um a side (row phase_margin; the model's phase margin falls with it,
55.1 to 27.8 deg at tt, 0.1 mA), ready not cleared as ok falls (row logic_bench), and the hv NMOS
group drawn without its ring (LU.b, make core, in signoff/ea.toml).

The drawn core: `signoff run signoff/ea.toml` ends in SIGNOFF PASS: DRC clean, LVS match (44
devices), and ea's own row, the phase margin of ea with the pass device and divider at 0.1 mA,
met at every corner. The project's own measurement of LU.b and the wide-metal spacing
(layout/rules.py) finds no violation in it. The crossings of the corners are run outside CI
(`make crossings`) and recorded in doc/crossings.md.

![the regulator bench at tt](doc/typ.png)

doc/typ.png: the regulator bench at tt, from the run of the table. The datasheet has the load
steps, the loop gain, the noise density, the DC curves and the layouts.

![the drawn ea](doc/ea_layout.png)

## Commands

    make datasheet  # doc/datasheet.md and its plots from the last signoff run (one is made
                    # first where there is none), with the DC curves at tt
    make test       # the logic's d_cosim object, the project's own tests, the drawn core, then
                    # signoff run on signoff/ldo.toml and signoff/ea.toml (what .ci/run runs)

Also: `make typ` (the regulator bench at tt and doc/typ.png; it exits non-zero while a row is
missed at tt, today vout_peak_dip), `make corners` (the regulator bench at slow and fast, the line
step at every corner), `make mismatch` (10 samples at tt), `make crossings`, `make core` (draw
ea, check LU.b and wide-metal spacing), `make core-plot`, `make loopfit` (poles and zeros of the
loop gain at tt), `make model-mc` (the model's 10,000 samples at each corner), `make logic` (the
logic's bench and reset test), `make flow` and `make flow-plot` (the logic's OpenROAD flow and its
picture). The targets build the pinned Python they need (requirements.txt) in build/venv,
installing python3-venv where it is missing.

The project needs `signoff`, its sign-off tool, with ngspice (with d_cosim and Icarus's
ivlng.so), Icarus Verilog, Magic, Netgen, KLayout, OpenROAD with OpenROAD-flow-scripts under
$FLOW_HOME and Yosys, and the IHP SG13G2 kit under $PDK_ROOT. The last line that `signoff run`
prints is its verdict: only SIGNOFF PASS is signed off. signoff/ldo.toml ends in SIGNOFF OPEN
while vout_peak_dip stands on signoff/pending, and signoff/ea.toml in SIGNOFF PASS.

## Documents

- doc/datasheet.md: the datasheet (generated by `make datasheet`).
- doc/design.md: blocks, ports, bias conventions, power-good, the logic with its bench and flow,
  the sequence, the benches, the drawn core and the model.
- doc/design_review.rst: every review finding (the plan's, the first circuit's, power-good's),
  its fix and the test or run that covers it.
- doc/failures.md: each design failure met, with cause and fix, and the attempts on missed rows.
- doc/crossings.md: the crossings of the corners, outside CI.
