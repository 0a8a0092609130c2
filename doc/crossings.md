# Crossings of the corners

Each block's bench, and the loop bench, run once at the crossings of the specification's ranges
that the three sign-off corners do not reach, plus the dropout bench at ss, 85 C. The corners
are in crossings/corners.toml (a configuration outside signoff/, which includes
signoff/ldo.toml); `make crossings` ran them on 2026-12-25, one `signoff sim crossings/corners.toml
BENCH --corner CORNER` at a time, ea extracted from its layout, the other blocks schematic. Every
block worked at every crossing and no locked row was missed; no case needed a new row.

| corner | process | VIN | temperature | res, cap | vddl |
|---|---|---|---|---|---|
| ss_hot | ss | 1.6 V | 85 C | wcs | 1.14 V |
| ff_hot_low | ff | 1.6 V | 85 C | bcs | 1.26 V |
| tt_cold | tt | 1.8 V | -20 C | typical | 1.2 V |
| tt_hot | tt | 1.8 V | 85 C | typical | 1.2 V |
| ss_rc_bcs | ss | 1.6 V | -20 C | bcs | 1.14 V |
| ff_rc_wcs | ff | 2.2 V | 85 C | wcs | 1.26 V |

Figures, in the order of the corners above:

| bench | figure | ss_hot | ff_hot_low | tt_cold | tt_hot | ss_rc_bcs | ff_rc_wcs |
|---|---|---|---|---|---|---|---|
| loop, 0.1 / 10 mA | pm_deg (≥ 45) | 56.4 / 53.7 | 50.3 / 50.9 | 55.9 / 56.7 | 53.2 / 55.4 | 54.0 / 53.3 | 55.1 / 57.4 |
| | gm_db (≥ 10) | 17.0 / 31.0 | 13.9 / 27.6 | 17.0 / 28.2 | 15.4 / 27.8 | 15.7 / 28.0 | 16.6 / 28.6 |
| | lg_dc_db | 97.7 / 68.7 | 99.0 / 85.4 | 99.8 / 97.0 | 99.0 / 93.0 | 101.6 / 81.9 | 97.2 / 94.6 |
| | ugf_mhz | 0.66 / 0.47 | 0.98 / 0.70 | 0.79 / 0.66 | 0.80 / 0.64 | 0.99 / 0.75 | 0.65 / 0.55 |
| dropout | vdo_mv (≤ 300) | 204.9 | – | – | – | – | – |
| bias_blk | i_unit_ua | 1.04 | 1.39 | 0.83 | 1.21 | 0.97 | 1.05 |
| | cas_vs_v | 0.40 | 0.32 | 0.32 | 0.37 | 0.27 | 0.41 |
| | okh_rise_v / okh_fall_v | 1.29 / 1.22 | 1.22 / 1.16 | 1.21 / 1.16 | 1.26 / 1.19 | 1.28 / 1.24 | 1.17 / 1.11 |
| | iq_bias_ua | 4.95 | 6.60 | 3.99 | 5.78 | 4.62 | 5.16 |
| | startup_static_na | 7.4 | 22.7 | 34.3 | 38.9 | 1.2 | 181.3 |
| shift_blk | ls_tpd_ns / ds_tpd_ns | 10.2 / 10.0 | 6.6 / 10.0 | 4.9 / 7.0 | 6.6 / 10.0 | 7.3 / 7.0 | 4.5 / 10.4 |
| | ls_lost_us | 0.54 | 0.36 | 0.49 | 0.31 | 1.72 | 0.18 |
| | ls_y_powerup_v | 0.010 | 0.007 | 0.013 | 0.009 | 0.015 | 0.007 |
| calsw_blk | fb_ron_k | 1.71 | 0.92 | 0.50 | 0.69 | 1.57 | 0.34 |
| | eq_ron_k | 4.6 | 0.5 | 1.8 | 1.2 | 15.0 | 0.5 |
| | g_hold_mv | 8.5 | 6.5 | 5.4 | 6.5 | 7.2 | 4.7 |
| comparator_blk | cmp_res_mv | 0.027 | 0.074 | 0.025 | 0.024 | 0.074 | 0.025 |
| | cmp_tpd_ns | 7.7 | 3.6 | 4.6 | 5.0 | 6.5 | 4.3 |
| | cmp_kick_mv | 3.1 | 10.4 | 4.4 | 5.7 | 4.5 | 5.2 |
| trimdac_blk | dac_lsb_na | 31.0 | 31.4 | 31.1 | 31.2 | 30.9 | 31.5 |
| | dac_dnl_lsb / dac_inl_lsb | 0.033 / 0.021 | 0.006 / 0.011 | 0.019 / 0.014 | 0.022 / 0.015 | 0.031 / 0.020 | 0.006 / 0.011 |
| pgood_blk | trip_fall_pct / trip_rise_pct | 97.26 / 98.75 | 97.40 / 98.50 | 97.13 / 98.30 | 97.32 / 98.61 | 97.08 / 98.51 | 97.42 / 98.46 |
| | itot_ua (≤ 3) | 1.92 | 2.69 | 1.58 | 2.29 | 1.76 | 2.08 |
| | pg_novin_v | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| ea_blk | pm_deg (0.1 mA, bench-side bias) | 61.1 | 59.1 | 57.3 | 59.8 | 58.2 | 59.4 |
| cal_ctrl_blk | code / code_err_lsb | 37 / -0.97 | 37 / -0.89 | 37 / -0.95 | 37 / -0.93 | 38 / -0.01 | 37 / -0.88 |
| | pulse_ready_min, cal_restart_ok | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 |

Read with care: at ss_hot the loop's DC gain at 10 mA falls to 68.7 dB (stage 2's sink cascode
near triode with g low, as at slow; above the 60 dB the loop wants). The start-up's static
current after start is 181 nA at ff_rc_wcs (the injector's pull-up leaking while the bias runs).
The comparator's kickback is 10.4 mV at ff_hot_low, on the bench's 10 MOhm input. shift_blk's
ds_tr_ns reads -0.14 ns at ff_rc_wcs, a measure of an edge too fast for its sampling; its
propagation delay beside it is 10.4 ns. cal_ctrl_blk's code ends up to one LSB below the ideal
one, the SAR's known bias.
