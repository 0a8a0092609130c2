# cutwater-ldo: review table

Each finding of the plan's review (cutwater-ldo: design review of the plan, the table of
findings) with the bench, case or run of this project that shows it, and its status today.
Figures are schematic, from `signoff run signoff/ldo.toml` of 2026-12-25 unless another run is
named.

| id | finding | bench, case or run | status |
|---|---|---|---|
| O1 | The pass gate's own capacitance does Cm2's job and halves the gain margin at light load. | loop bench at 0.1 mA: gm_db, with cg_pf (the pass device's cgg) printed. Cm2 4.8 pF against 1.5 x (0.96 pF + 0.15 pF of gate-bus estimate) = 1.7 pF; pass device 1000u/0.45u for dropout 188 mV at slow (limit 300). | met on the schematic: GM 14.9 dB tt, 17.1 slow, 12.2 fast at 0.1 mA; cg_pf 0.96 pF (tt, 0.1 mA). Extracted core not built. |
| O2, B1 | A class-A sink on g can't slew it within the quiescent budget. | class-AB sink on g (ea: boost mirror 1:40 from v1's fall); regulator bench step_mv at every corner; iq at tt. | met on the schematic: step 107.7 mV tt, 107.6 slow, 109.3 fast (limit 150); Iq 79.0 uA tt (limit 120). |
| O3, B2 | The feedforward as budgeted gives no left-half-plane zero. | gm2 degenerated (8 kOhm of rppd under a 6u/6u transconductor), ffwd 30u/6u at about 55 uA; loop bench writes the loop gain, `make loopfit` fits its poles and zeros (scripts/loopfit.py, 5 poles and 3 zeros, 10 Hz to 30 MHz). | shown, recorded run outside CI (`make loopfit`, 2026-12-25, tt): at 0.1 mA the left-half-plane zero is at 0.90 MHz on the first non-dominant pole (0.88 MHz), the next pole at 2.24 MHz, right-half-plane zeros at 22.9 MHz and above; fit within 0.06 dB / 0.6 deg. At 10 mA: zeros 1.05 and 3.86 MHz LHP, poles 0.58 and 2.56 MHz, RHP zero 31 MHz; fit within 0.45 dB but 22 deg at the band's top. Not printed by the loop bench itself, and not run at slow or fast. |
| O4 | g follows VIN but was not called an hv node. | every device on g is sg13_hv (pass, stage 2's mirror and sink, calsw's hold, Cm2 as cap_cmim); regulator bench lv_peak_v over the whole run, from the generated probes of every lv device's terminal pairs (scripts/lvprobe.py). | met at tt (1.290 V, a trim DAC inverter's output on vddl); slow 1.319 V (v1 to vss, at 8.4 us as VIN first ramps with VDDL absent) and fast 1.354 V (vddl to the comparator's xo1) not met; none on g (signoff/pending). |
| O5 | step_mv and settle_pct would be scored on unset edges. | regulator bench: scored edges 0.1 -> 5 and 5 -> 0.1 mA (1 us), 10 mA reached over an unscored 5 us edge, reg_pct at the end of every plateau. | done: the unscored edge's dip is printed as dip10_mv (59 mV at each corner), not bound. |
| L1 | The "pass off" safe state needed VDDL and the bias. | regulator bench starts with VIN alone for 20 us (VDDL absent, i.e. VDDL late); calsw holds g at vin unless run_h AND ok_h; lshift's set path needs vddl; shift_blk covers vddl absent and lost. | shown: VOUT stays at 0 V while VDDL is absent (doc/typ.png); lv_peak_v covers that part of the run. |
| L2 | Disable under load drags v1 below ground through Cm1. | v1 low clamp (ea: replica of the transconductor at a tenth of its current); regulator bench ends with disable at 10 mA, inside lv_peak_v. | shown: after disable at 10 mA v1 stays at 0.071 V or more at tt (0.121 slow, 0.027 fast), never below vss; the lv peaks of the run are elsewhere (O4's row). |
| L3, B5 | The sequencer knew nothing of VIN or the bias. | cal_ctrl: reset while en is low, en and ok through two flops, SAR only on en and ok, ok falling restarts. The ramp bench (in CI) holds en high from 1 us, before VIN (0 to 1.8 V over 1 ms) and with VDDL present. The block bench cal_ctrl_blk (the logic through d_cosim with the real comparator and DAC; run with `signoff sim`, not in CI) drops ok at 40 us with en high and raises it at 45 us. | shown in the ramp bench: ok_h rose at VIN 1.21 to 1.25 V, ready at 1.25 to 1.29 V, VOUT within 1.24 mV over 10 mismatch samples (row vout_trimmed_slow_ramp); that run found dshift raising ok with VIN absent, fixed (doc/failures.md), and guarded by the row ready_after_vin (VIN at ready's first rise at least 1.2 V). cal_ctrl_blk at tt (2026-12-25): ready and run drop with ok and the calibration runs again (cal_restart_ok = 1, ready again 21.5 us after ok returns), code within one LSB of the planted offset's (code_err_lsb -0.94). The logic's own self-checking bench is pending. |
| L4 | Recovery from dropout overshoots with nothing limiting windup. | v1 low clamp; regulator bench: VIN dip to 1.3 V and back in 1 us at 10 mA; vout_peak_dip_v printed, lv_peak_v covers it. | shown, printed and not bound: VOUT peaks 1.362 V tt, 1.305 V slow, 1.457 V fast after the return (the plan estimated 1.5 V with no clamp). |
| L5 | A fast VIN ramp hides a dead start-up. | startup bench: bias from its zero-current state (.ic under uic at DC VIN), a 1 ms ramp, a dip and return, every corner; bias_us is the worst of the three. | met on the schematic: 0.99 us tt, 1.07 slow, 0.94 fast (limit 10). |
| B3 | The loop equations left out beta = 1/2. | loop bench prints the crossover; Cm1 7.4 pF sized with beta = 1/2. | shown: crossover 0.95 MHz tt at 0.1 mA (0.59 to 1.20 MHz over corners and loads); 40.4 dB at 10 kHz tt (38.4 slow); psrr 72.2 dB tt, 64.7 slow (stretch 40). |
| B4 | The trim range and the comparator's resolution did not follow from stage 1 or the kit. | trimdac full scale 2.05 uA of a 10 uA tail (LSB 0.6 mV at VOUT); Cm1 isolated from v1 while calibrating; 3 clocks a bit; regulator bench vout_err_mv over 10 mismatch samples, code and untrimmed offset printed. | met on the schematic: 0.14 to 1.24 mV over the mismatch run (limit 8); codes 29 to 33. The range was not swept at -20 C with mismatch. |

Cases of the second reading of the plan: doc/design_review.rst.
