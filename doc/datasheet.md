# cutwater-ldo datasheet

Written by `make datasheet` (scripts/datasheet.py) from the last `signoff run signoff/ldo.toml`; edit the generator, not this file.

A capless, low-noise linear regulator on IHP SG13G2: 1.2 V at up to 10 mA from VIN 1.6 to 2.2 V, its 100 pF of load capacitance on chip, at most 90 uVrms of output noise from 10 Hz to 100 kHz, and its error amplifier's offset trimmed at every enable by a 6-bit successive approximation on a StrongARM comparator. The loop is a three-stage nested Miller amplifier with feedforward driving an sg13_hv PMOS pass device.

## Pins

| pin | domain | what |
|---|---|---|
| vin | 1.6 to 2.2 V | input and the pass device's source |
| vss | 0 V | ground |
| vout | 1.2 V | output, up to 10 mA; 100 pF of on-chip cap_cmim on it |
| vref | 0.6 V | reference input, driven from a source resistance of at most 1 kOhm, as in every bench of the whole regulator. A 10 kOhm source fails lv_stress at the slow corner as en rises |
| vddl | 1.2 V | supply of the comparator, the trim switches and the logic |
| clk | vddl | 1 MHz clock of the calibration logic |
| en | vddl | enable; low is power-down: the logic reset with its clock gated, the bias at zero current, the pass device off and VOUT discharged |
| ready | vddl | high once the offset is trimmed and VOUT is in band, about 3% either side of 1.2 V |
| run, eq, cmpclk, cmpout, ok, pg, t0..t5 | vddl | between the analog block (ldo) and the logic (cal_ctrl); ports of the analog block for its benches |

## Sequence

1. VIN first: with VDDL absent or en low the IP is in power-down: the bias held at zero current,
   the pass device off (its gate at VIN), VOUT discharged to VSS by an hv NMOS of about 2 kOhm.
2. VDDL, then en. en must stay low until VDDL is valid, and the clock must run while en is high.
3. en rising starts the bias from zero (about 1 us); once it is up, calibration: two clocks to
   settle, then six bits from the MSB at three clocks a bit (20 us at 1 MHz); the pass device stays
   off meanwhile.
4. run: the loop closes with the code held; VOUT rises, and ready follows four clocks after the
   power-good window sees VOUT in band.
5. VOUT out of the window either way (about 3% low or 3% high) for two samples drops ready; it
   rises again once VOUT is back, with no new calibration.
6. en low, or VDDL or the bias lost: the pass device is off at once; with en low the IP returns to
   power-down. The bias falling while en is high restarts the calibration when it returns.

## Characteristics

Run: `signoff run signoff/ldo.toml` on commit a9b63d0, report written 2026-12-26 04:24 UTC, verdict SIGNOFF OPEN. The sources are those of the run.

Corners: tt (tt, 1.8 V, 27 C), slow (ss, 1.6 V, -20 C), fast (ff, 2.2 V, 85 C). A row names its corners where the specification names fewer; "samples" is the fixed-seed mismatch run at tt.

Views: *extracted core* is a transistor simulation in which the error amplifier ea comes from its drawn layout (Magic extraction, capacitance only) and every other block from its schematic (signoff's own table calls these "on the schematic", as only ea has a layout); *model* is the Python model of the loop (model/) with its parameters from block simulations at the same corner; *RTL* is the calibration logic in Icarus; *routed* is the logic after the stock OpenROAD flow.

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

## Load range and power-down

The load may be anything from none (the IP's own currents only, the divider and the feedforward, about 63 uA through the pass device) to 10 mA, with the 100 pF on chip and no load capacitor of the user's required. The project's rows cover both ends: phase_margin_noload and gain_margin_noload (the loop bench with no load element), vout_peak_enable and vout_ring (enable into no load, 0.1 and 1 mA), vout_peak_line and vout_peak_release. In power-down (en low) the current from VIN and VDDL together is the row shutdown (0.01535 to 0.9367 uA over 3 runs, with the logic as the kit's transistor cells and its clock running), and VOUT falls to 0.1 V after en falls within the row discharge (0.3039 to 0.5922 us over 3 runs); both from the run above (commit a9b63d0).

Open on signoff/pending at this commit:

- ldo:spec:vout_low_release: VOUT's lowest after the release from 10 mA is below 1.14 V at fast: 1.1309 V to 0.1 mA and 1.1336 V to none (`signoff sim signoff/ldo.toml release --corner tt,slow,fast --at iref_after=0.77u,0`, ea extracted; tt 1.1453 and slow 1.1514 V met); v1 winds up through the 1 us ramp and the feedforward pulls VOUT down as far; six attempts recorded in doc/failures.md, best figure at fast 1.1403 V (pull-up times 32), which took slow to 1.040 V
- ldo:faults:catch_into_g: the planted catch into g through the pull-up's mirror rings in no enable run: vout_ring reads 0 mV with it at fast, every load (ea extracted), and 0 mV at every corner and load with the catch's old direct path into g (XO3, XOPD, XO4; schematic), both on copies of the project with `signoff sim`; the relay of the first light-load design does not come back with today's compensation, so the ring rows still have no case that fails them
- ldo:spec:lv_stress_supplies: the supplies bench's highest lv pair is the trim DAC's steering switch xsa1 (t1 to its unit's drain x1), 1.332 V at slow (tt 1.266, fast 1.291 V met; `signoff sim signoff/ldo.toml supplies --corner tt,slow,fast`, ea extracted): the unit's drain, under a 40 um channel, goes below vss as the bias collapses in the brown-out; por's stack, dshift's pull-up, the bias's np and csr, ea's power-down holds and S1 on run_h and ok_h each took it down from 8.9 V (attempts in doc/failures.md), best figure 1.332 V
- ldo:spec:node_low_supplies: the supplies bench's lowest node is run_hb, the run shifter's complement, -0.323 V at slow (tt -0.288, fast -0.258 V met; same run; a copy of the run listing every net places it at VDDL's fall); from -7.7 V before the same repairs (doc/failures.md), best figure -0.323 V
- range_0v9: the specification's second output range (vsel, VOUT 0.9 V) is not built: the tap walk in cal_ctrl, calsw's tap choice, the divider with both ranges' taps, pgood's tap per range, and its rows (vout_trimmed_low, phase_margin_low, gain_margin_low, load_step_low, load_step_settle_low, noise_low, range_settle, range_peak, lv_stress and node_low through a modes bench) with their fault (the walk skipped)
- drawn_blocks: only ea is drawn; pass, divider, comparator, trimdac, bias, calsw, lshift, dshift, pgood and discharge are simulated as schematics with estimated wire loads, with no configuration of kind analog each and no layout fault on them
- macro: no top cell with the user's pins, assembled from the drawn blocks and the logic's routed block, with its abstract and its whole-macro DRC, LVS and extracted run

## The model's figures

The model bench's printed figures at each corner, from the same run (view: model, except those it names as the transistors').

| figure | tt | slow | fast |
|---|---|---|---|
| fc_100u_mhz | 0.6604 | 0.5332 | 0.8457 |
| fc_10m_mhz | 0.5393 | 0.4145 | 0.6898 |
| gm_100u_db | 16.1 | 17.58 | 14.15 |
| gm_100u_db, loop bench (extracted core) | 16.94 | 19.14 | 14.14 |
| gm_10m_db | 27.29 | 29.65 | 24.94 |
| gm_10m_db, loop bench (extracted core) | 28.42 | 30.91 | 25.66 |
| noise_err_pct | 0.5341 | 0.4659 | 0.6185 |
| noise_model_uvrms | 41.77 | 39.93 | 43.57 |
| noise_transistors_uvrms | 42 | 40.12 | 43.84 |
| pm_100u_deg | 66.12 | 69.05 | 61.44 |
| pm_100u_deg, loop bench (extracted core) | 65.02 | 68.73 | 59.65 |
| pm_10m_deg | 66.36 | 65.12 | 64.92 |
| pm_10m_deg, loop bench (extracted core) | 65.69 | 65.11 | 63.85 |

## The logic's flow

The stock OpenROAD flow of cal_ctrl (flow/run.sh), from the same run (view: routed, with the flow's extracted parasitics; OpenSTA one corner at a time, 5% derate). The KLayout deck runs without the kit's global density rules, which hold a whole chip with its fill (doc/design.md).

| figure | value |
|---|---|
| route_drc | 0 |
| antenna_nets | 0 |
| klayout_drc | 0 |
| violations | 0 |
| cells | 96 |
| setup_slack_slow_ns | 9.276 |
| setup_slack_fast_ns | 9.581 |
| hold_slack_slow_ns | 0.2579 |
| hold_slack_fast_ns | 0.081 |
| setup_slack_ns | 9.276 |
| hold_slack_ns | 0.081 |

VOUT's error after trim over 10,000 samples of the model (trim quantisation, the divider's and the first stage's mismatch) is a longer run than CI's, `make model-mc`; doc/design.md ("Trim and mismatch") has its last figures and run.

## Curves

DC curves from `signoff sim signoff/ldo.toml curves --corner tt` (made by `make datasheet` on commit a9b63d0; extracted core, static controls with code 32, untrimmed): VOUT 1.2 V at 0.1 mA and 1.2 V at 10 mA. The other plots are from the run above.

![the regulator bench's whole run at tt](typ.png)

typ.png: the regulator bench's whole run at tt (extracted core).

![the scored load steps at tt](ds_step.png)

ds_step.png: the scored load steps at tt (extracted core).

![the loop gain at 0.1 and 10 mA, tt](ds_loop.png)

ds_loop.png: the loop gain at 0.1 and 10 mA, tt (extracted core).

![the output noise density at 10 mA, every corner](ds_noise.png)

ds_noise.png: the output noise density at 10 mA, every corner (extracted core).

![VOUT against load and against VIN (1.4 to 2.2 V) at DC, tt, code 32](ds_dc.png)

ds_dc.png: VOUT against load and against VIN (1.4 to 2.2 V) at DC, tt, code 32 (extracted core).

![the drawn core, ea](ea_layout.png)

ea_layout.png: the drawn error amplifier (`make core-plot`).

![the routed logic, cal_ctrl](cal_ctrl_layout.png)

cal_ctrl_layout.png: the calibration logic after the stock OpenROAD flow (`make flow-plot`).
