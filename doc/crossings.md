# Crossings

In CI, Hubeam's corners move process, supplies and temperature together. The specification's ranges also allow them to cross, so each block's shortest testbench was run once more at the crossings below, outside CI. Every block is its schematic here, hb_core too (CI simulates its extraction), no mismatch sample was drawn, and no other testbench was run. The figures are those that the decks and their scripts print, and signoff judges every figure that a row of the configuration holds. The limits are the specification's rows, the project's device-stress rows and, for block figures, the row that the block feeds or the operating-point range that the design holds. The results below are from commit 919023d.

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
| vcg1_v |  | 1.354 | 1.229 | 1.171 | 1.289 | 1.301 |
| vcg2_v |  | 1.354 | 1.229 | 1.171 | 1.289 | 1.301 |
| vmid_v |  | 1.32 | 1.08 | 1.32 | 1.08 | 1.32 |
| vbp_v |  | 0.7055 | 0.5891 | 0.8009 | 0.4681 | 0.8269 |
| vbpc_v |  | 0.5839 | 0.4415 | 0.6781 | 0.3485 | 0.6773 |
| ibea_v |  | 0.7582 | 0.6557 | 0.8514 | 0.5201 | 0.8941 |
| ibp_ua |  | 40.57 | 40.13 | 41.24 | 39.56 | 40.82 |
| ibpc_ua |  | 10.05 | 9.902 | 10.22 | 9.755 | 10.12 |
| ibea_ua |  | 10.13 | 10.05 | 10.3 | 9.882 | 10.21 |
| idd_ua |  | 139.5 | 139.2 | 143 | 135.7 | 141.9 |
| iled_ua |  | 82.44 | 85.84 | 88.59 | 76.66 | 90.3 |
| idd_own_ua |  | 78.76 | 79.16 | 81.19 | 76.48 | 80.75 |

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
| cason_ns_1 |  | 288.2 | 186.6 | 212.9 | 228.7 | 244.6 |
| sense_ns_1 |  | 492.1 | 303.5 | 355.1 | 378.5 | 411.8 |
| gate_rise_ns_1 | at most 200 ns | 48.97 | 323.4 (missed) | 38.14 | 51.67 | 49.34 |
| gate_1pct_ns_1 |  | 482 | 377.3 | 325.8 | 420.4 | 454 |
| gate_err_sense_pct_1 | at least -1, at most 1 % | -0.2708 | -24.13 (missed) | 0.06999 | 0.1491 | 0.2978 |
| gate_peak_pct_1 |  | 0.06828 | 0.181 | 0.202 | 0.4491 | 0.1121 |
| vcg_err_sense_pct_1 | at least -1, at most 1 % | -0.04462 | -0.4092 | -0.1846 | -1.073 (missed) | -0.8979 |
| sense_fall_ns_1 |  | 0.203 | 0.213 | 0.144 | 0.33 | 0.154 |
| gate_fall_start_ns_1 |  | 4.336 | 6.057 | 1.214 | 19.76 | 1.685 |
| gate_fall_ns_1 | at most 200 ns | 9.047 | 16.44 | 6.401 | 39.8 | 12.04 |
| bias_off_ns_1 |  | 89.68 | 66.99 | 74.41 | 65.13 | 94.72 |
| gate_low_v_1 |  | 0.2333 | 0.2022 | 0.1408 | 0.5831 | 0.1934 |
| vy_err_200ns_mv_1 |  | 0.0595 | 13.43 | 1.188 | 0.7886 | -0.6579 |
| idd_on_ua_1 |  | 139.6 | 139.4 | 143.1 | 135.8 | 142 |
| iled_on_ua_1 |  | 63.8 | 66.19 | 67.84 | 59.83 | 69.15 |
| idd_off_ua_1 |  | 0.0008894 | 0.211 | 0.01204 | 0.0002991 | 0.2624 |
| iled_off_ua_1 |  | 0.359 | 0.5163 | 0.4675 | 0.3537 | 0.5374 |
| cason_ns_2 |  | 288 | 185.8 | 212.5 | 228.2 | 244.4 |
| sense_ns_2 |  | 492 | 302.8 | 354.8 | 378 | 411.8 |
| gate_rise_ns_2 | at most 200 ns | 45.21 | 53.56 | 35.29 | 48.05 | 45.14 |
| gate_1pct_ns_2 |  | 472 | 342.7 | 319 | 370.9 | 363.7 |
| gate_err_sense_pct_2 | at least -1, at most 1 % | -0.1802 | -17.63 (missed) | -0.2397 | 0.3772 | 0.2636 |
| gate_peak_pct_2 |  | 0.08272 | -8.129e-05 | 0.2099 | 0.4327 | 0.1324 |
| vcg_err_sense_pct_2 | at least -1, at most 1 % | 0.000297 | 0.4811 | -0.377 | -0.6241 | -0.9717 |
| sense_fall_ns_2 |  | 0.203 | 0.213 | 0.144 | 0.331 | 0.154 |
| gate_fall_start_ns_2 |  | 5.949 | 10.35 | 3.901 | 22.39 | 5.557 |
| gate_fall_ns_2 | at most 200 ns | 12.32 | 25.44 | 8.147 | 41.24 | 16.2 |
| bias_off_ns_2 |  | 95.57 | 72.77 | 79.89 | 69.38 | 101.9 |
| gate_low_v_2 |  | 0.1973 | 0.2058 | 0.1415 | 0.6115 | 0.2128 |
| vy_err_200ns_mv_2 |  | 0.0868 | 6.575 | 0.5007 | 0.437 | -2.124 |
| idd_on_ua_2 |  | 139.5 | 139.2 | 143 | 135.7 | 141.9 |
| iled_on_ua_2 |  | 82.44 | 85.84 | 88.59 | 76.66 | 90.3 |
| idd_off_ua_2 |  | -0.05823 | 0.1361 | -0.06494 | -0.07054 | 0.1938 |
| iled_off_ua_2 |  | 0.4322 | 0.6027 | 0.5425 | 0.4364 | 0.6279 |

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
| err_lo_pct | at least -4, at most 4 % | 1.454 | 0.4685 | 3.287 | -1.257 | 2.271 |
| g_lo_v |  | 0.6385 | 0.5835 | 0.5412 | 0.6533 | 0.562 |
| err_hi_pct | at least -4, at most 4 % | 1.454 | 0.4409 | 3.287 | -1.256 | 2.238 |
| g_hi_v |  | 0.6386 | 0.5836 | 0.5415 | 0.6536 | 0.5623 |

### disabled

Disabled current (benches/disabled.sp).

| figure | limit | slow_cold_high | fast_hot_low | fast_cold | slow_cold_bcs | fast_hot_wcs |
|---|---|---|---|---|---|---|
| run | | ran | ran | ran | ran | ran |
| ioff_ua | at most 5 uA at fast_hot_low and fast_hot_wcs | 0.376 | 4.174 | 0.5182 | 0.3641 | 4.364 |
| ioff_vdd_ua |  | 0.01337 | 0.5507 | 0.02986 | 0.005466 | 0.6601 |
| ioff_vled_ua |  | 0.3601 | 0.5176 | 0.4685 | 0.3544 | 0.5406 |
| ioff_out_ua |  | 0.002525 | 3.106 | 0.01986 | 0.004326 | 3.164 |
| lv_vmax_v | at most 1.45 V | 1.373 | 1.08 | 1.32 | 1.114 | 1.32 |
| hv_vds_max_v | at most 3.6 V | 3.455 | 3.581 | 3.478 | 3.388 | 3.58 |
| hv_vgs_max_v | at most 3.3 V | 1.32 | 1.08 | 1.32 | 1.086 | 1.32 |
| hv_vgd_max_v | at most 3.3 V | 3.098 | 3.301 (missed) | 3.128 | 2.9 | 3.299 |

## Misses

Every run that missed a row, stopped or could not be read is listed here.

- bias_op at slow_cold_high: vy_v is 0.2763 V against at least 0.225, at most 0.275 V (row bias_vy, missed).
- bias_op at slow_cold_bcs: vy_v is 0.2213 V against at least 0.225, at most 0.275 V (row bias_vy, missed).
- bias_op at fast_hot_wcs: vy_v is 0.2804 V against at least 0.225, at most 0.275 V (row bias_vy, missed).
- cgsw_enable at fast_hot_low: gate_rise_ns_1 is 323.4 ns against at most 200 ns (row cgsw_rise_1, missed).
- cgsw_enable at fast_hot_low: gate_err_sense_pct_1 is -24.13 % against at least -1, at most 1 % (row cgsw_gate_1, missed).
- cgsw_enable at fast_hot_low: gate_err_sense_pct_2 is -17.63 % against at least -1, at most 1 % (row cgsw_gate_2, missed).
- cgsw_enable at slow_cold_bcs: vcg_err_sense_pct_1 is -1.073 % against at least -1, at most 1 % (row cgsw_vcg_1, missed).
- disabled at fast_hot_low: hv_vgd_max_v is 3.301 V against at most 3.3 V (row disabled_hv_vgd, missed).
