# Crossing runs

The specification's rows are signed off at tt, ss_cold and ff_hot. Supply, temperature and the passives' corners also meet at other ends of their ranges, so every bench runs once more at the crossings below, on the same netlists and without mismatch samples. These runs are a design check and not a sign-off.

| Crossing | MOS | VDD (V) | VDDD (V) | Temperature (C) | Resistors | Capacitors | Sensor leakage (A) |
|---|---|---|---|---|---|---|---|
| ss_cold | ss | 1.08 | 1.08 | -20 | wcs | wcs | 1.1e-15 |
| ff_hot_low_supply | ff | 1.08 | 1.08 | 85 | bcs | bcs | 1e-11 |
| ss_hot_low_supply | ss | 1.08 | 1.08 | 85 | wcs | wcs | 1e-11 |
| ss_cold_fast_passives | ss | 1.08 | 1.08 | -20 | bcs | bcs | 1.1e-15 |
| ff_hot_slow_passives | ff | 1.32 | 1.32 | 85 | wcs | wcs | 1e-11 |
| tt_low_vddd | tt | 1.2 | 1.15 | 27 | typ | typ | 6.6e-14 |

A figure that has a limit in the specification is compared with every row on it. A value outside a row that holds at every corner is marked "missed", one outside a row that the specification sets at another corner only is marked "outside the tt limit" (or that corner's), and one outside a stretch row "stretch missed". Mismatch statistics are not compared, because each crossing runs the nominal circuit alone. A run that failed or was voided counts as a failure, and so does a figure with a limit that a run did not print. The tables leave out the intermediate .meas results, which are in each run's log.

Made by `make crossings` on 2026-12-21 from commit b17d4f7. Each run is `signoff sim crossings/pophit_crossings.toml BENCH --corner CROSSING --samples 0 -j 1`, at most 4 at once, with its folder under build/crossings/BENCH/CROSSING.

## Failures

- chain.wrong_decisions = 1 at ss_hot_low_supply
- startup.drift_mv = 1.048 at ff_hot_low_supply

## frontend

Netlists, as signoff reports them: schematic of pophit_drivers, pophit_bias, pophit_preamp, pophit_clamp.

| Figure | Limit | ss_cold | ff_hot_low_supply | ss_hot_low_supply | ss_cold_fast_passives | ff_hot_slow_passives | tt_low_vddd |
|---|---|---|---|---|---|---|---|
| gain_uv_per_e | at least 60 | 95.01 | 74.92 | 88.15 | 90.08 | 78.84 | 89.31 |
| gain_nc_uv_per_e |  | 107.9 | 86.11 | 99.23 | 104.7 | 88.67 | 102 |
| nr_follow |  | 0.1191 | 0.13 | 0.1117 | 0.1398 | 0.1109 | 0.1241 |
| threshold_step_mv |  | 12.23 | 11.84 | 12.67 | 11.98 | 11.63 | 12.37 |
| threshold_step_input_mv |  | 10.56 | 10.16 | 11.02 | 10.09 | 10.2 | 10.62 |
| pedestal_mv |  | 3.503 | -0.7991 | -0.7683 | 0.7436 | -1.294 | -4.136 |
| drift_mv |  | -1.624 | 0.6424 | -1.371 | -1.601 | 0.1409 | -1.658 |
| drift_input_mv |  | -1.096 | 0.7748 | -0.9038 | -1.018 | 0.3759 | -1.154 |
| vin_op_v |  | 0.5227 | 0.4172 | 0.5219 | 0.5228 | 0.4191 | 0.4697 |
| vout_op_v |  | 0.524 | 0.4152 | 0.5189 | 0.5215 | 0.4164 | 0.4639 |
| vref_v |  | 0.4079 | 0.2619 | 0.3584 | 0.4079 | 0.268 | 0.3405 |
| idd_front_ua |  | 16.35 | 19.6 | 17.83 | 16.35 | 20.84 | 18.74 |
| threshold_gap_k0_ps |  | 197.8 | 85.8 | 179 | 197.7 | 35 | 88.3 |
| threshold_gap_k5_ps |  | 197.5 | 87 | 179.9 | 197.5 | 35.6 | 87.8 |
| threshold_switch_gap_ps |  | 197.5 | 85.8 | 179 | 197.5 | 35 | 87.8 |
| i_vth |  | -2.025e-15 | -1.645e-15 | -1.977e-15 | -1.708e-15 | -1.89e-15 | -1.799e-15 |
| vth_charge_fc |  | 2.025 | 1.645 | 1.977 | 1.708 | 1.89 | 1.799 |
| nt_swing_mv |  | 170 | 170 | 170 | 170 | 170 | 170 |
| nt_cap_ff |  | 12.56 | 10.78 | 12.57 | 10.78 | 12.59 | 11.69 |
| nt_charge_fc |  | 2.136 | 1.832 | 2.136 | 1.832 | 2.14 | 1.987 |
| vth_charge_ratio |  | 0.9482 | 0.898 | 0.9255 | 0.9322 | 0.8835 | 0.9054 |

## chain

Netlists, as signoff reports them: schematic of pophit_bias, pophit_preamp, pophit_clamp, pophit_latch, pophit_drivers.

| Figure | Limit | ss_cold | ff_hot_low_supply | ss_hot_low_supply | ss_cold_fast_passives | ff_hot_slow_passives | tt_low_vddd |
|---|---|---|---|---|---|---|---|
| wrong_decisions | at most 0 | 0 | 0 | **1** missed (outside the tt limit) | 0 | 0 | 0 |
| wakeup_us | at most 5 | 3.115 | 3.115 | 3.115 | 3.115 | 3.115 | 3.115 |
| ivdd_avg_ua | at most 24 at tt | 19.55 | 23.22 | 21.1 | 19.54 | 25.45 (outside the tt limit) | 22.58 |
| q_row5 |  | 5.652e-17 | 5.652e-17 | 5.652e-17 | 5.652e-17 | 5.652e-17 | 5.652e-17 |
| hit_row1_0e |  | 0 | 0 | 0 | 0 | 0 | 0 |
| hit_row2_360e |  | 1 | 1 | 1 | 1 | 1 | 1 |
| hit_row3_1640e |  | 1 | 1 | 1 | 1 | 1 | 1 |
| hit_row4_0e |  | 0 | 0 | 0 | 0 | 0 | 0 |
| hit_row5_360e |  | 1 | 1 | 1 | 1 | 1 | 1 |
| hit_row6_1640e |  | 1 | 1 | 1 | 1 | 1 | 1 |
| hit_row7_360e |  | 1 | 1 | 1 | 1 | 1 | 1 |
| hit_row8_360e |  | 1 | 1 | 1 | 1 | 1 | 1 |
| hit_row9_16400e |  | 1 | 1 | 1 | 1 | 1 | 1 |
| hit_row10_360e |  | 1 | 1 | 0 | 1 | 1 | 1 |
| hit_row11_1640e |  | 1 | 1 | 1 | 1 | 1 | 1 |
| hit_row12_0e |  | 0 | 0 | 0 | 0 | 0 | 0 |
| hit_row1_wake2_360e |  | 1 | 1 | 1 | 1 | 1 | 1 |
| input_mv_row1_0e |  | -11.68 | -8.576 | -11.99 | -11.16 | -9.144 | -11.84 |
| input_mv_row2_360e |  | 21.62 | 16.91 | 19.05 | 20.52 | 17.82 | 19.72 |
| input_mv_row3_1640e |  | 118.7 | 110.9 | 121.1 | 112.1 | 124.6 | 126.6 |
| input_mv_row4_0e |  | -11.54 | -6.904 | -12.13 | -10.83 | -6.724 | -11.48 |
| input_mv_row5_360e |  | 21.57 | 16.85 | 19.23 | 20.4 | 17.68 | 19.64 |
| input_mv_row6_1640e |  | 118.5 | 110.8 | 121 | 112 | 124.6 | 126.5 |
| input_mv_row7_360e |  | 21.57 | 18.51 | 18.57 | 20.75 | 19.82 | 19.92 |
| input_mv_row8_360e |  | 21.34 | 17.01 | 18.99 | 20.26 | 17.87 | 19.51 |
| input_mv_row9_16400e |  | 183.6 | 217.2 | 237 | 175 | 257.9 | 220.3 |
| input_mv_row10_360e |  | 21.46 | 19.93 | 18.09 | 20.73 | 22.13 | 19.88 |
| input_mv_row11_1640e |  | 117.8 | 110.5 | 120.2 | 111.4 | 124.3 | 126.2 |
| input_mv_row12_0e |  | -11.56 | -6.954 | -12.27 | -10.86 | -6.666 | -11.53 |
| input_mv_row1_wake2_360e |  | 21.5 | 17.11 | 19.05 | 20.43 | 18.09 | 19.62 |
| injected_e |  | 352.8 | 352.8 | 352.8 | 352.8 | 352.8 | 352.8 |
| chain_gain_uv_per_e |  | 93.83 | 67.32 | 88.88 | 88.5 | 69.17 | 88.22 |
| restore_error_mv |  | 2.173 | 2.366 | 6.416 | 1.507 | 3.675 | 1.948 |
| flag_errors |  | 0 | 0 | 0 | 0 | 0 | 0 |

## offset

Netlists, as signoff reports them: schematic of pophit_latch.

| Figure | Limit | ss_cold | ff_hot_low_supply | ss_hot_low_supply | ss_cold_fast_passives | ff_hot_slow_passives | tt_low_vddd |
|---|---|---|---|---|---|---|---|
| offset_after_mv | sigma at most 1.5 over 30 samples, not compared | -0.1218 | -0.1806 | -0.1414 | -0.1414 | -0.2101 | -0.1708 |
| a1 |  | 7.005 | 6.944 | 7.174 | 7.005 | 6.751 | 6.777 |
| a2 |  | 7.553 | 4.559 | 5.416 | 7.553 | 4.223 | 5.161 |
| vos1_mv |  | -0 | -7.754e-11 | 2.724e-11 | -0 | 6.557e-11 | -0 |
| vos2_mv |  | -4.314e-09 | -3.566e-09 | 3.329e-09 | -4.314e-09 | 1.085e-09 | -8.279e-09 |
| vos_latch_mv |  | -0.0144 | -0.0144 | -0.0144 | -0.0144 | -0.0144 | -0.0144 |
| offset_before_mv |  | -0.0002722 | -0.0004549 | -0.0003708 | -0.0002722 | -0.0005053 | -0.0004118 |

## noise

Netlists, as signoff reports them: schematic of pophit_latch.

| Figure | Limit | ss_cold | ff_hot_low_supply | ss_hot_low_supply | ss_cold_fast_passives | ff_hot_slow_passives | tt_low_vddd |
|---|---|---|---|---|---|---|---|
| noise_mv | at most 0.6; stretch at most 0.3 | 0.256 | 0.3597 (stretch missed) | 0.3312 (stretch missed) | 0.2644 | 0.3582 (stretch missed) | 0.3128 (stretch missed) |
| a1 |  | 6.98 | 6.92 | 7.142 | 6.982 | 6.727 | 6.757 |
| a1a2 |  | 24.88 | 14.9 | 19.69 | 22.45 | 14.91 | 17.03 |
| c1_ff |  | 50.56 | 50.56 | 50.56 | 50.56 | 50.56 | 50.56 |
| noise_strobe_mv |  | 0.1641 | 0.2233 | 0.2051 | 0.1699 | 0.2229 | 0.1987 |
| noise_az_sampled_mv |  | 0.1384 | 0.1813 | 0.1653 | 0.1479 | 0.1726 | 0.1632 |
| noise_c1_ktc_mv |  | 0.05327 | 0.06391 | 0.06192 | 0.05326 | 0.06574 | 0.05992 |
| noise_latch_mv |  | 0.08678 | 0.1723 | 0.1304 | 0.09614 | 0.1722 | 0.138 |
| clamp_release_passed |  | 0.3728 | 0.3736 | 0.4585 | 0.3298 | 0.4011 | 0.3427 |
| noise_clamp_mv |  | 0.09528 | 0.1136 | 0.1394 | 0.08428 | 0.1219 | 0.09538 |

## supply

Netlists, as signoff reports them: schematic of pophit_bias, pophit_preamp, pophit_clamp, pophit_latch, pophit_drivers.

| Figure | Limit | ss_cold | ff_hot_low_supply | ss_hot_low_supply | ss_cold_fast_passives | ff_hot_slow_passives | tt_low_vddd |
|---|---|---|---|---|---|---|---|
| threshold_shift_mv | at most 2 | 0.9197 | 0.2205 | 1.019 | 1.017 | 0.0973 | 0.3107 |
| gain_nc_uv_per_e |  | 107 | 80.62 | 96.59 | 104.1 | 82.99 | 99.4 |
| trip_e |  | 236.9 | 161.9 | 279.5 | 213.9 | 185.7 | 209.6 |

## powerdown

Netlists, as signoff reports them: schematic of pophit_bias, pophit_preamp, pophit_clamp, pophit_latch, pophit_drivers.

| Figure | Limit | ss_cold | ff_hot_low_supply | ss_hot_low_supply | ss_cold_fast_passives | ff_hot_slow_passives | tt_low_vddd |
|---|---|---|---|---|---|---|---|
| ipd_na | at most 200 at ff_hot | 0.09804 | 57.99 | 1.261 | 0.09804 | 71.21 | 1.975 |
| ibias_pin_na |  | 0.0002375 | 3.528 | 0.05649 | 0.0002375 | 4.23 | 0.04631 |
| ipd_vddd_low_na |  | 0.09945 | 83.19 | 1.65 | 0.09946 | 101.3 | 3.532 |

## loops

Netlists, as signoff reports them: schematic of pophit_bias, pophit_preamp, pophit_clamp, pophit_latch.

| Figure | Limit | ss_cold | ff_hot_low_supply | ss_hot_low_supply | ss_cold_fast_passives | ff_hot_slow_passives | tt_low_vddd |
|---|---|---|---|---|---|---|---|
| preamp_pm_deg | at least 60 | 89.99 to 134.4 | 89.32 to 111.3 | 96.03 to 123.9 | 86.28 to 134.4 | 89.91 to 111.6 | 86.07 to 123.6 |
| reset_pm_deg | at least 45 | 89.99 to 91.69 | 89.32 to 108.2 | 96.03 to 101.7 | 86.28 to 88.03 | 89.91 to 109.4 | 86.07 to 104.6 |
| autozero_pm_deg | at least 60 | 78.85 | 98.82 | 89.79 | 77.55 | 101.8 | 96.04 |
| out_restore_v |  | 0.5228 | 0.417 | 0.5218 | 0.5228 | 0.4189 | 0.4695 |
| out_hold_error_mv |  | 0.005822 | 2.578 | 0.04032 | 0.005822 | 2.587 | 0.02618 |
| preamp_hold_loop_gain_max |  | 4.958 | 23.76 | 26.36 | 4.958 | 24.11 | 25.33 |
| preamp_ugf_hz |  | 208.4 | 1.546e+06 | 9.294e+04 | 208.4 | 1.592e+06 | 2.956e+04 |
| reset_ugf_hz |  | 7.305e+07 | 6.082e+07 | 5.459e+07 | 8.065e+07 | 5.267e+07 | 6.597e+07 |
| restore_ugf_hz |  | 7.421e+07 | 6.306e+07 | 5.668e+07 | 8.178e+07 | 5.501e+07 | 6.428e+07 |
| autozero_ugf_hz |  | 7.409e+07 | 1.077e+08 | 8.802e+07 | 7.527e+07 | 1.139e+08 | 1.214e+08 |
| autozero_dc_loop_gain |  | 7.54 | 4.559 | 5.414 | 7.54 | 4.222 | 5.159 |

## startup

Netlists, as signoff reports them: schematic of pophit_bias, pophit_preamp, pophit_clamp.

| Figure | Limit | ss_cold | ff_hot_low_supply | ss_hot_low_supply | ss_cold_fast_passives | ff_hot_slow_passives | tt_low_vddd |
|---|---|---|---|---|---|---|---|
| drift_mv | at most 1 | 0.8731 | **1.048** missed | 0.6707 | 0.8345 | 0.6649 | 0.9277 |
| vin_op_v |  | 0.3216 | 0.417 | 0.5194 | 0.3216 | 0.4189 | 0.4689 |
| vout_op_v |  | 0.7742 | 0.4189 | 0.588 | 0.7742 | 0.4209 | 0.4867 |
| drift_vss_mv |  | -0.8724 | 1.048 | -0.6691 | -0.8344 | 0.6649 | -0.9277 |
| vout_row_vss_v |  | 0.5079 | 0.4107 | 0.5091 | 0.5069 | 0.4138 | 0.4569 |
| drift_vdd_mv |  | -0.8731 | 1.048 | -0.6707 | -0.8345 | 0.6648 | -0.9244 |
| vout_row_vdd_v |  | 0.5079 | 0.4107 | 0.5091 | 0.5069 | 0.4138 | 0.457 |
| drift_op_mv |  | -0.8728 | 1.048 | -0.6692 | -0.8345 | 0.6649 | -0.9277 |
| vout_row_op_v |  | 0.5079 | 0.4107 | 0.5091 | 0.5069 | 0.4138 | 0.4569 |

## model

Netlists, as signoff reports them: schematic of pophit_bias, pophit_preamp, pophit_clamp, pophit_latch, pophit_drivers.

| Figure | Limit | ss_cold | ff_hot_low_supply | ss_hot_low_supply | ss_cold_fast_passives | ff_hot_slow_passives | tt_low_vddd |
|---|---|---|---|---|---|---|---|
| threshold_error_pct | at most 10 | 7.57 | 2.451 | 1.297 | 6.717 | 3.405 | 2.899 |
| fake_hit_probability | stretch at most 1e-06 | 1.261e-32 | 8.594e-06 (stretch missed) | 5.321e-28 | 5.829e-26 | 3.613e-07 | 8.422e-22 |
| gain_uv_per_e |  | 95.01 | 74.92 | 88.15 | 90.08 | 78.84 | 89.31 |
| threshold_step_mv |  | 12.23 | 11.84 | 12.68 | 11.98 | 11.63 | 12.37 |
| threshold_step_input_mv |  | 10.56 | 10.16 | 11.02 | 10.09 | 10.2 | 10.62 |
| vth_v |  | 0.17 | 0.17 | 0.17 | 0.17 | 0.17 | 0.17 |
| threshold_mv_per_v |  | 62.15 | 59.78 | 64.83 | 59.35 | 60.01 | 62.5 |
| drift_mv |  | -1.624 | 0.6424 | -1.371 | -1.601 | 0.1409 | -1.658 |
| drift_input_mv |  | -1.096 | 0.7748 | -0.9038 | -1.018 | 0.3759 | -1.154 |
| threshold_blocks_e |  | 185.3 | 143.8 | 226.8 | 171.2 | 162.8 | 174.7 |
| trip_offset_mv |  | -5.942 | -1.386 | -8.063 | -4.315 | -3.007 | -3.826 |
| offset_mv |  | -7.038 | -0.6108 | -8.967 | -5.333 | -2.631 | -4.98 |
| noise_disc_mv |  | 0.256 | 0.3597 | 0.3312 | 0.2644 | 0.3582 | 0.3128 |
| out_restore_v |  | 0.5228 | 0.417 | 0.5218 | 0.5228 | 0.4189 | 0.4695 |
| out_hold_error_mv |  | 0.007064 | 2.582 | 0.0412 | 0.007064 | 2.589 | 0.02815 |
| noise_preamp_mv |  | 1.455 | 2.105 | 1.773 | 1.442 | 2.163 | 1.588 |
| enc_e |  | 15.32 | 28.1 | 20.11 | 16.01 | 27.43 | 17.78 |
| restore_noise_in_mv |  | 0.8848 | 1.085 | 1.084 | 0.8877 | 1.085 | 0.9829 |
| cap_in_ff |  | 10.06 | 10.34 | 10.05 | 10.05 | 10.37 | 10.19 |
| restore_charge_e |  | 55.53 | 70.07 | 68.02 | 55.71 | 70.2 | 62.48 |
| restore_residue_uv_per_e |  | 3.049 | -18.72 | 4.786 | 2.555 | -19.65 | 4.097 |
| noise_reset_mv |  | 0.1693 | 1.312 | 0.3256 | 0.1423 | 1.379 | 0.256 |
| noise_input_mv |  | 1.487 | 2.506 | 1.833 | 1.473 | 2.59 | 1.639 |
| enc_total_e |  | 15.65 | 33.45 | 20.79 | 16.35 | 32.85 | 18.35 |
| threshold_transistor_e |  | 201.4 | 149.4 | 231 | 184.6 | 170.5 | 181.1 |
| threshold_model_e |  | 186.2 | 145.8 | 228 | 172.2 | 164.7 | 175.8 |
| threshold_error_signed_pct |  | -7.57 | -2.451 | -1.297 | -6.717 | -3.405 | -2.899 |
| fake_hit_check1_vth_mv |  | -57.59 | 87.31 | -72.56 | -32.13 | 56.55 | -18.69 |
| fake_hit_check1_counted |  | 0.0084 | 0.0084 | 0.0084 | 0.0084 | 0.0084 | 0.0084 |
| fake_hit_check1_computed |  | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 |
| fake_hit_check2_vth_mv |  | -44.38 | 110.4 | -56.96 | -18.44 | 80.36 | -4.221 |
| fake_hit_check2_counted |  | 0.00206 | 0.00206 | 0.00206 | 0.00206 | 0.00206 | 0.00206 |
| fake_hit_check2_computed |  | 0.002 | 0.002 | 0.002 | 0.002 | 0.002 | 0.002 |
| fake_hit_vth_20mv |  | 1.284e-08 | 0.2355 | 1.067e-08 | 4.775e-06 | 0.06952 | 7.179e-05 |
| fake_hit_vth_40mv |  | 7.551e-11 | 0.1155 | 1.41e-10 | 8.336e-08 | 0.02602 | 2.501e-06 |
| fake_hit_vth_60mv |  | 2.242e-13 | 0.04698 | 1.143e-12 | 7.753e-10 | 0.008058 | 4.978e-08 |
| fake_hit_vth_80mv |  | 3.351e-16 | 0.0157 | 5.663e-15 | 3.825e-12 | 0.002054 | 5.635e-10 |
| fake_hit_vth_100mv |  | 2.515e-19 | 0.004283 | 1.715e-17 | 9.98e-15 | 0.0004293 | 3.613e-12 |
| fake_hit_vth_120mv |  | 9.469e-23 | 0.0009482 | 3.168e-20 | 1.374e-17 | 7.334e-05 | 1.309e-14 |
| fake_hit_vth_140mv |  | 1.785e-26 | 0.0001698 | 3.567e-23 | 9.961e-21 | 1.022e-05 | 2.676e-17 |
| fake_hit_vth_160mv |  | 1.684e-30 | 2.453e-05 | 2.447e-26 | 3.799e-24 | 1.159e-06 | 3.08e-20 |
| fake_hit_vth_170mv |  | 1.261e-32 | 8.594e-06 | 5.321e-28 | 5.829e-26 | 3.613e-07 | 8.422e-22 |
| fake_hit_vth_180mv |  | 7.938e-35 | 2.851e-06 | 1.022e-29 | 7.614e-28 | 1.069e-07 | 1.994e-23 |

## noise_breakdown

Netlists, as signoff reports them: schematic of pophit_bias, pophit_preamp, pophit_clamp.

| Figure | Limit | ss_cold | ff_hot_low_supply | ss_hot_low_supply | ss_cold_fast_passives | ff_hot_slow_passives | tt_low_vddd |
|---|---|---|---|---|---|---|---|
| out_hold_error_mv |  | 0.007064 | 2.582 | 0.0412 | 0.007064 | 2.589 | 0.02815 |
| noise_total_mv |  | 1.455 | 2.105 | 1.773 | 1.442 | 2.163 | 1.588 |
| noise_sum_mv |  | 1.455 | 2.104 | 1.772 | 1.442 | 2.162 | 1.588 |
| noise_input_mv |  | 0.8113 | 0.9273 | 0.9538 | 0.7953 | 0.9486 | 0.8661 |
| noise_load_cascode_mv |  | 1.03 | 1.236 | 1.259 | 1.01 | 1.266 | 1.123 |
| noise_bias_mv |  | 0.3396 | 0.4132 | 0.3866 | 0.3754 | 0.3791 | 0.3839 |
| noise_feedback_mv |  | 0.03997 | 1.204 | 0.3029 | 0.03909 | 1.272 | 0.1627 |
| noise_threshold_switches_mv |  | 0.2001 | 0.2183 | 0.2411 | 0.1829 | 0.2366 | 0.2079 |
| noise_clamp_mv |  | 0.03137 | 0.03253 | 0.03571 | 0.03177 | 0.03129 | 0.02815 |
| noise_discriminator_mv |  | 0.4687 | 0.59 | 0.5657 | 0.4783 | 0.574 | 0.5202 |
| noise_other_mv |  | 0.1398 | 0.156 | 0.1583 | 0.1383 | 0.1556 | 0.1448 |
