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
     │   │        NMOS mirror    class-AB sink  │  ffwd NMOS sinks VOUT, and the
     │   │          vd   v1 ── v1 low clamp     │  overshoot catch with it [divider] fb = VOUT/2
     │   │          │ ▲  ▲
     │   │     [trimdac]◀─ t[5:0]      [comparator] StrongARM (v1, vd) on VDDL
     │   └ run_h ◀─[lshift]◀─ run ─ [cal_ctrl] ◀─ cmp, clk 1 MHz, en, ok ◀─[dshift]◀─ ok_h
     │                                 ▲ pg ◀─[pgood]◀─ pgt, pgh (divider, VOUT × 0.516, 0.484)
     └ en_h ◀─[lshift]◀─ en: power-down holds the bias at zero; [discharge] empties VOUT
```

ready = calibrated and VOUT in band (pg, a window about 3% either side of 1.2 V, with
hysteresis). en low is power-down: the bias held at zero current, the pass device off, VOUT
discharged, the logic's clock gated. The load may be anything from none to 10 mA.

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
From the run of 2026-12-26 04:24 UTC on commit a9b63d0 (doc/datasheet.md says more):

| row | what | limit | tt | slow | fast | view | status |
|---|---|---|---|---|---|---|---|
| noise | output noise, 10 Hz to 100 kHz at 10 mA, from .noise with the extracted core | ≤ 90 uVrms | 42 | 40.12 | 43.84 | extracted core | met |
| vout_trimmed | \|VOUT - 1.2 V\| after trim at 1 mA, with the calibration logic acting | ≤ 8 mV | 0.644 | 0.54 | 0.646 | extracted core | met |
| vout_trimmed_mismatch | \|VOUT - 1.2 V\| after trim at 1 mA, every sample of a fixed-seed mismatch run | ≤ 8 mV | 0.077 to 1.35 (10 samples) | – | – | extracted core | met |
| phase_margin, iload=100u | loop phase margin at 0.1 and 10 mA, extracted core | ≥ 45 deg | 65.02 | 68.73 | 59.65 | extracted core | met |
| phase_margin, iload=10m | loop phase margin at 0.1 and 10 mA, extracted core | ≥ 45 deg | 65.69 | 65.11 | 63.85 | extracted core | met |
| gain_margin, iload=100u | loop gain margin at 0.1 and 10 mA, extracted core | ≥ 10 dB | 16.94 | 19.14 | 14.14 | extracted core | met |
| gain_margin, iload=10m | loop gain margin at 0.1 and 10 mA, extracted core | ≥ 10 dB | 28.42 | 30.91 | 25.66 | extracted core | met |
| dropout | VIN - VOUT where VOUT is 1% low, at 10 mA | ≤ 300 mV | – | 188.1 | – | extracted core | met |
| load_step | worst VOUT excursion for load steps 0.1 to 5 mA and back, 1 us edges | ≤ 150 mV | 119.5 | 119.4 | 120.1 | extracted core | met |
| load_step_settle | worst \|VOUT - 1.2 V\| from 10 us after each step edge to the end of its plateau | ≤ 1 % | 0.05542 | 0.04633 | 0.0565 | extracted core | met |
| ready | enable to calibrated and VOUT within 1% | ≤ 60 us | 32.01 | 33 | 31 | extracted core | met |
| quiescent | input current less load current, plus the 1.2 V supply's current, at 0.1 mA load | ≤ 120 uA | 102.6 | – | – | extracted core | met |
| psrr_10k (stretch) | rejection of VIN ripple at 10 kHz, 10 mA | ≥ 40 dB | 81.27 | 62.25 | 83.43 | extracted core | met (stretch) |
| noise_stretch (stretch) | output noise, 10 Hz to 100 kHz at 10 mA | ≤ 60 uVrms | 42 | 40.12 | 43.84 | extracted core | met (stretch) |
| tail_saturated, vdd=1.5 | first-stage tail: V_SD less its saturation voltage | ≥ 0 mV | – | 309.6 | – | extracted core | met |
| lv_stress | highest voltage between any two terminals of any sg13_lv device, through the whole run | ≤ 1.3 V | 1.253 | 1.24 | 1.291 | extracted core | met |
| regulates_typical | worst \|VOUT - 1.2 V\| at the end of each load plateau, through enable, calibration and steps | ≤ 1 % | 0.05667 | – | – | extracted core | met |
| regulates | worst \|VOUT - 1.2 V\| at the end of each load plateau, through enable, calibration and steps | ≤ 1 % | 0.05667 | 0.05042 | 0.05817 | extracted core | met |
| bias_startup | from VIN reaching 90% to the bias current within 10% of its final value | ≤ 10 us | 0.9821 | 1.062 | 0.9339 | extracted core | met |
| model_noise | integrated noise of the model against the transistors' .noise, same corner | ≤ 20 % | 0.5341 | 0.4659 | 0.6185 | model | met |
| logic_bench | failed checks of the self-checking bench around the model | ≤ 0 | 0 (no corner) | – | – | RTL | met |
| logic_reset | outputs unknown after reset in Icarus | ≤ 0 | 0 (no corner) | – | – | RTL | met |
| flow_violations | routing and DRC violations of the logic's stock flow | ≤ 0 | 0 (no corner) | – | – | routed | met |
| flow_setup | worst setup slack, slow and fast corners, 5% derate | ≥ 0 ns | 9.276 (no corner) | – | – | routed | met |
| flow_hold | worst hold slack, slow and fast corners, 5% derate | ≥ 0 ns | 0.081 (no corner) | – | – | routed | met |
| vout_trimmed_slow_ramp | \|VOUT - 1.2 V\| at 1 mA after a calibration that ran during a slow VIN ramp | ≤ 8 mV | 0.077 to 1.35 (10 samples) | – | – | extracted core | met |
| ready_after_vin | VIN when ready first rises: ready may not rise before VIN can hold VOUT at 1.2 V | ≥ 1.2 V | 1.264 to 1.3 (10 samples) | – | – | extracted core | met |
| node_low | lowest voltage of any node of the IP through the whole run | ≥ -0.3 V | -0.1672 | -0.1844 | -0.1662 | extracted core | met |
| vout_at_ready | \|VOUT - 1.2 V\| when ready first rises: ready says calibrated and VOUT in band | ≤ 12 mV | 0.644 | 0.54 | 0.646 | extracted core | met |
| ready_through_steps | ready's lowest level over the scored load steps (130-140 and 160-170 us), as a fraction of vddl | ≥ 0.5 vddl | 1 | 1 | 1 | extracted core | met |
| ready_dip_fall | ready's fall in the VIN dip after VOUT first falls below 1.164 V (999 if ready never falls) | ≤ 5 us | 3.343 | 3.642 | 3.952 | extracted core | met |
| ready_back | ready's rise after VOUT's last return above 1.164 V from the dip (999 if ready never rises) | ≤ 10 us | 5.402 | 5.868 | 4.77 | extracted core | met |
| ready_over | ready's fall after VOUT, forced from a 1.265 V supply, first reaches 1.26 V (999 if ready never rose, never falls, or VOUT is not held within 5 mV of 1.26 V) | ≤ 5 us | 3.931 | 3.923 | 3.941 | extracted core | met |
| vout_peak_dip | VOUT's peak after the VIN dip to 1.3 V and its return in 1 us, at 10 mA | ≤ 1.26 V | 1.208 | 1.214 | 1.224 | extracted core | met |
| psrr_1m (stretch) | rejection of VIN ripple at 1 MHz, 10 mA, printed beside psrr_10k; the specification sets no limit there, the bar only says ripple is not gained | ≥ 0 dB | 5.551 | 3.774 | 7.319 | extracted core | met (stretch) |
| vout_dip_low | VOUT's lowest while VIN is at 1.3 V in the dip, at 10 mA: the specification's 300 mV of dropout | ≥ 1 V | 1.101 | 1.04 | 1.124 | extracted core | met |
| ready_after_vddl | \|VOUT - 1.2 V\| at ready's first rise after VDDL returns from a loss of 0.1, 1 and 30 us at 0.1 mA, en high; 999 if ready does not rise again or the reset did not hold | ≤ 12 mV | 0.63 | 5.974 | 0.615 | extracted core | met |
| ready_after_brownout | \|VOUT - 1.2 V\| at ready's first rise after VIN returns from 1.1 V at 10 mA, en high; 999 if ready does not rise again | ≤ 12 mV | 0.679 | 0.605 | 0.698 | extracted core | met |
| lv_stress_supplies | highest voltage between any two terminals of any sg13_lv device through the supplies run | ≤ 1.3 V | 1.266 | 1.332 | 1.291 | extracted core | missed |
| node_low_supplies | lowest voltage of any node of the IP through the supplies run | ≥ -0.3 V | -0.2876 | -0.323 | -0.2578 | extracted core | missed |
| phase_margin_noload, iload=0 | loop phase margin with no load, the IP's own currents alone, extracted core | ≥ 45 deg | 54.61 | 59.16 | 49.21 | extracted core | met |
| gain_margin_noload, iload=0 | loop gain margin with no load, the IP's own currents alone, extracted core | ≥ 10 dB | 13 | 15 | 10.89 | extracted core | met |
| vout_peak_enable, iload=0 | VOUT's peak after run rises, enable into no load, 0.1 and 1 mA | ≤ 1.26 V | 1.212 | 1.204 | 1.231 | extracted core | met |
| vout_peak_enable, iload=100u | VOUT's peak after run rises, enable into no load, 0.1 and 1 mA | ≤ 1.26 V | 1.211 | 1.205 | 1.227 | extracted core | met |
| vout_peak_enable, iload=1m | VOUT's peak after run rises, enable into no load, 0.1 and 1 mA | ≤ 1.26 V | 1.212 | 1.208 | 1.224 | extracted core | met |
| vout_ring, iload=0 | VOUT's peak-to-peak over the last 10 us of the enable run, from 26 us after run rises | ≤ 5 mV | 0 | 0 | 0 | extracted core | met |
| vout_ring, iload=100u | VOUT's peak-to-peak over the last 10 us of the enable run, from 26 us after run rises | ≤ 5 mV | 0 | 0 | 0 | extracted core | met |
| vout_ring, iload=1m | VOUT's peak-to-peak over the last 10 us of the enable run, from 26 us after run rises | ≤ 5 mV | 0 | 0 | 0 | extracted core | met |
| vout_peak_enable_mismatch, iload=0 | VOUT's peak after run rises at no load, every sample of a fixed-seed mismatch run | ≤ 1.26 V | 1.2 to 1.218 (10 samples) | – | – | extracted core | met |
| vout_ring_mismatch, iload=0 | VOUT's peak-to-peak over the last 10 us of the enable run at no load, every sample of a fixed-seed mismatch run | ≤ 5 mV | 0 to 0 (10 samples) | – | – | extracted core | met |
| vout_peak_line, rl=1000000000000000.0 | VOUT's worst peak for VIN 1.6 to 2.2 V and back in 1 us, at no load, 0.1 and 10 mA | ≤ 1.26 V | 1.243 | 1.26 | 1.236 | extracted core | met |
| vout_peak_line, rl=120 | VOUT's worst peak for VIN 1.6 to 2.2 V and back in 1 us, at no load, 0.1 and 10 mA | ≤ 1.26 V | 1.238 | 1.242 | 1.238 | extracted core | met |
| vout_peak_line, rl=12000 | VOUT's worst peak for VIN 1.6 to 2.2 V and back in 1 us, at no load, 0.1 and 10 mA | ≤ 1.26 V | 1.246 | 1.255 | 1.239 | extracted core | met |
| vout_low_line, rl=1000000000000000.0 | VOUT's lowest for VIN 1.6 to 2.2 V and back in 1 us, at no load, 0.1 and 10 mA | ≥ 1.14 V | 1.163 | 1.153 | 1.168 | extracted core | met |
| vout_low_line, rl=120 | VOUT's lowest for VIN 1.6 to 2.2 V and back in 1 us, at no load, 0.1 and 10 mA | ≥ 1.14 V | 1.166 | 1.158 | 1.171 | extracted core | met |
| vout_low_line, rl=12000 | VOUT's lowest for VIN 1.6 to 2.2 V and back in 1 us, at no load, 0.1 and 10 mA | ≥ 1.14 V | 1.161 | 1.151 | 1.166 | extracted core | met |
| vout_peak_release, iref_after=0 | VOUT's worst peak as the load falls in 1 us from 10 mA to 0.1 mA and to none | ≤ 1.26 V | 1.243 | 1.252 | 1.243 | extracted core | met |
| vout_peak_release, iref_after=0.77u | VOUT's worst peak as the load falls in 1 us from 10 mA to 0.1 mA and to none | ≤ 1.26 V | 1.243 | 1.252 | 1.243 | extracted core | met |
| vout_low_release, iref_after=0 | VOUT's lowest after its peak as the load falls in 1 us from 10 mA to 0.1 mA and to none | ≥ 1.14 V | 1.147 | 1.151 | 1.133 | extracted core | missed |
| vout_low_release, iref_after=0.77u | VOUT's lowest after its peak as the load falls in 1 us from 10 mA to 0.1 mA and to none | ≥ 1.14 V | 1.144 | 1.15 | 1.13 | extracted core | missed |
| shutdown | VIN plus VDDL current with en low, VIN, VDDL and the 1 MHz clock present, 10 us after they came up; the logic as the kit's transistor cells | ≤ 1 uA | 0.05178 | 0.01535 | 0.9367 | extracted core, logic as cells | met |
| discharge | en falling at no load to VOUT at 0.1 V | ≤ 20 us | 0.4284 | 0.5922 | 0.3039 | extracted core | met |
| bias_startup_en | en rising with VIN up, from the bias's zero-current state to its current within 10% | ≤ 10 us | 1.016 | 1.111 | 0.9518 | extracted core | met |
<!-- end of datasheet table -->

Not met, on signoff/pending with their attempts in doc/failures.md: vout_low_release at fast
(VOUT falls to 1.130 V after the release from 10 mA to 0.1 mA; six attempts), and at slow
lv_stress_supplies (1.332 V across a trim DAC switch in the brown-out) and node_low_supplies
(run_hb at -0.323 V as VDDL falls). vout_peak_line is met by 0.4 mV at slow with no load
(1.2596 V). The planted relay (catch_into_g) is not caught: the ring rows read 0 mV with it, and
it stands on the list as a miss. CI took 41 and 43 minutes on 8 cores in its last two runs, past
its 30-minute aim.

The model (doc/design.md, "The model") takes each stage's values from admittances and .noise at
ea's ports in the whole regulator at the corner, and agrees with the transistors' own .noise
within 1% at every corner; its phase margin is within about 1 degree of the loop bench's. Over
10,000 fixed-seed samples (`make model-mc`, model, outside CI) VOUT's error after trim is at
worst -3.6 / -3.4 / -3.9 mV at tt / slow / fast, 2.5 / 2.5 / 2.7 mV at 3 sigma, most of it the
divider's mismatch.

The logic's self-checking bench (benches/logic_tb.sv) closes the SAR through a model of the offset,
the trim DAC and a noisy comparator, over 835 calibrations with ok, en and pg toggled at every
step, and its reset test checks every output bit of 32 copies with unknown inputs. The stock
OpenROAD flow of cal_ctrl (flow/run.sh, `make flow`) routes 95 cells (20 flops, no port or hold buffers, which would leak in power-down) on a 104 by 106 um die and
times it at slow and fast with a 5% derate. Its KLayout deck runs without the kit's global density
rules (800 um windows over a chip with its fill): this block alone, with no Activ or GatPoly fill,
meets none of the 15 and is counted without them; doc/design.md says so with the settings.

Eight planted faults: the start-up injector's gate on nb (row bias_startup), Cm1's larger cap
drawn and netlisted at 45 um a side (row phase_margin), ready not cleared as ok falls (row
logic_bench), the hv NMOS group drawn without its ring (LU.b, make core, in signoff/ea.toml), the
discharge device's drain on vin instead of vout (row shutdown), the VIN feed's capacitor on vss
(row vout_peak_line), por cut from the logic's reset (row ready_after_vddl), each caught, and the
overshoot catch returned into g (row vout_ring), not caught.

The drawn core: `signoff run signoff/ea.toml` ends in SIGNOFF PASS: DRC clean, LVS match (every
device and the 14 ports), and ea's own row, the phase margin of ea with the pass device and
divider at 0.1 mA, met at every corner. The project's own measurement of LU.b and the wide-metal spacing
(layout/rules.py) finds no violation in it. The crossings of the corners are run outside CI
(`make crossings`) and recorded in doc/crossings.md.

![the regulator bench at tt](doc/typ.png)

doc/typ.png: the regulator bench at tt, from the run of the table. The datasheet has the load
steps, the loop gain, the noise density, the DC curves and the layouts.

![the drawn ea](doc/ea_layout.png)

## Commands

    make datasheet  # doc/datasheet.md and its plots from the last signoff run (one is made
                    # first where there is none), with the DC curves at tt
    make test       # the logic's d_cosim object, the project's own tests, the drawn core, the
                    # logic's flow and its transistor cells, then signoff run on
                    # signoff/ldo.toml and signoff/ea.toml (what .ci/run runs)

Also: `make typ` (the regulator bench at tt and doc/typ.png; it exits non-zero while a row is
missed at tt), `make corners` (the regulator bench at slow and fast, the line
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
while rows stand on signoff/pending, and signoff/ea.toml in SIGNOFF PASS.

## Documents

- doc/datasheet.md: the datasheet (generated by `make datasheet`).
- doc/design.md: blocks, ports, bias conventions, power-good, the logic with its bench and flow,
  the sequence, the benches, the drawn core and the model.
- doc/design_review.rst: every review finding (the plan's, the first circuit's, power-good's,
  the light-load repair's and the large-signal plan's), its fix and the test or run that covers it.
- doc/failures.md: each design failure met, with cause and fix, and the attempts on missed rows.
- doc/crossings.md: the crossings of the corners, outside CI.
