# Crossings

In CI, Hubeam's corners move process, supplies and temperature together. The specification's ranges also allow them to cross, so each block's shortest testbench was run once more at the crossings below, outside CI. Every block is its schematic here, hb_core too (CI simulates its extraction), no mismatch sample was drawn, and no other testbench was run. The figures are those that the decks and their scripts print, and signoff judges every figure that a row of the configuration holds. The limits are the specification's rows, the project's device-stress rows and, for block figures, the row that the block feeds or the operating-point range that the design holds. The results below are from commit 82dc4c7.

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
| edge_max_ns |  | 3.1 | 3.67 | 2.33 | 4.75 | 2.76 |
| leak_max_na |  | 0.3023 | 31.52 | 2.985 | 0.1339 | 37.55 |

### bias_op

Bias operating point, enabled (benches/blocks/hb_bias_op.sp).

| figure | limit | slow_cold_high | fast_hot_low | fast_cold | slow_cold_bcs | fast_hot_wcs |
|---|---|---|---|---|---|---|
| run | | ran | ran | ran | ran | ran |
| iref_v |  | 0.5153 | 0.4966 | 0.4537 | 0.5153 | 0.4966 |
| vy_v | at least 0.225, at most 0.275 V | 0.2763 (missed) | 0.2284 | 0.2331 | 0.2213 (missed) | 0.2804 (missed) |
| vcg_v | at most 1.5 V | 1.347 | 1.224 | 1.167 | 1.283 | 1.285 |
| vcgf_v |  | 2.381 | 2.062 | 2.052 | 2.304 | 2.136 |
| vcg1_v |  | 1.354 | 1.229 | 1.171 | 1.289 | 1.3 |
| vcg2_v |  | 1.354 | 1.229 | 1.171 | 1.289 | 1.3 |
| vmid_v |  | 1.32 | 1.08 | 1.32 | 1.08 | 1.32 |
| vbp_v |  | 0.7055 | 0.5891 | 0.8009 | 0.4681 | 0.8269 |
| vbpc_v |  | 0.5839 | 0.4415 | 0.6781 | 0.3485 | 0.6773 |
| ibea_v |  | 0.7582 | 0.6557 | 0.8514 | 0.5201 | 0.8941 |
| ibp_ua |  | 40.57 | 40.13 | 41.24 | 39.56 | 40.82 |
| ibpc_ua |  | 10.05 | 9.902 | 10.22 | 9.755 | 10.12 |
| ibea_ua |  | 10.13 | 10.05 | 10.3 | 9.882 | 10.21 |
| idd_ua |  | 138.3 | 138 | 141.7 | 134.5 | 140.7 |
| iled_ua |  | 82.44 | 85.84 | 88.59 | 76.66 | 90.3 |
| idd_own_ua |  | 77.59 | 77.96 | 79.93 | 75.34 | 79.53 |

### dac_codes

DAC code sweep (benches/blocks/hb_dac_codes.sp).

| figure | limit | slow_cold_high | fast_hot_low | fast_cold | slow_cold_bcs | fast_hot_wcs |
|---|---|---|---|---|---|---|
| run | | ran | ran | ran | ran | ran |
| fs_err_r250_pct | at least -4, at most 4 % | 0.02864 | 0.09223 | 0.1753 | -0.1756 | 0.1914 |
| step_err_r250_lsb | at most 0.5 LSB | 7.388e-08 | 2.024e-07 | 1.679e-07 | 4.735e-08 | 8.939e-08 |
| inl_r250_lsb | at most 1 LSB | 6.019e-08 | 2.787e-07 | 1.282e-07 | 7.278e-08 | 9.644e-08 |
| fs_err_r600_pct |  | 0.008684 | -0.04376 | 0.1308 | -0.2242 | 0.1328 |
| step_err_r600_lsb |  | 1.178e-07 | 3.622e-07 | 1.183e-07 | 8.23e-08 | 1.258e-07 |
| inl_r600_lsb |  | 1.98e-07 | 2.988e-06 | 3.862e-07 | 2.036e-07 | 7.641e-07 |
| fs_move_pct |  | -0.01995 | -0.1359 | -0.04447 | -0.04872 | -0.05851 |

### cgsw_enable

Cascode-gate switch and bias, enable transient (benches/blocks/hb_cgsw_enable.sp).

| figure | limit | slow_cold_high | fast_hot_low | fast_cold | slow_cold_bcs | fast_hot_wcs |
|---|---|---|---|---|---|---|
| run | | ran | ran | ran | ran | ran |
| cason_ns_1 |  | 287.5 | 185.9 | 212.3 | 227.8 | 243.9 |
| sense_ns_1 |  | 491.4 | 302.8 | 354.5 | 377.6 | 411.1 |
| gate_rise_ns_1 | at most 200 ns | 49.04 | 322.8 (missed) | 38.15 | 51.71 | 49.36 |
| gate_1pct_ns_1 |  | 420.2 | 376.8 | 325.3 | 373.1 | 453.6 |
| gate_err_sense_pct_1 | at least -1, at most 1 % | -0.3449 | -24.16 (missed) | 0.06363 | 0.957 | 0.2966 |
| gate_peak_pct_1 |  | 0.2412 | 0.1763 | 0.2016 | 0.4299 | 0.1129 |
| vcg_err_sense_pct_1 | at least -1, at most 1 % | -0.326 | -0.4124 | -0.1771 | -0.3016 | -0.9127 |
| sense_fall_ns_1 |  | 0.203 | 0.213 | 0.144 | 0.33 | 0.154 |
| gate_fall_start_ns_1 |  | 4.339 | 6.058 | 1.214 | 19.8 | 1.685 |
| gate_fall_ns_1 | at most 200 ns | 9.043 | 16.44 | 6.403 | 39.73 | 12.04 |
| bias_off_ns_1 |  | 89.65 | 66.96 | 74.39 | 65.08 | 94.7 |
| gate_low_v_1 |  | 0.2337 | 0.2024 | 0.1408 | 0.5854 | 0.1934 |
| vy_err_200ns_mv_1 |  | 0.0988 | 13.45 | 1.193 | 0.8069 | -0.6443 |
| idd_on_ua_1 |  | 138.4 | 138.2 | 141.8 | 134.7 | 140.8 |
| iled_on_ua_1 |  | 63.8 | 66.19 | 67.84 | 59.83 | 69.15 |
| idd_off_ua_1 |  | 0.01492 | 0.2103 | 0.01194 | 0.01209 | 0.2613 |
| iled_off_ua_1 |  | 0.3664 | 0.5163 | 0.4675 | 0.3563 | 0.5374 |
| cason_ns_2 |  | 287.3 | 185.1 | 211.9 | 227.5 | 243.8 |
| sense_ns_2 |  | 491.3 | 302.1 | 354.2 | 377.3 | 411.1 |
| gate_rise_ns_2 | at most 200 ns | 45.22 | 53.59 | 35.3 | 48.08 | 45.15 |
| gate_1pct_ns_2 |  | 470.9 | 342.1 | 318.4 | 369.5 | 363 |
| gate_err_sense_pct_2 | at least -1, at most 1 % | -0.1782 | -17.66 (missed) | -0.2399 | 0.3845 | 0.2637 |
| gate_peak_pct_2 |  | 0.08265 | -0.0001626 | 0.2098 | 0.431 | 0.1328 |
| vcg_err_sense_pct_2 | at least -1, at most 1 % | 0.003935 | 0.4838 | -0.3761 | -0.633 | -0.9721 |
| sense_fall_ns_2 |  | 0.203 | 0.213 | 0.144 | 0.33 | 0.154 |
| gate_fall_start_ns_2 |  | 5.949 | 10.35 | 3.902 | 22.44 | 5.558 |
| gate_fall_ns_2 | at most 200 ns | 12.32 | 25.45 | 8.147 | 41.15 | 16.2 |
| bias_off_ns_2 |  | 95.54 | 72.74 | 79.86 | 69.33 | 101.9 |
| gate_low_v_2 |  | 0.1975 | 0.206 | 0.1416 | 0.6132 | 0.213 |
| vy_err_200ns_mv_2 |  | 0.0895 | 6.833 | 0.5102 | 0.448 | -2.106 |
| idd_on_ua_2 |  | 138.3 | 138 | 141.7 | 134.5 | 140.7 |
| iled_on_ua_2 |  | 82.44 | 85.84 | 88.59 | 76.66 | 90.3 |
| idd_off_ua_2 |  | -0.05956 | 0.1354 | -0.06508 | -0.07056 | 0.1928 |
| iled_off_ua_2 |  | 0.4332 | 0.6027 | 0.5425 | 0.4368 | 0.6279 |

### ratio

Output core mirror ratio (benches/ratio.sp).

| figure | limit | slow_cold_high | fast_hot_low | fast_cold | slow_cold_bcs | fast_hot_wcs |
|---|---|---|---|---|---|---|
| run | | ran | ran | ran | ran | ran |
| err_hi_pct | at least -4, at most 4 % | 0.06862 | 0.2267 | 0.08705 | 0.1141 | 0.0699 |

### fs

Full-scale accuracy (benches/fs.sp).

| figure | limit | slow_cold_high | fast_hot_low | fast_cold | slow_cold_bcs | fast_hot_wcs |
|---|---|---|---|---|---|---|
| run | | ran | ran | ran | ran | ran |
| err_lo_pct | at least -4, at most 4 % | 1.454 | 0.4679 | 3.287 | -1.256 | 2.271 |
| g_lo_v |  | 0.6385 | 0.5833 | 0.5412 | 0.6533 | 0.562 |
| err_hi_pct | at least -4, at most 4 % | 1.454 | 0.4395 | 3.287 | -1.256 | 2.238 |
| g_hi_v |  | 0.6386 | 0.5834 | 0.5415 | 0.6536 | 0.5623 |

### disabled

Disabled current (benches/disabled.sp).

| figure | limit | slow_cold_high | fast_hot_low | fast_cold | slow_cold_bcs | fast_hot_wcs |
|---|---|---|---|---|---|---|
| run | | ran | ran | ran | ran | ran |
| ioff_ua | at most 5 uA at fast_hot_low and fast_hot_wcs | 0.3611 | 4.171 | 0.5108 | 0.3622 | 4.353 |
| ioff_vdd_ua |  | 0.001745 | 0.5495 | 0.02328 | 0.004157 | 0.6539 |
| ioff_vled_ua |  | 0.359 | 0.5163 | 0.4675 | 0.3547 | 0.5374 |
| ioff_out_ua |  | 0.0004043 | 3.105 | 0.01995 | 0.003393 | 3.162 |
| lv_vmax_v | at most 1.45 V | 1.32 | 1.08 | 1.32 | 1.08 | 1.32 |
| hv_vds_max_v | at most 3.6 V | 3.406 | 3.581 | 3.478 | 3.364 | 3.58 |
| hv_vgs_max_v | at most 3.3 V | 1.32 | 1.08 | 1.32 | 1.08 | 1.32 |
| hv_vgd_max_v | at most 3.3 V | 3.096 | 3.302 (missed) | 3.128 | 2.894 | 3.299 |

## Misses

Every run that missed a row, stopped or could not be read is listed here.

- bias_op at slow_cold_high: vy_v is 0.2763 V against at least 0.225, at most 0.275 V (row bias_vy, missed).
- bias_op at slow_cold_bcs: vy_v is 0.2213 V against at least 0.225, at most 0.275 V (row bias_vy, missed).
- bias_op at fast_hot_wcs: vy_v is 0.2804 V against at least 0.225, at most 0.275 V (row bias_vy, missed).
- cgsw_enable at fast_hot_low: gate_rise_ns_1 is 322.8 ns against at most 200 ns (row cgsw_rise_1, missed).
- cgsw_enable at fast_hot_low: gate_err_sense_pct_1 is -24.16 % against at least -1, at most 1 % (row cgsw_gate_1, missed).
- cgsw_enable at fast_hot_low: gate_err_sense_pct_2 is -17.66 % against at least -1, at most 1 % (row cgsw_gate_2, missed).
- disabled at fast_hot_low: hv_vgd_max_v is 3.302 V against at most 3.3 V (row disabled_hv_vgd, missed).
