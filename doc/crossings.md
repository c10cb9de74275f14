# Crossing runs

The specification's rows are signed off at tt, ss_cold and ff_hot. Supply, temperature and the passives' corners also meet at other ends of their ranges, so every bench runs once more at the crossings below, on the same netlists and without mismatch samples. These runs are a design check and not a sign-off.

| Crossing | MOS | VDD (V) | VDDD (V) | Temperature (C) | Resistors | Capacitors | Sensor leakage (A) |
|---|---|---|---|---|---|---|---|
| ss_cold | ss | 1.08 | 1.08 | -20 | wcs | wcs | 1.1e-15 |
| ff_hot_low_supply | ff | 1.08 | 1.08 | 85 | bcs | bcs | 1e-11 |
| ss_hot_low_supply | ss | 1.08 | 1.08 | 85 | wcs | wcs | 1e-11 |
| ss_hot_nominal_supply | ss | 1.2 | 1.2 | 85 | wcs | wcs | 1e-11 |
| ss_cold_fast_passives | ss | 1.08 | 1.08 | -20 | bcs | bcs | 1.1e-15 |
| ff_hot_slow_passives | ff | 1.32 | 1.32 | 85 | wcs | wcs | 1e-11 |
| tt_low_vddd | tt | 1.2 | 1.15 | 27 | typ | typ | 6.6e-14 |

A figure that has a limit in the specification is compared with every row on it. A value outside a row that holds at every corner is marked "missed", one outside a row that the specification sets at another corner only is marked "outside the tt limit" (or that corner's), and one outside a stretch row "stretch missed". Mismatch statistics are not compared, because each crossing runs the nominal circuit alone. A run that failed or was voided counts as a failure, and so does a figure with a limit that a run did not print. The tables leave out the intermediate .meas results, which are in each run's log.

Made by `make crossings` on 2026-12-21 from commit c02940e. Each run is `signoff sim crossings/pophit_crossings.toml BENCH --corner CROSSING --samples 0 -j 1`, at most 4 at once, with its folder under build/crossings/BENCH/CROSSING.

## Failures

None. Every run finished, and every figure met the rows that hold at its crossing.

## frontend

Netlists, as signoff reports them: schematic of pophit_drivers, pophit_bias, pophit_preamp, pophit_clamp.

| Figure | Limit | ss_cold | ff_hot_low_supply | ss_hot_low_supply | ss_hot_nominal_supply | ss_cold_fast_passives | ff_hot_slow_passives | tt_low_vddd |
|---|---|---|---|---|---|---|---|---|
| gain_uv_per_e | at least 60 | 94.79 | 75.12 | 87.93 | 88.63 | 89.9 | 78.86 | 89.19 |
| gain_nc_uv_per_e |  | 107.8 | 86.3 | 99.13 | 100 | 104.6 | 88.69 | 101.8 |
| nr_follow |  | 0.1209 | 0.1295 | 0.113 | 0.1138 | 0.1409 | 0.1108 | 0.124 |
| threshold_step_mv |  | 12.35 | 11.7 | 12.82 | 12.86 | 12.06 | 11.38 | 12.41 |
| threshold_step_input_mv |  | 10.58 | 10.04 | 11.07 | 11.09 | 10.1 | 9.976 | 10.65 |
| pedestal_mv |  | 1.048 | 1.287 | -3.554 | -6.361 | -0.6079 | -0.4705 | -3.929 |
| drift_mv |  | -1.657 | -0.1133 | -1.389 | -1.675 | -1.638 | -0.5288 | -1.66 |
| drift_input_mv |  | -1.134 | 0.0966 | -0.9347 | -1.157 | -1.061 | -0.2349 | -1.17 |
| vin_op_v |  | 0.5228 | 0.4171 | 0.522 | 0.5235 | 0.5228 | 0.419 | 0.4697 |
| vout_op_v |  | 0.5221 | 0.4177 | 0.5169 | 0.5157 | 0.5206 | 0.4177 | 0.4645 |
| vref_v |  | 0.4079 | 0.2619 | 0.3584 | 0.3621 | 0.4078 | 0.2679 | 0.3405 |
| idd_front_ua |  | 16.34 | 19.6 | 17.83 | 18.55 | 16.34 | 20.84 | 18.74 |
| threshold_gap_k0_ps |  | 197.1 | 86.6 | 179.1 | 112.6 | 197.9 | 35.2 | 87.4 |
| threshold_gap_k5_ps |  | 197.4 | 87 | 179.9 | 115.3 | 197.4 | 35.6 | 87.8 |
| threshold_switch_gap_ps |  | 197.1 | 86.6 | 179.1 | 112.6 | 197.4 | 35.2 | 87.4 |
| i_vth |  | -2.037e-15 | -1.682e-15 | -2.057e-15 | -2.055e-15 | -1.722e-15 | -1.948e-15 | -1.856e-15 |
| vth_charge_fc |  | 2.037 | 1.682 | 2.057 | 2.055 | 1.722 | 1.948 | 1.856 |
| nt_swing_mv |  | 169.8 | 169.9 | 169.8 | 169.8 | 169.8 | 169.9 | 169.9 |
| nt_cap_ff |  | 12.56 | 10.78 | 12.57 | 12.58 | 10.78 | 12.59 | 11.69 |
| nt_charge_fc |  | 2.133 | 1.832 | 2.134 | 2.137 | 1.83 | 2.139 | 1.986 |
| vth_charge_ratio |  | 0.9547 | 0.918 | 0.9638 | 0.9615 | 0.941 | 0.9107 | 0.9345 |

## chain

Netlists, as signoff reports them: schematic of pophit_bias, pophit_preamp, pophit_clamp, pophit_latch, pophit_drivers.

| Figure | Limit | ss_cold | ff_hot_low_supply | ss_hot_low_supply | ss_hot_nominal_supply | ss_cold_fast_passives | ff_hot_slow_passives | tt_low_vddd |
|---|---|---|---|---|---|---|---|---|
| wrong_decisions | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| wakeup_us | at most 5 | 3.115 | 3.115 | 3.115 | 3.115 | 3.115 | 3.115 | 3.115 |
| ivdd_avg_ua | at most 24 at tt | 19.51 | 23.19 | 21.06 | 22.25 | 19.5 | 25.41 (outside the tt limit) | 22.54 |
| q_row5 |  | 5.652e-17 | 5.652e-17 | 5.652e-17 | 5.652e-17 | 5.652e-17 | 5.652e-17 | 5.652e-17 |
| hit_row1_0e |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| hit_row2_360e |  | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| hit_row3_1640e |  | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| hit_row4_0e |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| hit_row5_360e |  | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| hit_row6_1640e |  | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| hit_row7_360e |  | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| hit_row8_360e |  | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| hit_row9_16400e |  | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| hit_row10_360e |  | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| hit_row11_1640e |  | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| hit_row12_0e |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| hit_row1_wake2_360e |  | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| input_mv_row1_0e |  | -11.73 | -9.38 | -12.02 | -12.27 | -11.21 | -9.844 | -11.86 |
| input_mv_row2_360e |  | 21.48 | 16.41 | 18.85 | 18.9 | 20.41 | 17.41 | 19.63 |
| input_mv_row3_1640e |  | 117.5 | 109.5 | 120.3 | 128.5 | 111 | 123.7 | 125.7 |
| input_mv_row4_0e |  | -11.45 | -9.081 | -11.81 | -12.05 | -10.8 | -9.696 | -11.38 |
| input_mv_row5_360e |  | 21.4 | 16.36 | 18.88 | 18.9 | 20.31 | 17.25 | 19.57 |
| input_mv_row6_1640e |  | 117.3 | 109.4 | 120.1 | 128.5 | 110.9 | 123.7 | 125.6 |
| input_mv_row7_360e |  | 21.72 | 16.97 | 19.18 | 19.21 | 20.8 | 17.79 | 20.09 |
| input_mv_row8_360e |  | 21.29 | 16.37 | 18.89 | 18.89 | 20.24 | 17.25 | 19.54 |
| input_mv_row9_16400e |  | 181.9 | 214.2 | 234.2 | 254.7 | 173.5 | 255 | 218.1 |
| input_mv_row10_360e |  | 21.85 | 17.27 | 19.24 | 19.54 | 20.92 | 18.17 | 20.34 |
| input_mv_row11_1640e |  | 117 | 109.1 | 119.8 | 128.3 | 110.5 | 123.6 | 125.4 |
| input_mv_row12_0e |  | -11.48 | -9.148 | -11.94 | -12.1 | -10.84 | -9.789 | -11.41 |
| input_mv_row1_wake2_360e |  | 21.41 | 16.5 | 18.98 | 19.01 | 20.33 | 17.55 | 19.57 |
| injected_e |  | 352.8 | 352.8 | 352.8 | 352.8 | 352.8 | 352.8 | 352.8 |
| chain_gain_uv_per_e |  | 93.09 | 72.12 | 86.97 | 87.72 | 88.19 | 76.39 | 87.72 |
| restore_error_mv |  | 0.0289 | 0.4645 | 0.0344 | 0.2284 | 0.1197 | 0.3857 | 0.24 |
| flag_errors |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

## offset

Netlists, as signoff reports them: schematic of pophit_latch.

| Figure | Limit | ss_cold | ff_hot_low_supply | ss_hot_low_supply | ss_hot_nominal_supply | ss_cold_fast_passives | ff_hot_slow_passives | tt_low_vddd |
|---|---|---|---|---|---|---|---|---|
| offset_after_mv | sigma at most 1.5 over 30 samples, not compared | -0.1218 | -0.1806 | -0.1414 | -0.1708 | -0.1414 | -0.2101 | -0.1708 |
| a1 |  | 7.005 | 6.944 | 7.174 | 6.992 | 7.005 | 6.751 | 6.777 |
| a2 |  | 7.553 | 4.559 | 5.416 | 4.988 | 7.553 | 4.223 | 5.161 |
| vos1_mv |  | -0 | -7.754e-11 | 2.724e-11 | -1.385e-10 | -0 | 6.557e-11 | -0 |
| vos2_mv |  | -4.314e-09 | -3.566e-09 | 3.329e-09 | 3.237e-10 | -4.314e-09 | 1.085e-09 | -8.279e-09 |
| vos_latch_mv |  | -0.0144 | -0.0144 | -0.0144 | -0.0144 | -0.0144 | -0.0144 | -0.0144 |
| offset_before_mv |  | -0.0002722 | -0.0004549 | -0.0003708 | -0.000413 | -0.0002722 | -0.0005053 | -0.0004118 |

## noise

Netlists, as signoff reports them: schematic of pophit_latch.

| Figure | Limit | ss_cold | ff_hot_low_supply | ss_hot_low_supply | ss_hot_nominal_supply | ss_cold_fast_passives | ff_hot_slow_passives | tt_low_vddd |
|---|---|---|---|---|---|---|---|---|
| noise_mv | at most 0.6; stretch at most 0.3 | 0.256 | 0.3597 (stretch missed) | 0.3312 (stretch missed) | 0.3397 (stretch missed) | 0.2644 | 0.3582 (stretch missed) | 0.3128 (stretch missed) |
| a1 |  | 6.98 | 6.92 | 7.142 | 6.964 | 6.982 | 6.727 | 6.757 |
| a1a2 |  | 24.88 | 14.9 | 19.69 | 17.95 | 22.45 | 14.91 | 17.03 |
| c1_ff |  | 50.56 | 50.56 | 50.56 | 50.56 | 50.56 | 50.56 | 50.56 |
| noise_strobe_mv |  | 0.1641 | 0.2233 | 0.2051 | 0.2117 | 0.1699 | 0.2229 | 0.1987 |
| noise_az_sampled_mv |  | 0.1384 | 0.1813 | 0.1653 | 0.1688 | 0.1479 | 0.1726 | 0.1632 |
| noise_c1_ktc_mv |  | 0.05327 | 0.06391 | 0.06192 | 0.0635 | 0.05326 | 0.06574 | 0.05992 |
| noise_latch_mv |  | 0.08678 | 0.1723 | 0.1304 | 0.143 | 0.09614 | 0.1722 | 0.138 |
| clamp_release_passed |  | 0.3728 | 0.3736 | 0.4585 | 0.4366 | 0.3298 | 0.4011 | 0.3427 |
| noise_clamp_mv |  | 0.09528 | 0.1136 | 0.1394 | 0.1327 | 0.08428 | 0.1219 | 0.09538 |

## supply

Netlists, as signoff reports them: schematic of pophit_bias, pophit_preamp, pophit_clamp, pophit_latch, pophit_drivers.

| Figure | Limit | ss_cold | ff_hot_low_supply | ss_hot_low_supply | ss_hot_nominal_supply | ss_cold_fast_passives | ff_hot_slow_passives | tt_low_vddd |
|---|---|---|---|---|---|---|---|---|
| threshold_shift_mv | at most 2 | 0.8711 | 0.2549 | 1.013 | 0.4907 | 0.9705 | 0.09845 | 0.3097 |
| gain_nc_uv_per_e |  | 106.2 | 81.57 | 96.09 | 96.62 | 103.5 | 84.04 | 99.1 |
| trip_e |  | 225.6 | 161.1 | 254.9 | 253.3 | 204.5 | 184.2 | 197.5 |

## powerdown

Netlists, as signoff reports them: schematic of pophit_bias, pophit_preamp, pophit_clamp, pophit_latch, pophit_drivers.

| Figure | Limit | ss_cold | ff_hot_low_supply | ss_hot_low_supply | ss_hot_nominal_supply | ss_cold_fast_passives | ff_hot_slow_passives | tt_low_vddd |
|---|---|---|---|---|---|---|---|---|
| ipd_na | at most 200 at ff_hot | 0.09805 | 57.99 | 1.261 | 1.491 | 0.09805 | 71.21 | 1.975 |
| ibias_pin_na |  | 0.0002375 | 3.528 | 0.05649 | 0.06279 | 0.0002375 | 4.23 | 0.04631 |
| ipd_vddd_low_na |  | 0.09945 | 83.19 | 1.65 | 1.921 | 0.09946 | 101.3 | 3.532 |

## loops

Netlists, as signoff reports them: schematic of pophit_bias, pophit_preamp, pophit_clamp, pophit_latch.

| Figure | Limit | ss_cold | ff_hot_low_supply | ss_hot_low_supply | ss_hot_nominal_supply | ss_cold_fast_passives | ff_hot_slow_passives | tt_low_vddd |
|---|---|---|---|---|---|---|---|---|
| preamp_pm_deg | at least 60 | 89.99 to 134.3 | 89.32 to 111.2 | 96.03 to 123.8 | 93.42 to 124.4 | 86.28 to 134.3 | 89.91 to 111.5 | 86.07 to 123.5 |
| reset_pm_deg | at least 45 | 89.99 to 91.62 | 89.32 to 108.2 | 96.03 to 101.6 | 93.42 to 106 | 86.28 to 87.96 | 89.91 to 109.4 | 86.07 to 104.6 |
| autozero_pm_deg | at least 60 | 78.85 | 98.82 | 89.79 | 95.68 | 77.55 | 101.8 | 96.04 |
| out_restore_v |  | 0.5228 | 0.417 | 0.5218 | 0.5232 | 0.5228 | 0.4189 | 0.4695 |
| out_hold_error_mv |  | 0.005824 | 2.578 | 0.04033 | 0.06023 | 0.005824 | 2.587 | 0.02618 |
| preamp_hold_loop_gain_max |  | 4.93 | 23.76 | 26.36 | 26.78 | 4.93 | 24.11 | 25.32 |
| preamp_ugf_hz |  | 207.5 | 1.541e+06 | 9.257e+04 | 9.363e+04 | 207.5 | 1.586e+06 | 2.945e+04 |
| reset_ugf_hz |  | 7.293e+07 | 6.078e+07 | 5.454e+07 | 5.278e+07 | 8.05e+07 | 5.263e+07 | 6.593e+07 |
| restore_ugf_hz |  | 7.42e+07 | 6.305e+07 | 5.667e+07 | 5.418e+07 | 8.177e+07 | 5.501e+07 | 6.427e+07 |
| autozero_ugf_hz |  | 7.409e+07 | 1.077e+08 | 8.802e+07 | 9.976e+07 | 7.527e+07 | 1.139e+08 | 1.214e+08 |
| autozero_dc_loop_gain |  | 7.54 | 4.559 | 5.414 | 4.986 | 7.54 | 4.222 | 5.159 |

## startup

Netlists, as signoff reports them: schematic of pophit_bias, pophit_preamp, pophit_clamp.

| Figure | Limit | ss_cold | ff_hot_low_supply | ss_hot_low_supply | ss_hot_nominal_supply | ss_cold_fast_passives | ff_hot_slow_passives | tt_low_vddd |
|---|---|---|---|---|---|---|---|---|
| drift_mv | at most 1 | 0.9015 | 0.3214 | 0.6955 | 0.8925 | 0.8699 | 0.08677 | 0.9353 |
| vin_op_v |  | 0.3216 | 0.417 | 0.5194 | 0.5209 | 0.3216 | 0.4189 | 0.4689 |
| vout_op_v |  | 0.7742 | 0.4189 | 0.5881 | 0.5894 | 0.7742 | 0.4209 | 0.4868 |
| drift_vss_mv |  | -0.8992 | 0.3214 | -0.695 | -0.892 | -0.8698 | 0.08677 | -0.9352 |
| vout_row_vss_v |  | 0.5096 | 0.4144 | 0.5109 | 0.512 | 0.5089 | 0.4166 | 0.4595 |
| drift_vdd_mv |  | -0.9015 | 0.3214 | -0.6955 | -0.8925 | -0.8699 | 0.0867 | -0.9353 |
| vout_row_vdd_v |  | 0.5095 | 0.4144 | 0.5109 | 0.512 | 0.5089 | 0.4166 | 0.4595 |
| drift_op_mv |  | -0.8996 | 0.3214 | -0.6951 | -0.8922 | -0.8699 | 0.08674 | -0.9353 |
| vout_row_op_v |  | 0.5096 | 0.4144 | 0.5109 | 0.512 | 0.5089 | 0.4166 | 0.4595 |

## model

Netlists, as signoff reports them: schematic of pophit_bias, pophit_preamp, pophit_clamp, pophit_latch, pophit_drivers.

| Figure | Limit | ss_cold | ff_hot_low_supply | ss_hot_low_supply | ss_hot_nominal_supply | ss_cold_fast_passives | ff_hot_slow_passives | tt_low_vddd |
|---|---|---|---|---|---|---|---|---|
| threshold_error_pct | at most 10 | 6.323 | 2.457 | 0.6568 | 0.2195 | 5.842 | 3.364 | 2.886 |
| fake_hit_probability | stretch at most 1e-06 | 3.008e-35 | 4.535e-06 (stretch missed) | 1.075e-30 | 1.617e-30 | 3.334e-27 | 1.669e-07 | 7.763e-22 |
| gain_uv_per_e |  | 94.79 | 75.12 | 87.93 | 88.62 | 89.9 | 78.86 | 89.19 |
| threshold_step_mv |  | 12.35 | 11.7 | 12.82 | 12.86 | 12.06 | 11.38 | 12.41 |
| threshold_step_input_mv |  | 10.58 | 10.04 | 11.07 | 11.09 | 10.1 | 9.976 | 10.65 |
| vth_v |  | 0.17 | 0.17 | 0.17 | 0.17 | 0.17 | 0.17 | 0.17 |
| threshold_mv_per_v |  | 62.23 | 59.04 | 65.11 | 65.24 | 59.41 | 58.68 | 62.64 |
| drift_mv |  | -1.657 | -0.1133 | -1.389 | -1.675 | -1.638 | -0.5288 | -1.66 |
| drift_input_mv |  | -1.134 | 0.0966 | -0.9347 | -1.157 | -1.061 | -0.2349 | -1.17 |
| threshold_blocks_e |  | 193.7 | 145.2 | 238.7 | 238 | 176.1 | 165.6 | 175.4 |
| trip_offset_mv |  | -6.65 | -0.966 | -8.987 | -8.846 | -4.674 | -2.849 | -3.829 |
| offset_mv |  | -7.784 | -0.8694 | -9.921 | -10 | -5.736 | -3.084 | -4.999 |
| noise_disc_mv |  | 0.256 | 0.3597 | 0.3312 | 0.3397 | 0.2644 | 0.3582 | 0.3128 |
| out_restore_v |  | 0.5228 | 0.417 | 0.5218 | 0.5232 | 0.5228 | 0.4189 | 0.4695 |
| out_hold_error_mv |  | 0.007066 | 2.582 | 0.04119 | 0.06084 | 0.007066 | 2.589 | 0.02815 |
| noise_preamp_mv |  | 1.458 | 2.106 | 1.776 | 1.786 | 1.444 | 2.163 | 1.591 |
| enc_e |  | 15.38 | 28.04 | 20.19 | 20.15 | 16.07 | 27.43 | 17.83 |
| restore_noise_in_mv |  | 0.8848 | 1.085 | 1.084 | 1.086 | 0.8877 | 1.085 | 0.9828 |
| cap_in_ff |  | 10.06 | 10.34 | 10.05 | 10.07 | 10.06 | 10.37 | 10.19 |
| restore_charge_e |  | 55.53 | 70.07 | 68.02 | 68.27 | 55.71 | 70.21 | 62.49 |
| restore_residue_uv_per_e |  | 2.918 | -17.33 | 4.499 | 4.781 | 2.409 | -18.79 | 4.141 |
| noise_reset_mv |  | 0.162 | 1.214 | 0.306 | 0.3264 | 0.1342 | 1.319 | 0.2587 |
| noise_input_mv |  | 1.489 | 2.458 | 1.832 | 1.847 | 1.474 | 2.559 | 1.642 |
| enc_total_e |  | 15.71 | 32.72 | 20.84 | 20.84 | 16.4 | 32.45 | 18.41 |
| threshold_transistor_e |  | 207.8 | 150.8 | 241.5 | 238.7 | 188.1 | 173.3 | 181.8 |
| threshold_model_e |  | 194.6 | 147.1 | 239.9 | 239.2 | 177.1 | 167.5 | 176.5 |
| threshold_error_signed_pct |  | -6.323 | -2.457 | -0.6568 | 0.2195 | -5.842 | -3.364 | -2.886 |
| fake_hit_check1_vth_mv |  | -69.42 | 82.1 | -86.93 | -87.47 | -38.81 | 48.9 | -18.83 |
| fake_hit_check1_counted |  | 0.0084 | 0.0084 | 0.0084 | 0.0084 | 0.0084 | 0.0084 | 0.0084 |
| fake_hit_check1_computed |  | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 |
| fake_hit_check2_vth_mv |  | -56.22 | 105.1 | -71.41 | -71.85 | -25.11 | 72.96 | -4.371 |
| fake_hit_check2_counted |  | 0.00206 | 0.00206 | 0.00206 | 0.00206 | 0.00206 | 0.00206 | 0.00206 |
| fake_hit_check2_computed |  | 0.002 | 0.002 | 0.002 | 0.002 | 0.002 | 0.002 | 0.002 |
| fake_hit_vth_20mv |  | 6.648e-10 | 0.2021 | 4.485e-10 | 4.589e-10 | 1.329e-06 | 0.04809 | 7.004e-05 |
| fake_hit_vth_40mv |  | 2.606e-12 | 0.09428 | 4.028e-12 | 4.256e-12 | 1.884e-08 | 0.01691 | 2.425e-06 |
| fake_hit_vth_60mv |  | 5.147e-15 | 0.0363 | 2.204e-14 | 2.419e-14 | 1.42e-10 | 0.004927 | 4.797e-08 |
| fake_hit_vth_80mv |  | 5.109e-18 | 0.01143 | 7.336e-17 | 8.411e-17 | 5.676e-13 | 0.001185 | 5.392e-10 |
| fake_hit_vth_100mv |  | 2.544e-21 | 0.002922 | 1.483e-19 | 1.788e-19 | 1.199e-15 | 0.0002342 | 3.432e-12 |
| fake_hit_vth_120mv |  | 6.345e-25 | 0.0006041 | 1.82e-22 | 2.319e-22 | 1.335e-18 | 3.798e-05 | 1.234e-14 |
| fake_hit_vth_140mv |  | 7.919e-29 | 0.0001006 | 1.355e-25 | 1.836e-25 | 7.833e-22 | 5.041e-06 | 2.5e-17 |
| fake_hit_vth_160mv |  | 4.941e-33 | 1.347e-05 | 6.109e-29 | 8.86e-29 | 2.416e-25 | 5.468e-07 | 2.852e-20 |
| fake_hit_vth_170mv |  | 3.008e-35 | 4.535e-06 | 1.075e-30 | 1.617e-30 | 3.334e-27 | 1.669e-07 | 7.763e-22 |
| fake_hit_vth_180mv |  | 1.54e-37 | 1.445e-06 | 1.669e-32 | 2.606e-32 | 3.916e-29 | 4.84e-08 | 1.829e-23 |

## noise_breakdown

Netlists, as signoff reports them: schematic of pophit_bias, pophit_preamp, pophit_clamp.

| Figure | Limit | ss_cold | ff_hot_low_supply | ss_hot_low_supply | ss_hot_nominal_supply | ss_cold_fast_passives | ff_hot_slow_passives | tt_low_vddd |
|---|---|---|---|---|---|---|---|---|
| out_hold_error_mv |  | 0.007066 | 2.582 | 0.04119 | 0.06084 | 0.007066 | 2.589 | 0.02815 |
| noise_total_mv |  | 1.458 | 2.106 | 1.776 | 1.786 | 1.444 | 2.163 | 1.591 |
| noise_sum_mv |  | 1.458 | 2.105 | 1.775 | 1.785 | 1.444 | 2.163 | 1.59 |
| noise_input_mv |  | 0.8129 | 0.9291 | 0.9557 | 0.961 | 0.7968 | 0.9504 | 0.8678 |
| noise_load_cascode_mv |  | 1.032 | 1.238 | 1.261 | 1.27 | 1.012 | 1.268 | 1.125 |
| noise_bias_mv |  | 0.3407 | 0.4146 | 0.3878 | 0.3959 | 0.3766 | 0.3804 | 0.3851 |
| noise_feedback_mv |  | 0.04467 | 1.201 | 0.3029 | 0.3051 | 0.04372 | 1.269 | 0.1636 |
| noise_threshold_switches_mv |  | 0.2001 | 0.2183 | 0.2411 | 0.24 | 0.1829 | 0.2366 | 0.2079 |
| noise_clamp_mv |  | 0.03137 | 0.03253 | 0.03571 | 0.03306 | 0.03177 | 0.03129 | 0.02815 |
| noise_discriminator_mv |  | 0.4687 | 0.59 | 0.5657 | 0.5627 | 0.4783 | 0.574 | 0.5203 |
| noise_other_mv |  | 0.142 | 0.1595 | 0.162 | 0.1613 | 0.1405 | 0.1588 | 0.1474 |
