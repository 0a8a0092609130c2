# cutwater-ldo datasheet

Written by `make datasheet` (scripts/datasheet.py) from the last `signoff run signoff/ldo.toml`; edit the generator, not this file.

A capless, low-noise linear regulator on IHP SG13G2: 1.2 V at up to 10 mA from VIN 1.6 to 2.2 V, its 100 pF of load capacitance on chip, at most 90 uVrms of output noise from 10 Hz to 100 kHz, and its error amplifier's offset trimmed at every enable by a 6-bit successive approximation on a StrongARM comparator. The loop is a three-stage nested Miller amplifier with feedforward driving an sg13_hv PMOS pass device.

## Pins

| pin | domain | what |
|---|---|---|
| vin | 1.6 to 2.2 V | input and the pass device's source |
| vss | 0 V | ground |
| vout | 1.2 V | output, up to 10 mA; 100 pF of on-chip cap_cmim on it |
| vref | 0.6 V | reference input, through its own source resistance |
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

Run: `signoff run signoff/ldo.toml` on commit ae3dcb5, report written 2026-12-25 18:11 UTC, verdict SIGNOFF OPEN. The sources are those of the run.

Corners: tt (tt, 1.8 V, 27 C), slow (ss, 1.6 V, -20 C), fast (ff, 2.2 V, 85 C). A row names its corners where the specification names fewer; "samples" is the fixed-seed mismatch run at tt.

Views: *extracted core* is a transistor simulation in which the error amplifier ea comes from its drawn layout (Magic extraction, capacitance only) and every other block from its schematic (signoff's own table calls these "on the schematic", as only ea has a layout); *model* is the Python model of the loop (model/) with its parameters from block simulations at the same corner; *RTL* is the calibration logic in Icarus; *routed* is the logic after the stock OpenROAD flow.

| row | what | limit | tt | slow | fast | view | status |
|---|---|---|---|---|---|---|---|
| noise | output noise, 10 Hz to 100 kHz at 10 mA, from .noise with the extracted core | ≤ 90 uVrms | 40.2 | 38.15 | 42.43 | extracted core | met |
| vout_trimmed | \|VOUT - 1.2 V\| after trim at 1 mA, with the calibration logic acting | ≤ 8 mV | 0.554 | 0.45 | 0.666 | extracted core | met |
| vout_trimmed_mismatch | \|VOUT - 1.2 V\| after trim at 1 mA, every sample of a fixed-seed mismatch run | ≤ 8 mV | 0.001 to 1.504 (10 samples) | – | – | extracted core | met |
| phase_margin, iload=100u | loop phase margin at 0.1 and 10 mA, extracted core | ≥ 45 deg | 66.68 | 70.28 | 61.29 | extracted core | met |
| phase_margin, iload=10m | loop phase margin at 0.1 and 10 mA, extracted core | ≥ 45 deg | 66.79 | 66.03 | 64.94 | extracted core | met |
| gain_margin, iload=100u | loop gain margin at 0.1 and 10 mA, extracted core | ≥ 10 dB | 17.48 | 19.49 | 14.81 | extracted core | met |
| gain_margin, iload=10m | loop gain margin at 0.1 and 10 mA, extracted core | ≥ 10 dB | 28.71 | 31.09 | 26.33 | extracted core | met |
| dropout | VIN - VOUT where VOUT is 1% low, at 10 mA | ≤ 300 mV | – | 187.9 | – | extracted core | met |
| load_step | worst VOUT excursion for load steps 0.1 to 5 mA and back, 1 us edges | ≤ 150 mV | 116.6 | 116.8 | 117.9 | extracted core | met |
| load_step_settle | worst \|VOUT - 1.2 V\| from 10 us after each step edge to the end of its plateau | ≤ 1 % | 0.04708 | 0.03825 | 0.05708 | extracted core | met |
| ready | enable to calibrated and VOUT within 1% | ≤ 60 us | 29.01 | 30.01 | 28.01 | extracted core | met |
| quiescent | input current less load current, plus the 1.2 V supply's current, at 0.1 mA load | ≤ 120 uA | 94.63 | – | – | extracted core | met |
| psrr_10k (stretch) | rejection of VIN ripple at 10 kHz, 10 mA | ≥ 40 dB | 67.72 | 61.92 | 70.66 | extracted core | met (stretch) |
| noise_stretch (stretch) | output noise, 10 Hz to 100 kHz at 10 mA | ≤ 60 uVrms | 40.2 | 38.15 | 42.43 | extracted core | met (stretch) |
| tail_saturated, vdd=1.5 | first-stage tail: V_SD less its saturation voltage | ≥ 0 mV | – | 309.5 | – | extracted core | met |
| lv_stress | highest voltage between any two terminals of any sg13_lv device, through the whole run | ≤ 1.3 V | 1.253 | 1.24 | 1.291 | extracted core | met |
| regulates_typical | worst \|VOUT - 1.2 V\| at the end of each load plateau, through enable, calibration and steps | ≤ 1 % | 0.04775 | – | – | extracted core | met |
| regulates | worst \|VOUT - 1.2 V\| at the end of each load plateau, through enable, calibration and steps | ≤ 1 % | 0.04775 | 0.04025 | 0.058 | extracted core | met |
| bias_startup | from VIN reaching 90% to the bias current within 10% of its final value | ≤ 10 us | 0.9833 | 1.061 | 0.935 | extracted core | met |
| model_noise | integrated noise of the model against the transistors' .noise, same corner | ≤ 20 % | 0.5903 | 0.472 | 0.7175 | model | met |
| logic_bench | failed checks of the self-checking bench around the model | ≤ 0 | 0 (no corner) | – | – | RTL | met |
| logic_reset | outputs unknown after reset in Icarus | ≤ 0 | 0 (no corner) | – | – | RTL | met |
| flow_violations | routing and DRC violations of the logic's stock flow | ≤ 0 | 0 (no corner) | – | – | routed | met |
| flow_setup | worst setup slack, slow and fast corners, 5% derate | ≥ 0 ns | 9.291 (no corner) | – | – | routed | met |
| flow_hold | worst hold slack, slow and fast corners, 5% derate | ≥ 0 ns | 0.0798 (no corner) | – | – | routed | met |
| vout_trimmed_slow_ramp | \|VOUT - 1.2 V\| at 1 mA after a calibration that ran during a slow VIN ramp | ≤ 8 mV | 0.01 to 1.504 (10 samples) | – | – | extracted core | met |
| ready_after_vin | VIN when ready first rises: ready may not rise before VIN can hold VOUT at 1.2 V | ≥ 1.2 V | 1.26 to 1.296 (10 samples) | – | – | extracted core | met |
| node_low | lowest voltage of any node of the IP through the whole run | ≥ -0.3 V | -0.183 | -0.1968 | -0.2254 | extracted core | met |
| vout_at_ready | \|VOUT - 1.2 V\| when ready first rises: ready says calibrated and VOUT in band | ≤ 12 mV | 0.554 | 0.45 | 0.666 | extracted core | met |
| ready_through_steps | ready's lowest level over the scored load steps (130-140 and 160-170 us), as a fraction of vddl | ≥ 0.5 vddl | 1 | 1 | 1 | extracted core | met |
| ready_dip_fall | ready's fall in the VIN dip after VOUT first falls below 1.164 V (999 if ready never falls) | ≤ 5 us | 3.914 | 3.843 | 3.956 | extracted core | met |
| ready_back | ready's rise after VOUT's last return above 1.164 V from the dip (999 if ready never rises) | ≤ 10 us | 5.522 | 6.696 | 4.497 | extracted core | met |
| ready_over | ready's fall after VOUT, forced from a 1.265 V supply, first reaches 1.26 V (999 if ready never rose, never falls, or VOUT is not held within 5 mV of 1.26 V) | ≤ 5 us | 3.931 | 3.923 | 3.941 | extracted core | met |
| vout_peak_dip | VOUT's peak after the VIN dip to 1.3 V and its return in 1 us, at 10 mA | ≤ 1.26 V | 1.385 | 1.325 | 1.473 | extracted core | missed |
| phase_margin_noload, iload=0 | loop phase margin with no load, the IP's own currents alone, extracted core | ≥ 45 deg | 56.85 | 61.38 | 51 | extracted core | met |
| gain_margin_noload, iload=0 | loop gain margin with no load, the IP's own currents alone, extracted core | ≥ 10 dB | 13.76 | 15.7 | 11.57 | extracted core | met |
| vout_peak_enable, iload=0 | VOUT's peak after run rises, enable into no load, 0.1 and 1 mA | ≤ 1.26 V | 1.21 | 1.203 | 1.229 | extracted core | met |
| vout_peak_enable, iload=100u | VOUT's peak after run rises, enable into no load, 0.1 and 1 mA | ≤ 1.26 V | 1.209 | 1.204 | 1.224 | extracted core | met |
| vout_peak_enable, iload=1m | VOUT's peak after run rises, enable into no load, 0.1 and 1 mA | ≤ 1.26 V | 1.212 | 1.208 | 1.22 | extracted core | met |
| vout_ring, iload=0 | VOUT's peak-to-peak over the last 10 us of the enable run, from 26 us after run rises | ≤ 5 mV | 0 | 0 | 0 | extracted core | met |
| vout_ring, iload=100u | VOUT's peak-to-peak over the last 10 us of the enable run, from 26 us after run rises | ≤ 5 mV | 0 | 0 | 0 | extracted core | met |
| vout_ring, iload=1m | VOUT's peak-to-peak over the last 10 us of the enable run, from 26 us after run rises | ≤ 5 mV | 0 | 0 | 0 | extracted core | met |
| vout_peak_enable_mismatch, iload=0 | VOUT's peak after run rises at no load, every sample of a fixed-seed mismatch run | ≤ 1.26 V | 1.205 to 1.215 (10 samples) | – | – | extracted core | met |
| vout_ring_mismatch, iload=0 | VOUT's peak-to-peak over the last 10 us of the enable run at no load, every sample of a fixed-seed mismatch run | ≤ 5 mV | 0 to 0 (10 samples) | – | – | extracted core | met |
| vout_peak_line | VOUT's worst peak for VIN 1.6 to 2.2 V and back in 1 us, at no load, 0.1 and 10 mA | ≤ 1.26 V | 1.288 | 1.277 | 1.279 | extracted core | missed |
| vout_peak_release | VOUT's worst peak as the load falls in 1 us from 10 mA to 0.1 mA and to none | ≤ 1.26 V | 1.243 | 1.251 | 1.243 | extracted core | met |
| shutdown | VIN plus VDDL current with en low, VIN, VDDL and the 1 MHz clock present, 50 us after they came up; the logic as the kit's transistor cells | ≤ 1 uA | 0.049 | 0.01361 | 0.9234 | extracted core, logic as cells | met |
| discharge | en falling at no load to VOUT at 0.1 V | ≤ 20 us | 0.4281 | 0.5917 | 0.3038 | extracted core | met |
| bias_startup_en | en rising with VIN up, from the bias's zero-current state to its current within 10% | ≤ 10 us | 1.013 | 1.107 | 0.9506 | extracted core | met |

## Load range and power-down

The load may be anything from none (the IP's own currents only, the divider and the feedforward, about 63 uA through the pass device) to 10 mA, with the 100 pF on chip and no load capacitor of the user's required. The project's rows cover both ends: phase_margin_noload and gain_margin_noload (the loop bench with no load element), vout_peak_enable and vout_ring (enable into no load, 0.1 and 1 mA), vout_peak_line and vout_peak_release. In power-down (en low) the current from VIN and VDDL together is the row shutdown (0.01361 to 0.9234 uA over 3 runs, with the logic as the kit's transistor cells and its clock running), and VOUT falls to 0.1 V after en falls within the row discharge (0.3038 to 0.5917 us over 3 runs); both from the run above (commit ae3dcb5).

Open on signoff/pending at this commit:

- ldo:spec:vout_peak_dip: VOUT's peak after the VIN dip to 1.3 V and back (10 mA) is above 1.26 V at every corner: 1.385 V tt, 1.325 slow, 1.472 fast (signoff sim, ea extracted, other blocks schematic), after the light-load repair took the catch off g; it was 1.306 / 1.285 / 1.335 V with the catch into g, and 1.457 V at fast before any attempt; six attempts recorded in doc/failures.md; best figure at fast 1.303 V (attempt 3, before the compensation change for the extracted core)
- ldo:spec:vout_peak_line: VOUT's worst peak for VIN 1.6 <-> 2.2 V in 1 us is above 1.26 V at every corner: 1.288 V tt (no load, down step), 1.277 slow (no load, down step), 1.278 fast (0.1 mA, down step) (signoff sim, ea extracted, other blocks schematic); the up step peaks 1.263 to 1.276 V; three attempts recorded in doc/failures.md (a VIN-g capacitor, the pull-up boost, the catch into the pull-up); best figure 1.2615 V at fast on the schematic

## The model's figures

The model bench's printed figures at each corner, from the same run (view: model, except those it names as the transistors').

| figure | tt | slow | fast |
|---|---|---|---|
| fc_100u_mhz | 0.6614 | 0.5342 | 0.846 |
| fc_10m_mhz | 0.5412 | 0.4183 | 0.6902 |
| gm_100u_db | 16.46 | 17.94 | 14.46 |
| gm_100u_db, loop bench (extracted core) | 17.48 | 19.49 | 14.81 |
| gm_10m_db | 27.78 | 30.13 | 25.4 |
| gm_10m_db, loop bench (extracted core) | 28.71 | 31.09 | 26.33 |
| noise_err_pct | 0.5903 | 0.472 | 0.7175 |
| noise_model_uvrms | 39.96 | 37.97 | 42.12 |
| noise_transistors_uvrms | 40.2 | 38.15 | 42.43 |
| pm_100u_deg | 66.81 | 69.67 | 62.11 |
| pm_100u_deg, loop bench (extracted core) | 66.68 | 70.28 | 61.29 |
| pm_10m_deg | 66.76 | 65.41 | 65.39 |
| pm_10m_deg, loop bench (extracted core) | 66.79 | 66.03 | 64.94 |

## The logic's flow

The stock OpenROAD flow of cal_ctrl (flow/run.sh), from the same run (view: routed, with the flow's extracted parasitics; OpenSTA one corner at a time, 5% derate). The KLayout deck runs without the kit's global density rules, which hold a whole chip with its fill (doc/design.md).

| figure | value |
|---|---|
| route_drc | 0 |
| antenna_nets | 0 |
| klayout_drc | 0 |
| violations | 0 |
| cells | 95 |
| setup_slack_slow_ns | 9.291 |
| setup_slack_fast_ns | 9.588 |
| hold_slack_slow_ns | 0.2563 |
| hold_slack_fast_ns | 0.0798 |
| setup_slack_ns | 9.291 |
| hold_slack_ns | 0.0798 |

VOUT's error after trim over 10,000 samples of the model (trim quantisation, the divider's and the first stage's mismatch) is a longer run than CI's, `make model-mc`; doc/design.md ("Trim and mismatch") has its last figures and run.

## Curves

DC curves from `signoff sim signoff/ldo.toml curves --corner tt` (made by `make datasheet` on commit ae3dcb5; extracted core, static controls with code 32, untrimmed): VOUT 1.201 V at 0.1 mA and 1.201 V at 10 mA. The other plots are from the run above.

![the regulator bench's whole run at tt](typ.png)

typ.png: the regulator bench's whole run at tt (extracted core).

![the scored load steps at tt](ds_step.png)

ds_step.png: the scored load steps at tt (extracted core).

![the loop gain at 0.1 and 10 mA, tt](ds_loop.png)

ds_loop.png: the loop gain at 0.1 and 10 mA, tt (extracted core).

![the output noise density at 10 mA, every corner](ds_noise.png)

ds_noise.png: the output noise density at 10 mA, every corner (extracted core).

![VOUT against load and against VIN at DC, tt, code 32](ds_dc.png)

ds_dc.png: VOUT against load and against VIN at DC, tt, code 32 (extracted core).

![the drawn core, ea](ea_layout.png)

ea_layout.png: the drawn error amplifier (`make core-plot`).

![the routed logic, cal_ctrl](cal_ctrl_layout.png)

cal_ctrl_layout.png: the calibration logic after the stock OpenROAD flow (`make flow-plot`).
