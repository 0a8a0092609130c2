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
| en | vddl | enable: low resets the logic and holds the pass device off |
| ready | vddl | high once the offset is trimmed and VOUT is in band |
| run, eq, cmpclk, cmpout, ok, pg, t0..t5 | vddl | between the analog block (ldo) and the logic (cal_ctrl); ports of the analog block for its benches |

## Sequence

1. VIN first: with VDDL absent or en low the pass device is held off (its gate at VIN) and the
   feedback input at VREF; the bias starts by itself.
2. VDDL, then en. en must stay low until VDDL is valid.
3. Calibration: two clocks to settle, then six bits from the MSB at three clocks a bit (20 us at
   1 MHz); the pass device stays off meanwhile.
4. run: the loop closes with the code held; VOUT rises, and ready follows four clocks after the
   power-good comparator sees VOUT in band.
5. A brown-out (VOUT below the power-good trip for two samples) drops ready; it rises again once
   VOUT is back, with no new calibration.
6. en low, or VDDL or the bias lost: the pass device is off at once. The bias falling while en is
   high restarts the calibration when it returns.

## Characteristics

Run: `signoff run signoff/ldo.toml` on commit 78cb823, report written 2026-12-25 12:13 UTC, verdict SIGNOFF OPEN. The sources are those of the run.

Corners: tt (tt, 1.8 V, 27 C), slow (ss, 1.6 V, -20 C), fast (ff, 2.2 V, 85 C). A row names its corners where the specification names fewer; "samples" is the fixed-seed mismatch run at tt.

Views: *extracted core* is a transistor simulation in which the error amplifier ea comes from its drawn layout (Magic extraction, capacitance only) and every other block from its schematic (signoff's own table calls these "on the schematic", as only ea has a layout); *model* is the Python model of the loop (model/) with its parameters from block simulations at the same corner; *RTL* is the calibration logic in Icarus; *routed* is the logic after the stock OpenROAD flow.

| row | what | limit | tt | slow | fast | view | status |
|---|---|---|---|---|---|---|---|
| noise | output noise, 10 Hz to 100 kHz at 10 mA, from .noise with the extracted core | ≤ 90 uVrms | 40.06 | 38 | 42.32 | extracted core | met |
| vout_trimmed | \|VOUT - 1.2 V\| after trim at 1 mA, with the calibration logic acting | ≤ 8 mV | 0.555 | 0.45 | 0.67 | extracted core | met |
| vout_trimmed_mismatch | \|VOUT - 1.2 V\| after trim at 1 mA, every sample of a fixed-seed mismatch run | ≤ 8 mV | 0.073 to 1.771 (10 samples) | – | – | extracted core | met |
| phase_margin, iload=100u | loop phase margin at 0.1 and 10 mA, extracted core | ≥ 45 deg | 54.89 | 58.67 | 49.43 | extracted core | met |
| phase_margin, iload=10m | loop phase margin at 0.1 and 10 mA, extracted core | ≥ 45 deg | 56.25 | 55.8 | 54.25 | extracted core | met |
| gain_margin, iload=100u | loop gain margin at 0.1 and 10 mA, extracted core | ≥ 10 dB | 16.4 | 18.5 | 13.62 | extracted core | met |
| gain_margin, iload=10m | loop gain margin at 0.1 and 10 mA, extracted core | ≥ 10 dB | 28.15 | 30.64 | 25.59 | extracted core | met |
| dropout | VIN - VOUT where VOUT is 1% low, at 10 mA | ≤ 300 mV | – | 187.9 | – | extracted core | met |
| load_step | worst VOUT excursion for load steps 0.1 to 5 mA and back, 1 us edges | ≤ 150 mV | 116 | 115.9 | 117.6 | extracted core | met |
| load_step_settle | worst \|VOUT - 1.2 V\| from 10 us after each step edge to the end of its plateau | ≤ 1 % | 0.04717 | 0.03825 | 0.05742 | extracted core | met |
| ready | enable to calibrated and VOUT within 1% | ≤ 60 us | 32.01 | 33 | 31 | extracted core | met |
| quiescent | input current less load current, plus the 1.2 V supply's current, at 0.1 mA load | ≤ 120 uA | 89.71 | – | – | extracted core | met |
| psrr_10k (stretch) | rejection of VIN ripple at 10 kHz, 10 mA | ≥ 40 dB | 69.6 | 63.85 | 72.63 | extracted core | met (stretch) |
| noise_stretch (stretch) | output noise, 10 Hz to 100 kHz at 10 mA | ≤ 60 uVrms | 40.06 | 38 | 42.32 | extracted core | met (stretch) |
| tail_saturated, vdd=1.5 | first-stage tail: V_SD less its saturation voltage | ≥ 0 mV | – | 309.6 | – | extracted core | met |
| lv_stress | highest voltage between any two terminals of any sg13_lv device, through the whole run | ≤ 1.3 V | 1.251 | 1.237 | 1.291 | extracted core | met |
| regulates_typical | worst \|VOUT - 1.2 V\| at the end of each load plateau, through enable, calibration and steps | ≤ 1 % | 0.04783 | – | – | extracted core | met |
| regulates | worst \|VOUT - 1.2 V\| at the end of each load plateau, through enable, calibration and steps | ≤ 1 % | 0.04783 | 0.04033 | 0.05833 | extracted core | met |
| bias_startup | from VIN reaching 90% to the bias current within 10% of its final value | ≤ 10 us | 0.986 | 1.074 | 0.9385 | extracted core | met |
| model_noise | integrated noise of the model against the transistors' .noise, same corner | ≤ 20 % | 0.6895 | 0.5981 | 0.797 | model | met |
| logic_bench | failed checks of the self-checking bench around the model | ≤ 0 | 0 (no corner) | – | – | RTL | met |
| logic_reset | outputs unknown after reset in Icarus | ≤ 0 | 0 (no corner) | – | – | RTL | met |
| flow_violations | routing and DRC violations of the logic's stock flow | ≤ 0 | 0 (no corner) | – | – | routed | met |
| flow_setup | worst setup slack, slow and fast corners, 5% derate | ≥ 0 ns | 9.203 (no corner) | – | – | routed | met |
| flow_hold | worst hold slack, slow and fast corners, 5% derate | ≥ 0 ns | 0.0992 (no corner) | – | – | routed | met |
| vout_trimmed_slow_ramp | \|VOUT - 1.2 V\| at 1 mA after a calibration that ran during a slow VIN ramp | ≤ 8 mV | 0.073 to 1.77 (10 samples) | – | – | extracted core | met |
| ready_after_vin | VIN when ready first rises: ready may not rise before VIN can hold VOUT at 1.2 V | ≥ 1.2 V | 1.262 to 1.3 (10 samples) | – | – | extracted core | met |
| node_low | lowest voltage of any node of the IP through the whole run | ≥ -0.3 V | -0.1321 | -0.1367 | -0.1597 | extracted core | met |
| vout_at_ready | \|VOUT - 1.2 V\| when ready first rises: ready says calibrated and VOUT in band | ≤ 12 mV | 0.555 | 0.45 | 0.669 | extracted core | met |
| ready_through_steps | ready's lowest level over the scored load steps (130-140 and 160-170 us), as a fraction of vddl | ≥ 0.5 vddl | 1 | 1 | 1 | extracted core | met |
| ready_dip_fall | ready's fall in the VIN dip after VOUT first falls below 1.164 V (999 if ready never falls) | ≤ 5 us | 3.914 | 3.843 | 3.956 | extracted core | met |
| ready_back | ready's rise after VOUT's last return above 1.164 V from the dip (999 if ready never rises) | ≤ 10 us | 4.656 | 5.696 | 4.558 | extracted core | met |
| vout_peak_dip | VOUT's peak after the VIN dip to 1.3 V and its return in 1 us, at 10 mA | ≤ 1.26 V | 1.306 | 1.285 | 1.335 | extracted core | missed |

Open on signoff/pending at this commit:

- ldo:spec:vout_peak_dip: VOUT's peak after the VIN dip to 1.3 V and back (10 mA) is above 1.26 V at every corner: 1.306 V tt, 1.285 slow, 1.335 fast (CI; ea extracted, other blocks schematic); it was 1.457 V at fast before; three attempts recorded in doc/failures.md (an engaged v1 clamp, an overshoot catch, the boost released on the v1 clamp); the catch and the release are kept; best figure at fast 1.303 V (attempt 3, before the compensation change for the extracted core)

## The model's figures

The model bench's printed figures at each corner, from the same run (view: model, except those it names as the transistors').

| figure | tt | slow | fast |
|---|---|---|---|
| fc_100u_mhz | 0.7871 | 0.6433 | 0.9893 |
| fc_10m_mhz | 0.642 | 0.499 | 0.809 |
| gm_100u_db | 15.51 | 17.04 | 13.41 |
| gm_100u_db, loop bench (extracted core) | 16.4 | 18.5 | 13.62 |
| gm_10m_db | 27.25 | 29.64 | 24.76 |
| gm_10m_db, loop bench (extracted core) | 28.15 | 30.64 | 25.59 |
| noise_err_pct | 0.6895 | 0.5981 | 0.797 |
| noise_model_uvrms | 39.78 | 37.77 | 41.98 |
| noise_transistors_uvrms | 40.06 | 38 | 42.32 |
| pm_100u_deg | 55.1 | 58.11 | 50.38 |
| pm_100u_deg, loop bench (extracted core) | 54.89 | 58.67 | 49.43 |
| pm_10m_deg | 56.35 | 55.3 | 54.96 |
| pm_10m_deg, loop bench (extracted core) | 56.25 | 55.8 | 54.25 |

## The logic's flow

The stock OpenROAD flow of cal_ctrl (flow/run.sh), from the same run (view: routed, with the flow's extracted parasitics; OpenSTA one corner at a time, 5% derate). The KLayout deck runs without the kit's global density rules, which hold a whole chip with its fill (doc/design.md).

| figure | value |
|---|---|
| route_drc | 0 |
| antenna_nets | 0 |
| klayout_drc | 0 |
| violations | 0 |
| cells | 136 |
| setup_slack_slow_ns | 9.203 |
| setup_slack_fast_ns | 9.556 |
| hold_slack_slow_ns | 0.3067 |
| hold_slack_fast_ns | 0.0992 |
| setup_slack_ns | 9.203 |
| hold_slack_ns | 0.0992 |

VOUT's error after trim over 10,000 samples of the model (trim quantisation, the divider's and the first stage's mismatch) is a longer run than CI's, `make model-mc`; doc/design.md ("Trim and mismatch") has its last figures and run.

## Curves

DC curves from `signoff sim signoff/ldo.toml curves --corner tt` (made by `make datasheet` on commit 78cb823; extracted core, static controls with code 32, untrimmed): VOUT 1.201 V at 0.1 mA and 1.201 V at 10 mA. The other plots are from the run above.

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
