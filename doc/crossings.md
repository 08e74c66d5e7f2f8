# Crossings

In CI, Hubeam's corners move process, supplies and temperature together. The specification's ranges also allow them to cross, so each block's shortest testbench was run once more at the crossings below, outside CI. Every block is its schematic here, hb_core too (CI simulates its extraction), no mismatch sample was drawn, and no other testbench was run. The figures are those that the decks and their scripts print, and signoff judges every figure that a row of the configuration holds. The limits are the specification's rows, the project's device-stress rows and, for block figures, the row that the block feeds or the operating-point range that the design holds. The results below are from commit 087b7e6 with uncommitted changes.

You can repeat them with `make crossings`, which runs each testbench at each crossing, 2 at a time, as

    signoff sim benches/blocks/crossings.toml BENCH --corner CROSSING --samples 0 -j 1 --out build/crossings/BENCH/CROSSING

and keeps each run's console output in build/crossings/BENCH/CROSSING.log.

## Crossings

| crossing | process | VDD (V) | VLED (V) | temperature (C) | res, cap and hbt |
|---|---|---|---|---|---|
| slow_cold_high | ss | 1.32 | 3.6 | -40 | wcs |
| fast_hot_low | ff | 1.08 | 2.7 | 85 | bcs |
| fast_cold | ff | 1.32 | 3.6 | -40 | bcs |
| slow_cold_bcs | ss | 1.08 | 2.7 | -40 | bcs |
| fast_hot_wcs | ff | 1.32 | 3.6 | 85 | wcs |

## Results

The first line of each table says whether the run reached its end, and a figure that a run did not print is left empty. A figure followed by (missed) lies outside its limit.

### drv_edges

Input buffer edges and leakage (benches/blocks/hb_drv_edges.sp).

| figure | limit | slow_cold_high | fast_hot_low | fast_cold | slow_cold_bcs | fast_hot_wcs |
|---|---|---|---|---|---|---|
| run | | ran | ran | ran | ran | ran |
| edge_max_ns |  | 2.68 | 3.54 | 2.23 | 3.84 | 2.76 |
| leak_max_na |  | 0.2877 | 31.03 | 2.801 | 0.1261 | 36.82 |

### bias_op

Bias operating point, enabled (benches/blocks/hb_bias_op.sp).

| figure | limit | slow_cold_high | fast_hot_low | fast_cold | slow_cold_bcs | fast_hot_wcs |
|---|---|---|---|---|---|---|
| run | | ran | ran | ran | ran | ran |
| iref_v |  | 0.5475 | 0.5188 | 0.4763 | 0.5475 | 0.5188 |
| vy_v | at least 0.225, at most 0.275 V | 0.2736 | 0.2295 | 0.2326 | 0.2163 (missed) | 0.2837 (missed) |
| vcg_v | at most 1.5 V | 1.309 | 1.176 | 1.139 | 1.228 | 1.255 |
| vcgf_v |  | 2.337 | 2.004 | 2.019 | 2.241 | 2.098 |
| vcg1_v |  | 1.313 | 1.171 | 1.148 | 1.223 | 1.26 |
| vcg2_v |  | 1.313 | 1.171 | 1.148 | 1.223 | 1.26 |
| vmid_v |  | 1.32 | 1.08 | 1.32 | 1.08 | 1.32 |
| vbp_v |  | 0.7102 | 0.596 | 0.8068 | 0.4733 | 0.8334 |
| vbpc_v |  | 0.5931 | 0.4523 | 0.6869 | 0.3585 | 0.6875 |
| ibea_v |  | 0.7583 | 0.6557 | 0.8512 | 0.5206 | 0.8937 |
| ibp_ua |  | 10.1 | 10.02 | 10.32 | 9.799 | 10.23 |
| ibpc_ua |  | 10.02 | 9.892 | 10.25 | 9.679 | 10.14 |
| ibea_ua |  | 10.11 | 10.05 | 10.33 | 9.816 | 10.25 |
| idd_ua |  | 82.3 | 82.51 | 85.04 | 79.42 | 84.53 |
| iled_ua |  | 72.9 | 71.15 | 75.38 | 68.21 | 74.12 |
| idd_own_ua |  | 52.07 | 52.55 | 54.14 | 50.12 | 53.91 |

### dac_codes

DAC code sweep (benches/blocks/hb_dac_codes.sp).

| figure | limit | slow_cold_high | fast_hot_low | fast_cold | slow_cold_bcs | fast_hot_wcs |
|---|---|---|---|---|---|---|
| run | | ran | ran | ran | ran | ran |
| fs_err_r250_pct | at least -4, at most 4 % | 0.009173 | 0.02379 | 0.05722 | -0.06243 | 0.05563 |
| step_err_r250_lsb | at most 0.5 LSB | 1.054e-07 | 3.817e-07 | 2.17e-07 | 8.013e-08 | 4.719e-07 |
| inl_r250_lsb | at most 1 LSB | 1.209e-07 | 4.316e-07 | 2.406e-07 | 7.713e-08 | 4.719e-07 |
| fs_err_r600_pct |  | 0.002521 | -0.02145 | 0.04226 | -0.07898 | 0.03666 |
| step_err_r600_lsb |  | 1.153e-07 | 3.19e-07 | 1.73e-07 | 1.747e-07 | 3.564e-07 |
| inl_r600_lsb |  | 1.318e-07 | 2.111e-06 | 3.791e-07 | 1.498e-07 | 8.188e-07 |
| fs_move_pct |  | -0.006652 | -0.04523 | -0.01495 | -0.01656 | -0.01896 |

### cgsw_enable

Cascode-gate switch and bias, enable transient (benches/blocks/hb_cgsw_enable.sp).

| figure | limit | slow_cold_high | fast_hot_low | fast_cold | slow_cold_bcs | fast_hot_wcs |
|---|---|---|---|---|---|---|
| run | | ran | ran | ran | ran | ran |
| cason_ns_1 |  | 274.3 | 171.2 | 198.2 | 215.9 | 227.5 |
| sense_ns_1 |  | 478.6 | 285.8 | 339.9 | 366.3 | 392.7 |
| gate_rise_ns_1 | at most 200 ns | 103.7 | 301.5 (missed) | 85.37 | 100.3 | 343.8 (missed) |
| gate_1pct_ns_1 |  | 433.9 | 331.9 | 331.9 | 370.7 | 385.5 |
| gate_err_sense_pct_1 | at least -1, at most 1 % | 0.3561 | -19.33 (missed) | 0.1284 | -3.332 (missed) | -0.549 |
| gate_peak_pct_1 |  | 0.05208 | 0.1599 | 0.04312 | 0.02323 | 0.1462 |
| vcg_err_sense_pct_1 | at least -1, at most 1 % | 0.008711 | 0.78 | 0.4652 | 0.8446 | 0.7014 |
| sense_fall_ns_1 |  | 0.2 | 0.21 | 0.142 | 0.325 | 0.152 |
| gate_fall_start_ns_1 |  | 3.246 | 4.343 | 1.151 | 10.19 | 1.591 |
| gate_fall_ns_1 | at most 200 ns | 6.833 | 11.7 | 5.281 | 20.62 | 9.558 |
| bias_off_ns_1 |  | 94.94 | 69.12 | 78.32 | 68.75 | 98.72 |
| gate_low_v_1 |  | 0.1667 | 0.1564 | 0.1186 | 0.1792 | 0.1499 |
| vy_err_200ns_mv_1 |  | 3.11 | 10.34 | -12.99 | 2.829 | 5.198 |
| idd_on_ua_1 |  | 82.3 | 82.51 | 85.04 | 79.42 | 84.53 |
| iled_on_ua_1 |  | 61.57 | 60.59 | 63.72 | 57.91 | 62.93 |
| idd_off_ua_1 |  | 0.0007305 | 0.1392 | 0.009697 | 0.0002472 | 0.1825 |
| iled_off_ua_1 |  | 0.1996 | 0.3777 | 0.3429 | 0.2335 | 0.333 |
| cason_ns_2 |  | 274 | 170.2 | 197.9 | 215 | 227.1 |
| sense_ns_2 |  | 478.3 | 284.8 | 339.5 | 365.4 | 392.3 |
| gate_rise_ns_2 | at most 200 ns | 100.5 | 103.2 | 82.02 | 342.8 (missed) | 101.7 |
| gate_1pct_ns_2 |  | 425.5 | 322.2 | 322.9 | 363.2 | 374.8 |
| gate_err_sense_pct_2 | at least -1, at most 1 % | 0.3577 | -17.09 (missed) | 0.8829 | -2.196 (missed) | 0.3452 |
| gate_peak_pct_2 |  | 0.4238 | 0.4036 | 0.4566 | 0.2574 | 0.5446 |
| vcg_err_sense_pct_2 | at least -1, at most 1 % | 0.004279 | 1.181 (missed) | 0.3916 | 1.28 (missed) | 0.6483 |
| sense_fall_ns_2 |  | 0.2 | 0.21 | 0.142 | 0.325 | 0.152 |
| gate_fall_start_ns_2 |  | 4.441 | 6.723 | 3.263 | 10.72 | 4.39 |
| gate_fall_ns_2 | at most 200 ns | 8.869 | 17.3 | 6.503 | 22.65 | 12.05 |
| bias_off_ns_2 |  | 100.4 | 74.88 | 83.51 | 73.28 | 105.6 |
| gate_low_v_2 |  | 0.1401 | 0.1651 | 0.1112 | 0.1785 | 0.1704 |
| vy_err_200ns_mv_2 |  | 3.136 | 9.856 | -24.91 | 2.749 | 5.037 |
| idd_on_ua_2 |  | 82.3 | 82.51 | 85.04 | 79.42 | 84.53 |
| iled_on_ua_2 |  | 72.9 | 71.15 | 75.38 | 68.21 | 74.12 |
| idd_off_ua_2 |  | -0.003286 | 0.1377 | 0.004749 | -0.002202 | 0.1718 |
| iled_off_ua_2 |  | 0.2387 | 0.4138 | 0.3789 | 0.2779 | 0.3758 |

### ratio

Output core mirror ratio (benches/ratio.sp).

| figure | limit | slow_cold_high | fast_hot_low | fast_cold | slow_cold_bcs | fast_hot_wcs |
|---|---|---|---|---|---|---|
| run | | ran | ran | ran | ran | ran |
| err_hi_pct | at least -4, at most 4 % | 0.0996 | 0.2564 | 0.1309 | 0.1022 | 0.1753 |

### fs

Full-scale accuracy (benches/fs.sp).

| figure | limit | slow_cold_high | fast_hot_low | fast_cold | slow_cold_bcs | fast_hot_wcs |
|---|---|---|---|---|---|---|
| run | | ran | ran | ran | ran | ran |
| err_lo_pct | at least -4, at most 4 % | 1.021 | 0.4852 | 3.284 | -2.058 | 2.477 |
| g_lo_v |  | 0.6405 | 0.6131 | 0.5539 | 0.6777 | 0.57 |
| err_hi_pct | at least -4, at most 4 % | 1.021 | 0.4584 | 3.284 | -2.058 | 2.446 |
| g_hi_v |  | 0.6407 | 0.6141 | 0.5542 | 0.6782 | 0.5706 |

### disabled

Disabled current (benches/disabled.sp).

| figure | limit | slow_cold_high | fast_hot_low | fast_cold | slow_cold_bcs | fast_hot_wcs |
|---|---|---|---|---|---|---|
| run | | ran | ran | ran | ran | ran |
| ioff_ua | at most 5 uA at fast_hot_low and fast_hot_wcs | 0.2016 | 3.619 | 0.3824 | 0.2345 | 3.41 |
| ioff_vdd_ua |  | 0.001638 | 0.4038 | 0.01967 | 0.0005523 | 0.4767 |
| ioff_vled_ua |  | 0.1996 | 0.3777 | 0.3429 | 0.2335 | 0.333 |
| ioff_out_ua |  | 0.0003997 | 2.837 | 0.01986 | 0.0004012 | 2.6 |
| lv_vmax_v | at most 1.45 V | 1.32 | 1.08 | 1.32 | 1.08 | 1.32 |
| hv_vds_max_v | at most 3.6 V | 3.448 | 3.583 | 3.482 | 3.413 | 3.584 |
| hv_vgs_max_v | at most 3.3 V | 2.828 | 1.484 | 2.829 | 2.081 | 1.081 |
| hv_vgd_max_v | at most 3.3 V | 3.1 | 3.306 (missed) | 3.132 | 3.036 | 3.312 (missed) |

## Misses

Every run that missed a row, stopped or could not be read is listed here.

- bias_op at slow_cold_bcs: vy_v is 0.2163 V against at least 0.225, at most 0.275 V (row bias_vy, missed).
- bias_op at fast_hot_wcs: vy_v is 0.2837 V against at least 0.225, at most 0.275 V (row bias_vy, missed).
- cgsw_enable at fast_hot_low: gate_rise_ns_1 is 301.5 ns against at most 200 ns (row cgsw_rise_1, missed).
- cgsw_enable at fast_hot_low: gate_err_sense_pct_1 is -19.33 % against at least -1, at most 1 % (row cgsw_gate_1, missed).
- cgsw_enable at fast_hot_low: gate_err_sense_pct_2 is -17.09 % against at least -1, at most 1 % (row cgsw_gate_2, missed).
- cgsw_enable at fast_hot_low: vcg_err_sense_pct_2 is 1.181 % against at least -1, at most 1 % (row cgsw_vcg_2, missed).
- cgsw_enable at slow_cold_bcs: gate_rise_ns_2 is 342.8 ns against at most 200 ns (row cgsw_rise_2, missed).
- cgsw_enable at slow_cold_bcs: gate_err_sense_pct_1 is -3.332 % against at least -1, at most 1 % (row cgsw_gate_1, missed).
- cgsw_enable at slow_cold_bcs: gate_err_sense_pct_2 is -2.196 % against at least -1, at most 1 % (row cgsw_gate_2, missed).
- cgsw_enable at slow_cold_bcs: vcg_err_sense_pct_2 is 1.28 % against at least -1, at most 1 % (row cgsw_vcg_2, missed).
- cgsw_enable at fast_hot_wcs: gate_rise_ns_1 is 343.8 ns against at most 200 ns (row cgsw_rise_1, missed).
- disabled at fast_hot_low: hv_vgd_max_v is 3.306 V against at most 3.3 V (row disabled_hv_vgd, missed).
- disabled at fast_hot_wcs: hv_vgd_max_v is 3.312 V against at most 3.3 V (row disabled_hv_vgd, missed).
