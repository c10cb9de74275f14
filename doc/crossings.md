# Crossing runs

The specification's rows are signed off at tt, ss_cold and ff_hot. Supply, temperature and the passives' corners also meet at other ends of their ranges, so every bench runs once more at the crossings below, on the same netlists and without mismatch samples. These runs are a design check and not a sign-off.

| Crossing | MOS | VDD (V) | VDDD (V) | Temperature (C) | Resistors | Capacitors | Sensor leakage (A) |
|---|---|---|---|---|---|---|---|
| ss_cold | ss | 1.08 | 1.08 | -20 | wcs | wcs | 1.1e-15 |
| ff_hot_low_supply | ff | 1.08 | 1.08 | 85 | bcs | bcs | 1e-11 |
| ss_cold_fast_passives | ss | 1.08 | 1.08 | -20 | bcs | bcs | 1.1e-15 |
| ff_hot_slow_passives | ff | 1.32 | 1.32 | 85 | wcs | wcs | 1e-11 |
| tt_low_vddd | tt | 1.2 | 1.15 | 27 | typ | typ | 6.6e-14 |

A figure that has a limit in the specification is compared with every row on it. A value outside a row that holds at every corner is marked "missed", one outside a row that the specification sets at another corner only is marked "outside the tt limit" (or that corner's), and one outside a stretch row "stretch missed". Mismatch statistics are not compared, because each crossing runs the nominal circuit alone. A run that failed or was voided counts as a failure, and so does a figure with a limit that a run did not print. The tables leave out the intermediate .meas results, which are in each run's log.

Made by `make crossings` on 2026-12-21 from commit 40a679d. Each run is `signoff sim crossings/pophit_crossings.toml BENCH --corner CROSSING --samples 0 -j 1`, at most 4 at once, with its folder under build/crossings/BENCH/CROSSING.

## Failures

- startup.drift_mv = 1.071 at ff_hot_low_supply

## frontend

Netlists, as signoff reports them: schematic of pophit_drivers, pophit_bias, pophit_preamp, pophit_clamp.

| Figure | Limit | ss_cold | ff_hot_low_supply | ss_cold_fast_passives | ff_hot_slow_passives | tt_low_vddd |
|---|---|---|---|---|---|---|
| gain_uv_per_e | at least 60 | 94.95 | 71.99 | 89.93 | 78.82 | 89.37 |
| gain_nc_uv_per_e |  | 107.8 | 82.83 | 104.6 | 88.68 | 102.1 |
| nr_follow |  | 0.1194 | 0.1309 | 0.1401 | 0.1111 | 0.1244 |
| threshold_step_mv |  | 12.21 | 11.85 | 11.97 | 11.63 | 12.36 |
| threshold_step_input_mv |  | 10.54 | 10.17 | 10.08 | 10.2 | 10.61 |
| pedestal_mv |  | 3.364 | -0.9948 | 0.5221 | -1.479 | -4.301 |
| drift_mv |  | -1.579 | 0.6531 | -1.547 | 0.1646 | -1.637 |
| drift_input_mv |  | -1.054 | 0.7941 | -0.9694 | 0.4069 | -1.128 |
| vin_op_v |  | 0.5228 | 0.4172 | 0.5229 | 0.4192 | 0.4698 |
| vout_op_v |  | 0.524 | 0.415 | 0.5214 | 0.4163 | 0.4638 |
| vref_v |  | 0.4079 | 0.2619 | 0.4079 | 0.268 | 0.3405 |
| idd_front_ua |  | 16.35 | 19.61 | 16.35 | 20.85 | 18.74 |
| threshold_gap_k0_ps |  | 197.6 | 85.6 | 197.5 | 35 | 88.4 |
| threshold_gap_k5_ps |  | 197.6 | 87 | 197.5 | 35.3 | 87.8 |
| threshold_switch_gap_ps |  | 197.6 | 85.6 | 197.5 | 35 | 87.8 |
| i_vth |  | -2.031e-15 | -1.647e-15 | -1.709e-15 | -1.894e-15 | -1.801e-15 |
| vth_charge_fc |  | 2.031 | 1.647 | 1.709 | 1.894 | 1.801 |
| nt_swing_mv |  | 170 | 170 | 170 | 170 | 170 |
| nt_cap_ff |  | 12.56 | 10.78 | 10.78 | 12.59 | 11.69 |
| nt_charge_fc |  | 2.135 | 1.832 | 1.832 | 2.14 | 1.987 |
| vth_charge_ratio |  | 0.9509 | 0.8991 | 0.9329 | 0.8852 | 0.9065 |

## chain

Netlists, as signoff reports them: schematic of pophit_bias, pophit_preamp, pophit_clamp, pophit_latch, pophit_drivers.

| Figure | Limit | ss_cold | ff_hot_low_supply | ss_cold_fast_passives | ff_hot_slow_passives | tt_low_vddd |
|---|---|---|---|---|---|---|
| wrong_decisions | at most 0 | 0 | 0 | 0 | 0 | 0 |
| wakeup_us | at most 5 | 3.115 | 3.115 | 3.115 | 3.115 | 3.115 |
| ivdd_avg_ua | at most 24 at tt | 19.55 | 23.23 | 19.54 | 25.46 (outside the tt limit) | 22.58 |
| q_row5 |  | 5.652e-17 | 5.652e-17 | 5.652e-17 | 5.652e-17 | 5.652e-17 |
| hit_row1_0e |  | 0 | 0 | 0 | 0 | 0 |
| hit_row2_360e |  | 1 | 1 | 1 | 1 | 1 |
| hit_row3_1640e |  | 1 | 1 | 1 | 1 | 1 |
| hit_row4_0e |  | 0 | 0 | 0 | 0 | 0 |
| hit_row5_360e |  | 1 | 1 | 1 | 1 | 1 |
| hit_row6_1640e |  | 1 | 1 | 1 | 1 | 1 |
| hit_row7_360e |  | 1 | 1 | 1 | 1 | 1 |
| hit_row8_360e |  | 1 | 1 | 1 | 1 | 1 |
| hit_row9_16400e |  | 1 | 1 | 1 | 1 | 1 |
| hit_row10_360e |  | 1 | 1 | 1 | 1 | 1 |
| hit_row11_1640e |  | 1 | 1 | 1 | 1 | 1 |
| hit_row12_0e |  | 0 | 0 | 0 | 0 | 0 |
| hit_row1_wake2_360e |  | 1 | 1 | 1 | 1 | 1 |
| input_mv_row1_0e |  | -11.57 | -8.549 | -11.07 | -9.081 | -11.78 |
| input_mv_row2_360e |  | 21.69 | 15.77 | 20.54 | 17.85 | 19.78 |
| input_mv_row3_1640e |  | 126.7 | 89.26 | 119.7 | 129.8 | 138.7 |
| input_mv_row4_0e |  | -11.36 | -7.216 | -10.69 | -6.599 | -11.36 |
| input_mv_row5_360e |  | 21.61 | 15.68 | 20.4 | 17.7 | 19.69 |
| input_mv_row6_1640e |  | 126.5 | 89.21 | 119.6 | 129.7 | 138.6 |
| input_mv_row7_360e |  | 21.69 | 17.18 | 20.83 | 19.92 | 20.04 |
| input_mv_row8_360e |  | 21.39 | 15.86 | 20.27 | 17.88 | 19.55 |
| input_mv_row9_16400e |  | 216.3 | 199.2 | 206.7 | 384.9 | 302.3 |
| input_mv_row10_360e |  | 21.59 | 18.7 | 20.76 | 23.03 | 19.93 |
| input_mv_row11_1640e |  | 125.9 | 88.93 | 119.2 | 129.6 | 138.5 |
| input_mv_row12_0e |  | -11.41 | -7.268 | -10.75 | -6.548 | -11.44 |
| input_mv_row1_wake2_360e |  | 21.55 | 16 | 20.45 | 18.14 | 19.68 |
| injected_e |  | 352.8 | 352.8 | 352.8 | 352.8 | 352.8 |
| chain_gain_uv_per_e |  | 93.47 | 64.9 | 88.13 | 68.87 | 88.02 |
| restore_error_mv |  | 2.118 | 2.086 | 1.48 | 4.477 | 2.083 |
| flag_errors |  | 0 | 0 | 0 | 0 | 0 |

## offset

Netlists, as signoff reports them: schematic of pophit_latch.

| Figure | Limit | ss_cold | ff_hot_low_supply | ss_cold_fast_passives | ff_hot_slow_passives | tt_low_vddd |
|---|---|---|---|---|---|---|
| offset_after_mv | sigma at most 1.5 over 30 samples, not compared | -0.1218 | -0.1806 | -0.1414 | -0.2101 | -0.1708 |
| a1 |  | 7.005 | 6.944 | 7.005 | 6.751 | 6.777 |
| a2 |  | 7.553 | 4.559 | 7.553 | 4.223 | 5.161 |
| vos1_mv |  | -0 | -7.754e-11 | -0 | 6.557e-11 | -0 |
| vos2_mv |  | -4.314e-09 | -3.566e-09 | -4.314e-09 | 1.085e-09 | -8.279e-09 |
| vos_latch_mv |  | -0.0144 | -0.0144 | -0.0144 | -0.0144 | -0.0144 |
| offset_before_mv |  | -0.0002722 | -0.0004549 | -0.0002722 | -0.0005053 | -0.0004118 |

## noise

Netlists, as signoff reports them: schematic of pophit_latch.

| Figure | Limit | ss_cold | ff_hot_low_supply | ss_cold_fast_passives | ff_hot_slow_passives | tt_low_vddd |
|---|---|---|---|---|---|---|
| noise_mv | at most 0.6; stretch at most 0.3 | 0.256 | 0.3597 (stretch missed) | 0.2644 | 0.3582 (stretch missed) | 0.3128 (stretch missed) |
| a1 |  | 6.98 | 6.92 | 6.982 | 6.727 | 6.757 |
| a1a2 |  | 24.88 | 14.9 | 22.45 | 14.91 | 17.03 |
| c1_ff |  | 50.56 | 50.56 | 50.56 | 50.56 | 50.56 |
| noise_strobe_mv |  | 0.1641 | 0.2233 | 0.1699 | 0.2229 | 0.1987 |
| noise_az_sampled_mv |  | 0.1384 | 0.1813 | 0.1479 | 0.1726 | 0.1632 |
| noise_c1_ktc_mv |  | 0.05327 | 0.06391 | 0.05326 | 0.06574 | 0.05992 |
| noise_latch_mv |  | 0.08678 | 0.1723 | 0.09614 | 0.1722 | 0.138 |
| clamp_release_passed |  | 0.3728 | 0.3736 | 0.3298 | 0.4011 | 0.3427 |
| noise_clamp_mv |  | 0.09528 | 0.1136 | 0.08428 | 0.1219 | 0.09538 |

## supply

Netlists, as signoff reports them: schematic of pophit_bias, pophit_preamp, pophit_clamp, pophit_latch, pophit_drivers.

| Figure | Limit | ss_cold | ff_hot_low_supply | ss_cold_fast_passives | ff_hot_slow_passives | tt_low_vddd |
|---|---|---|---|---|---|---|
| threshold_shift_mv | at most 2 | 1.086 | 0.89 | 1.178 | 0.09726 | 0.5052 |
| gain_nc_uv_per_e |  | 107 | 78.56 | 104 | 82.95 | 99.48 |
| trip_e |  | 235.4 | 167.4 | 212.7 | 188.5 | 209.6 |

## powerdown

Netlists, as signoff reports them: schematic of pophit_bias, pophit_preamp, pophit_clamp, pophit_latch, pophit_drivers.

| Figure | Limit | ss_cold | ff_hot_low_supply | ss_cold_fast_passives | ff_hot_slow_passives | tt_low_vddd |
|---|---|---|---|---|---|---|
| ipd_na | at most 200 at ff_hot | 0.824 | 57.9 | 0.7407 | 71.08 | 1.976 |
| ibias_pin_na |  | 0.0002376 | 3.528 | 0.0002376 | 4.23 | 0.04631 |
| ipd_vddd_low_na |  | 0.8253 | 83.11 | 0.742 | 101.2 | 3.533 |

## loops

Netlists, as signoff reports them: schematic of pophit_bias, pophit_preamp, pophit_clamp, pophit_latch.

| Figure | Limit | ss_cold | ff_hot_low_supply | ss_cold_fast_passives | ff_hot_slow_passives | tt_low_vddd |
|---|---|---|---|---|---|---|
| preamp_pm_deg | at least 60 | 90.1 to 134.4 | 89.57 to 111 | 86.37 to 134.4 | 89.94 to 111.6 | 86.11 to 123.7 |
| reset_pm_deg | at least 45 | 90.1 to 91.77 | 89.57 to 108.5 | 86.37 to 88.09 | 89.94 to 109.5 | 86.11 to 104.7 |
| autozero_pm_deg | at least 60 | 78.85 | 98.82 | 77.55 | 101.8 | 96.04 |
| out_restore_v |  | 0.5229 | 0.417 | 0.5229 | 0.4191 | 0.4696 |
| out_hold_error_mv |  | 0.009688 | 2.387 | 0.009688 | 2.602 | 0.02903 |
| preamp_hold_loop_gain_max |  | 4.946 | 21.88 | 4.946 | 24.17 | 25.39 |
| preamp_ugf_hz |  | 208 | 1.474e+06 | 208 | 1.588e+06 | 2.96e+04 |
| reset_ugf_hz |  | 7.412e+07 | 6.103e+07 | 8.192e+07 | 5.273e+07 | 6.652e+07 |
| restore_ugf_hz |  | 7.531e+07 | 6.346e+07 | 8.309e+07 | 5.516e+07 | 6.484e+07 |
| autozero_ugf_hz |  | 7.409e+07 | 1.077e+08 | 7.527e+07 | 1.139e+08 | 1.214e+08 |
| autozero_dc_loop_gain |  | 7.54 | 4.559 | 7.54 | 4.222 | 5.159 |

## startup

Netlists, as signoff reports them: schematic of pophit_bias, pophit_preamp, pophit_clamp.

| Figure | Limit | ss_cold | ff_hot_low_supply | ss_cold_fast_passives | ff_hot_slow_passives | tt_low_vddd |
|---|---|---|---|---|---|---|
| drift_mv | at most 1 | 0.8204 | **1.071** missed | 0.7777 | 0.745 | 0.8974 |
| vin_op_v |  | 0.3251 | 0.417 | 0.3251 | 0.4191 | 0.469 |
| vout_op_v |  | 0.8168 | 0.4189 | 0.8168 | 0.421 | 0.4868 |
| drift_vss_mv |  | -0.8182 | 1.071 | -0.7773 | 0.7025 | -0.8971 |
| vout_row_vss_v |  | 0.5078 | 0.4105 | 0.5067 | 0.4136 | 0.4567 |
| drift_vdd_mv |  | -0.8202 | 1.071 | -0.7777 | 0.7023 | -0.8974 |
| vout_row_vdd_v |  | 0.5078 | 0.4105 | 0.5067 | 0.4136 | 0.4567 |
| drift_op_mv |  | -0.8204 | 1.071 | -0.7776 | 0.745 | -0.8973 |
| vout_row_op_v |  | 0.5078 | 0.4105 | 0.5067 | 0.4134 | 0.4567 |

## model

Netlists, as signoff reports them: schematic of pophit_bias, pophit_preamp, pophit_clamp, pophit_latch, pophit_drivers.

| Figure | Limit | ss_cold | ff_hot_low_supply | ss_cold_fast_passives | ff_hot_slow_passives | tt_low_vddd |
|---|---|---|---|---|---|---|
| threshold_error_pct | at most 10 | 7.291 | 1.86 | 6.734 | 3.33 | 3.257 |
| fake_hit_probability | stretch at most 1e-06 | 2.532e-31 | 6.191e-06 (stretch missed) | 5.012e-25 | 2.43e-07 | 1.172e-21 |
| gain_uv_per_e |  | 94.95 | 71.99 | 89.93 | 78.82 | 89.37 |
| threshold_step_mv |  | 12.21 | 11.85 | 11.97 | 11.62 | 12.36 |
| threshold_step_input_mv |  | 10.54 | 10.16 | 10.08 | 10.2 | 10.61 |
| vth_v |  | 0.17 | 0.17 | 0.17 | 0.17 | 0.17 |
| threshold_mv_per_v |  | 62.02 | 59.8 | 59.28 | 59.97 | 62.41 |
| drift_mv |  | -1.579 | 0.6531 | -1.547 | 0.1646 | -1.637 |
| drift_input_mv |  | -1.054 | 0.7941 | -0.9694 | 0.4069 | -1.128 |
| threshold_blocks_e |  | 183.9 | 150.8 | 170.5 | 166.3 | 175.4 |
| trip_offset_mv |  | -5.863 | -1.486 | -4.288 | -3.319 | -3.941 |
| offset_mv |  | -6.917 | -0.6924 | -5.257 | -2.912 | -5.069 |
| noise_disc_mv |  | 0.256 | 0.3597 | 0.2644 | 0.3582 | 0.3128 |
| out_restore_v |  | 0.5229 | 0.417 | 0.5229 | 0.4191 | 0.4696 |
| out_hold_error_mv |  | 0.0109 | 2.39 | 0.0109 | 2.605 | 0.03099 |
| noise_preamp_mv |  | 1.479 | 2.084 | 1.465 | 2.167 | 1.606 |
| enc_e |  | 15.57 | 28.95 | 16.29 | 27.5 | 17.97 |
| restore_noise_in_mv |  | 0.8834 | 1.085 | 0.8863 | 1.085 | 0.9821 |
| cap_in_ff |  | 10.05 | 10.34 | 10.05 | 10.37 | 10.19 |
| restore_charge_e |  | 55.44 | 70.01 | 55.62 | 70.19 | 62.44 |
| restore_residue_uv_per_e |  | 2.556 | -18.61 | 2.119 | -19.95 | 3.732 |
| noise_reset_mv |  | 0.1417 | 1.303 | 0.1178 | 1.4 | 0.233 |
| noise_input_mv |  | 1.507 | 2.484 | 1.494 | 2.605 | 1.652 |
| enc_total_e |  | 15.88 | 34.51 | 16.61 | 33.05 | 18.49 |
| threshold_transistor_e |  | 199.3 | 155.7 | 183.9 | 174 | 182.5 |
| threshold_model_e |  | 184.8 | 152.8 | 171.5 | 168.2 | 176.5 |
| threshold_error_signed_pct |  | -7.291 | -1.86 | -6.734 | -3.33 | -3.257 |
| fake_hit_check1_vth_mv |  | -54.98 | 85.07 | -30.07 | 52.49 | -19.63 |
| fake_hit_check1_counted |  | 0.0084 | 0.0084 | 0.0084 | 0.0084 | 0.0084 |
| fake_hit_check1_computed |  | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 |
| fake_hit_check2_vth_mv |  | -41.57 | 108 | -16.16 | 76.46 | -5.018 |
| fake_hit_check2_counted |  | 0.00206 | 0.00206 | 0.00206 | 0.00206 | 0.00206 |
| fake_hit_check2_computed |  | 0.002 | 0.002 | 0.002 | 0.002 | 0.002 |
| fake_hit_vth_20mv |  | 3.129e-08 | 0.2236 | 8.04e-06 | 0.05724 | 6.59e-05 |
| fake_hit_vth_40mv |  | 2.272e-10 | 0.1072 | 1.636e-07 | 0.02073 | 2.342e-06 |
| fake_hit_vth_60mv |  | 8.514e-13 | 0.04245 | 1.809e-09 | 0.006222 | 4.808e-08 |
| fake_hit_vth_80mv |  | 1.641e-15 | 0.01375 | 1.083e-11 | 0.001539 | 5.673e-10 |
| fake_hit_vth_100mv |  | 1.623e-18 | 0.003618 | 3.493e-14 | 0.0003129 | 3.834e-12 |
| fake_hit_vth_120mv |  | 8.227e-22 | 0.0007696 | 6.066e-17 | 5.209e-05 | 1.481e-14 |
| fake_hit_vth_140mv |  | 2.134e-25 | 0.0001318 | 5.658e-20 | 7.089e-06 | 3.261e-17 |
| fake_hit_vth_160mv |  | 2.829e-29 | 1.814e-05 | 2.831e-23 | 7.872e-07 | 4.09e-20 |
| fake_hit_vth_170mv |  | 2.532e-31 | 6.191e-06 | 5.012e-25 | 2.43e-07 | 1.172e-21 |
| fake_hit_vth_180mv |  | 1.916e-33 | 1.999e-06 | 7.59e-27 | 7.125e-08 | 2.918e-23 |

## noise_breakdown

Netlists, as signoff reports them: schematic of pophit_bias, pophit_preamp, pophit_clamp.

| Figure | Limit | ss_cold | ff_hot_low_supply | ss_cold_fast_passives | ff_hot_slow_passives | tt_low_vddd |
|---|---|---|---|---|---|---|
| out_hold_error_mv |  | 0.0109 | 2.39 | 0.0109 | 2.605 | 0.03099 |
| noise_total_mv |  | 1.479 | 2.084 | 1.465 | 2.167 | 1.606 |
| noise_sum_mv |  | 1.478 | 2.084 | 1.465 | 2.167 | 1.605 |
| noise_input_mv |  | 0.8225 | 0.92 | 0.8066 | 0.9512 | 0.8746 |
| noise_load_cascode_mv |  | 1.048 | 1.232 | 1.028 | 1.27 | 1.136 |
| noise_bias_mv |  | 0.3401 | 0.4029 | 0.3757 | 0.3797 | 0.3847 |
| noise_feedback_mv |  | 0.04051 | 1.174 | 0.03963 | 1.272 | 0.1629 |
| noise_threshold_switches_mv |  | 0.2054 | 0.2215 | 0.1877 | 0.2382 | 0.2115 |
| noise_clamp_mv |  | 0.0321 | 0.0329 | 0.03247 | 0.03145 | 0.02856 |
| noise_discriminator_mv |  | 0.4805 | 0.5979 | 0.4899 | 0.5776 | 0.529 |
| noise_other_mv |  | 0.1431 | 0.173 | 0.1417 | 0.1561 | 0.1469 |
