# Crossings

In CI, Hubeam's corners move process, supplies and temperature together. The specification's ranges also allow them to cross, so each block's shortest testbench was run once more at the crossings below, outside CI. Every block is its schematic here, hb_core too (CI simulates its extraction), no mismatch sample was drawn, and no other testbench was run. The figures are those that the decks and their scripts print, and signoff judges every figure that a row of the configuration holds. The limits are the specification's rows, the project's device-stress rows and, for block figures, the row that the block feeds or the operating-point range that the design holds. The results below are from commit ec112d7 with uncommitted changes.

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
| cason_ns_1 |  | 274.6 | 171.5 | 198.5 | 216.2 | 227.7 |
| sense_ns_1 |  | 478.8 | 286.1 | 340.2 | 366.6 | 392.9 |
| gate_rise_ns_1 | at most 200 ns | 202.1 (missed) | 403.3 (missed) | 165.2 | 194.1 | 206.1 (missed) |
| gate_1pct_ns_1 |  | 567.2 | 459.1 | 441.7 | 497.8 | 518.7 |
| gate_err_sense_pct_1 | at least -1, at most 1 % | -15.79 (missed) | -46.12 (missed) | -25.81 (missed) | -36.69 (missed) | -24.15 (missed) |
| gate_peak_pct_1 |  | 0.02033 | 0.04646 | 0.03031 | 0.02184 | 0.03404 |
| vcg_err_sense_pct_1 | at least -1, at most 1 % | 0.2107 | 0.697 | 0.3697 | 0.2922 | 0.4196 |
| sense_fall_ns_1 |  | 0.2 | 0.21 | 0.142 | 0.325 | 0.152 |
| gate_fall_start_ns_1 |  | 4.739 | 6.43 | 1.928 | 14.37 | 2.921 |
| gate_fall_ns_1 | at most 200 ns | 10.66 | 19.73 | 7.695 | 37.62 | 14.65 |
| bias_off_ns_1 |  | 94.99 | 69.44 | 78.42 | 68.84 | 98.91 |
| gate_low_v_1 |  | 0.1754 | 0.1747 | 0.128 | 0.1852 | 0.1761 |
| vy_err_200ns_mv_1 |  | 3.142 | 8.887 | -8.918 | 2.845 | 5.45 |
| idd_on_ua_1 |  | 82.3 | 82.51 | 85.04 | 79.42 | 84.53 |
| iled_on_ua_1 |  | 61.57 | 60.59 | 63.72 | 57.91 | 62.93 |
| idd_off_ua_1 |  | 0.0007305 | 0.1392 | 0.009697 | 0.0002472 | 0.1825 |
| iled_off_ua_1 |  | 0.1996 | 0.3777 | 0.3429 | 0.2335 | 0.333 |
| cason_ns_2 |  | 274 | 170.2 | 197.9 | 215.1 | 227.1 |
| sense_ns_2 |  | 478.3 | 284.9 | 339.6 | 365.5 | 392.3 |
| gate_rise_ns_2 | at most 200 ns | 199.6 | 196 | 162.2 | 191.2 | 200.9 (missed) |
| gate_1pct_ns_2 |  | 557.5 | 447.2 | 432.4 | 488.9 | 506.7 |
| gate_err_sense_pct_2 | at least -1, at most 1 % | -14.75 (missed) | -44.36 (missed) | -23.97 (missed) | -35.02 (missed) | -22.75 (missed) |
| gate_peak_pct_2 |  | 0.01896 | 0.04671 | 0.02831 | 0.02045 | 0.03308 |
| vcg_err_sense_pct_2 | at least -1, at most 1 % | 0.3871 | 1.076 (missed) | 0.7116 | 0.5697 | 0.6588 |
| sense_fall_ns_2 |  | 0.2 | 0.21 | 0.142 | 0.325 | 0.152 |
| gate_fall_start_ns_2 |  | 6.312 | 9.959 | 4.573 | 15.46 | 6.537 |
| gate_fall_ns_2 | at most 200 ns | 15.29 | 30.79 | 10.98 | 41.93 | 21 |
| bias_off_ns_2 |  | 100.6 | 75.53 | 83.69 | 73.46 | 106 |
| gate_low_v_2 |  | 0.1752 | 0.1901 | 0.1341 | 0.1913 | 0.2022 |
| vy_err_200ns_mv_2 |  | 3.516 | 9.834 | -25.87 | 2.73 | 5.085 |
| idd_on_ua_2 |  | 82.3 | 82.51 | 85.04 | 79.42 | 84.53 |
| iled_on_ua_2 |  | 72.9 | 71.15 | 75.38 | 68.21 | 74.12 |
| idd_off_ua_2 |  | -0.002451 | 0.1384 | 0.006276 | -0.00186 | 0.173 |
| iled_off_ua_2 |  | 0.2406 | 0.4166 | 0.3831 | 0.2838 | 0.3763 |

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
| ioff_ua | at most 5 uA at fast_hot_low and fast_hot_wcs | 0.2016 | 3.624 | 0.3848 | 0.2345 | 3.419 |
| ioff_vdd_ua |  | 0.001638 | 0.4087 | 0.02209 | 0.0005866 | 0.4858 |
| ioff_vled_ua |  | 0.1996 | 0.3777 | 0.3429 | 0.2335 | 0.333 |
| ioff_out_ua |  | 0.0003997 | 2.837 | 0.01986 | 0.0004012 | 2.6 |
| lv_vmax_v | at most 1.45 V | 1.32 | 1.08 | 1.32 | 1.08 | 1.32 |
| hv_vds_max_v | at most 3.6 V | 3.448 | 3.582 | 3.503 | 3.44 | 3.584 |
| hv_vgs_max_v | at most 3.3 V | 3.204 | 1.611 | 3.002 | 2.298 | 1.121 |
| hv_vgd_max_v | at most 3.3 V | 3.451 (missed) | 3.306 (missed) | 3.251 | 3.042 | 3.312 (missed) |

## Misses

Every run that missed a row, stopped or could not be read is listed here.

- bias_op at slow_cold_bcs: vy_v is 0.2163 V against at least 0.225, at most 0.275 V (row bias_vy, missed).
- bias_op at fast_hot_wcs: vy_v is 0.2837 V against at least 0.225, at most 0.275 V (row bias_vy, missed).
- cgsw_enable at slow_cold_high: gate_rise_ns_1 is 202.1 ns against at most 200 ns (row cgsw_rise_1, missed).
- cgsw_enable at slow_cold_high: gate_err_sense_pct_1 is -15.79 % against at least -1, at most 1 % (row cgsw_gate_1, missed).
- cgsw_enable at slow_cold_high: gate_err_sense_pct_2 is -14.75 % against at least -1, at most 1 % (row cgsw_gate_2, missed).
- cgsw_enable at fast_hot_low: gate_rise_ns_1 is 403.3 ns against at most 200 ns (row cgsw_rise_1, missed).
- cgsw_enable at fast_hot_low: gate_err_sense_pct_1 is -46.12 % against at least -1, at most 1 % (row cgsw_gate_1, missed).
- cgsw_enable at fast_hot_low: gate_err_sense_pct_2 is -44.36 % against at least -1, at most 1 % (row cgsw_gate_2, missed).
- cgsw_enable at fast_hot_low: vcg_err_sense_pct_2 is 1.076 % against at least -1, at most 1 % (row cgsw_vcg_2, missed).
- cgsw_enable at fast_cold: gate_err_sense_pct_1 is -25.81 % against at least -1, at most 1 % (row cgsw_gate_1, missed).
- cgsw_enable at fast_cold: gate_err_sense_pct_2 is -23.97 % against at least -1, at most 1 % (row cgsw_gate_2, missed).
- cgsw_enable at slow_cold_bcs: gate_err_sense_pct_1 is -36.69 % against at least -1, at most 1 % (row cgsw_gate_1, missed).
- cgsw_enable at slow_cold_bcs: gate_err_sense_pct_2 is -35.02 % against at least -1, at most 1 % (row cgsw_gate_2, missed).
- cgsw_enable at fast_hot_wcs: gate_rise_ns_1 is 206.1 ns against at most 200 ns (row cgsw_rise_1, missed).
- cgsw_enable at fast_hot_wcs: gate_rise_ns_2 is 200.9 ns against at most 200 ns (row cgsw_rise_2, missed).
- cgsw_enable at fast_hot_wcs: gate_err_sense_pct_1 is -24.15 % against at least -1, at most 1 % (row cgsw_gate_1, missed).
- cgsw_enable at fast_hot_wcs: gate_err_sense_pct_2 is -22.75 % against at least -1, at most 1 % (row cgsw_gate_2, missed).
- disabled at slow_cold_high: hv_vgd_max_v is 3.451 V against at most 3.3 V (row disabled_hv_vgd, missed).
- disabled at fast_hot_low: hv_vgd_max_v is 3.306 V against at most 3.3 V (row disabled_hv_vgd, missed).
- disabled at fast_hot_wcs: hv_vgd_max_v is 3.312 V against at most 3.3 V (row disabled_hv_vgd, missed).
