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

Made by `make crossings` on 2026-12-21 from commit c64e924 with uncommitted changes to 6 files. Each run is `signoff sim crossings/pophit_crossings.toml BENCH --corner CROSSING --samples 0 -j 1`, at most 4 at once, with its folder under build/crossings/BENCH/CROSSING.

## Failures

None. Every run finished, and every figure met the rows that hold at its crossing.

## frontend

Netlists, as signoff reports them: schematic of pophit_bias, pophit_preamp, pophit_clamp.

| Figure | Limit | ss_cold | ff_hot_low_supply | ss_cold_fast_passives | ff_hot_slow_passives | tt_low_vddd |
|---|---|---|---|---|---|---|
| gain_uv_per_e | at least 60 | 84.64 | 69.28 | 81.39 | 72.03 | 80.54 |
| threshold_step_mv |  | 13.22 | 12.64 | 12.85 | 12.93 | 13.12 |
| pedestal_mv |  | 6.802 | 3.998 | 4.26 | 4.497 | 1.593 |
| drift_mv |  | -1.062 | -0.8341 | -1.095 | -1 | -1.198 |
| vin_op_v |  | 0.5215 | 0.4174 | 0.5216 | 0.419 | 0.4689 |
| vout_op_v |  | 0.5268 | 0.4205 | 0.5245 | 0.4225 | 0.4695 |
| vref_v |  | 0.4079 | 0.2619 | 0.4078 | 0.268 | 0.3405 |
| idd_front_ua |  | 16.3 | 19.62 | 16.3 | 20.85 | 18.72 |

## chain

Netlists, as signoff reports them: schematic of pophit_bias, pophit_preamp, pophit_clamp, pophit_latch, pophit_drivers.

| Figure | Limit | ss_cold | ff_hot_low_supply | ss_cold_fast_passives | ff_hot_slow_passives | tt_low_vddd |
|---|---|---|---|---|---|---|
| wrong_decisions | at most 0 | 0 | 0 | 0 | 0 | 0 |
| wakeup_us | at most 5 | 3.115 | 3.115 | 3.115 | 3.115 | 3.115 |
| ivdd_avg_ua | at most 24 at tt | 19.28 | 23.01 | 19.26 | 25.16 (outside the tt limit) | 22.3 |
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
| input_mv_row1_0e |  | -11.82 | -10.44 | -11.12 | -11 | -11.67 |
| input_mv_row2_360e |  | 13.74 | 9.578 | 12.74 | 10.27 | 12.44 |
| input_mv_row3_1640e |  | 109.7 | 88.98 | 102.4 | 95.45 | 102.4 |
| input_mv_row4_0e |  | -11.29 | -9.757 | -10.76 | -10.3 | -11.15 |
| input_mv_row5_360e |  | 13.51 | 9.411 | 12.52 | 10.03 | 12.19 |
| input_mv_row6_1640e |  | 109.8 | 88.95 | 102.4 | 95.42 | 102.4 |
| input_mv_row7_360e |  | 14.31 | 10.5 | 13.22 | 11.29 | 13.07 |
| input_mv_row8_360e |  | 13.52 | 9.456 | 12.54 | 10.11 | 12.16 |
| input_mv_row9_16400e |  | 272.8 | 278.8 | 259.8 | 462.6 | 365.9 |
| input_mv_row10_360e |  | 14.05 | 11.07 | 12.82 | 12.67 | 12.99 |
| input_mv_row11_1640e |  | 109.3 | 88.28 | 101.8 | 94.82 | 101.7 |
| input_mv_row12_0e |  | -11.37 | -9.895 | -10.84 | -10.46 | -11.28 |
| input_mv_row1_wake2_360e |  | 13.77 | 9.691 | 12.83 | 10.62 | 12.51 |
| restore_error_mv |  | 1.146 | 1.051 | 0.753 | 2.64 | 0.8868 |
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
| threshold_shift_mv | at most 2 | 0.8593 | 0.5669 | 1.046 | 0.2678 | 0.6177 |
| gain_nc_uv_per_e |  | 84.61 | 65.96 | 81.13 | 68.53 | 79.06 |
| trip_e |  | 234.2 | 203.7 | 217.4 | 226 | 218.6 |

## powerdown

Netlists, as signoff reports them: schematic of pophit_bias, pophit_preamp, pophit_clamp, pophit_latch, pophit_drivers.

| Figure | Limit | ss_cold | ff_hot_low_supply | ss_cold_fast_passives | ff_hot_slow_passives | tt_low_vddd |
|---|---|---|---|---|---|---|
| ipd_na | at most 200 at ff_hot | 0.08891 | 53.07 | 0.0889 | 65.27 | 1.856 |
| ibias_pin_na |  | 0.0002375 | 3.528 | 0.0002375 | 4.23 | 0.04631 |
| ipd_vddd_low_na |  | 0.09034 | 78.28 | 0.09032 | 95.37 | 3.413 |

## loops

Netlists, as signoff reports them: schematic of pophit_bias, pophit_preamp, pophit_clamp, pophit_latch.

| Figure | Limit | ss_cold | ff_hot_low_supply | ss_cold_fast_passives | ff_hot_slow_passives | tt_low_vddd |
|---|---|---|---|---|---|---|
| preamp_pm_deg | at least 60 | 86.52 | 86.73 to 129.9 | 82.95 | 87.54 to 131.5 | 83.13 to 155.2 |
| reset_pm_deg | at least 45 | 86.52 to 88.67 | 86.73 to 106.6 | 82.95 to 85.17 | 87.54 to 108.1 | 83.13 to 102.8 |
| autozero_pm_deg | at least 60 | 78.85 | 98.82 | 77.55 | 101.8 | 96.04 |
| preamp_hold_loop_gain_max |  | 0.01711 | 24 | 0.01716 | 24.19 | 23.66 |
| reset_ugf_hz |  | 8.113e+07 | 7.032e+07 | 8.925e+07 | 6.108e+07 | 7.636e+07 |
| restore_ugf_hz |  | 8.203e+07 | 7.246e+07 | 9.007e+07 | 6.31e+07 | 7.341e+07 |
| autozero_ugf_hz |  | 7.409e+07 | 1.077e+08 | 7.527e+07 | 1.139e+08 | 1.214e+08 |
| autozero_dc_loop_gain |  | 7.54 | 4.559 | 7.54 | 4.222 | 5.159 |
| preamp_ugf_hz |  | not printed | 2.046e+06 | not printed | 2.218e+06 | 3.202e+04 |

## startup

Netlists, as signoff reports them: schematic of pophit_bias, pophit_preamp, pophit_clamp.

| Figure | Limit | ss_cold | ff_hot_low_supply | ss_cold_fast_passives | ff_hot_slow_passives | tt_low_vddd |
|---|---|---|---|---|---|---|
| drift_mv | at most 1 | 0.4777 | 0.2549 | 0.448 | 0.3223 | 0.5201 |
| vin_op_v |  | 0.3328 | 0.4175 | 0.3328 | 0.4192 | 0.4684 |
| vout_op_v |  | 0.9145 | 0.4194 | 0.9145 | 0.4211 | 0.4864 |
| drift_vss_mv |  | -0.4775 | -0.247 | -0.4479 | -0.319 | -0.5198 |
| vout_row_vss_v |  | 0.5158 | 0.4167 | 0.5148 | 0.4198 | 0.4644 |
| drift_vdd_mv |  | -0.4777 | -0.2549 | -0.448 | -0.3147 | -0.5196 |
| vout_row_vdd_v |  | 0.5158 | 0.4168 | 0.5148 | 0.4198 | 0.4643 |
| drift_op_mv |  | -0.4777 | -0.2547 | -0.4479 | -0.3223 | -0.5201 |
| vout_row_op_v |  | 0.5158 | 0.4168 | 0.5148 | 0.4199 | 0.4644 |
