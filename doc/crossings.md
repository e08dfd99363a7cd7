# Crossings

Each block's shortest bench was run once at the crossings of process, supply, temperature and passives that the three sign-off corners leave out, on the schematic (pre-layout) netlists. The figures are held to the block budgets of the plan and to the stability row. This file is written by `make crossings` (python/ambsar/crossings.py) from the runs' logs; a run that could not be read is listed as a failure.

## Cases

| case | where it ran |
|---|---|
| ff_1v62_85 | ff, 1.62 V, 85 C, res low, cap low, vddd 1.62 V |
| ff_1v98_m40 | ff, 1.98 V, -40 C, res low, cap low, vddd 1.98 V |
| ss_1v98_85 | ss, 1.98 V, 85 C, res high, cap high, vddd 1.98 V |
| sf_1v62_m40 | sf, 1.62 V, -40 C, vddd 1.62 V |
| sf_1v62_85 | sf, 1.62 V, 85 C, vddd 1.62 V |
| sf_1v98_85 | sf, 1.98 V, 85 C, vddd 1.98 V |
| fs_1v62_m40 | fs, 1.62 V, -40 C, vddd 1.62 V |
| fs_1v62_85 | fs, 1.62 V, 85 C, vddd 1.62 V |
| fs_1v98_85 | fs, 1.98 V, 85 C, vddd 1.98 V |
| tt_passives_high | tt, 1.8 V, 27 C, res high, cap high, vddd 1.8 V |
| tt_passives_low | tt, 1.8 V, 27 C, res low, cap low, vddd 1.8 V |
| tt_vdda_low | tt, 1.62 V, 27 C, vddd 1.98 V |
| tt_vddd_low | tt, 1.98 V, 27 C, vddd 1.62 V |

## Summary

Each cell names the budgets that the bench misses at that case, or says that it meets them all.

| bench | ff_1v62_85 | ff_1v98_m40 | ss_1v98_85 | sf_1v62_m40 | sf_1v62_85 | sf_1v98_85 | fs_1v62_m40 | fs_1v62_85 | fs_1v98_85 | tt_passives_high | tt_passives_low | tt_vdda_low | tt_vddd_low |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| iunit_trim | met | met | met | met | met | met | met | met | met | met | met | met | met |
| drv_edges | met | met | met | met | met | met | met | met | met | met | met | met | met |
| cmp_resolve | misses x_peak_mv | met | misses x_peak_mv | misses x_peak_mv | misses x_peak_mv | misses x_peak_mv | misses x_peak_mv | misses x_peak_mv | misses x_peak_mv | misses x_peak_mv | misses x_peak_mv | misses x_peak_mv | misses x_peak_mv |
| cmp_loop | met | met | met | met | met | met | met | met | met | met | met | met | met |
| dac_bits | misses idd_code0 | misses idd_code0 | misses ratio_err_lsb_b7, idd_code0 | misses idd_code0 | misses ratio_err_lsb_b7, idd_code0 | misses ratio_err_lsb_b7, idd_code0 | misses idd_code0 | misses idd_code0 | misses idd_code0 | misses idd_code0 | misses idd_code0 | misses idd_code0 | misses idd_code0 |
| dac_loop | met | met | met | met | met | met | met | met | met | met | met | met | met |
| th_hold | met | met | met | met | met | met | met | met | met | met | met | met | met |
| th_track | met | met | met | met | met | met | met | met | met | met | met | met | met |
| th_loop | misses noise_lsb_rms | misses noise_lsb_rms | misses noise_lsb_rms | misses noise_lsb_rms | misses noise_lsb_rms | misses noise_lsb_rms | misses noise_lsb_rms | misses noise_lsb_rms | misses noise_lsb_rms | misses noise_lsb_rms | misses noise_lsb_rms | misses noise_lsb_rms | misses noise_lsb_rms |

## Figures

### iunit_trim

Budgets: step_min_pct >= 0.31 (trim step 0.39 +- 0.08 %); step_max_pct <= 0.47 (trim step 0.39 +- 0.08 %); idd_ua <= 15 (iunit supply).

| case | itr16_na | step_min_pct | step_max_pct | idd_ua | misses |
|---|---|---|---|---|---|
| ff_1v62_85 | 200.4 | 0.3899 | 0.3924 | 6.639 | none |
| ff_1v98_m40 | 200 | 0.3808 | 0.382 | 6.889 | none |
| ss_1v98_85 | 200.4 | 0.3907 | 0.3932 | 6.677 | none |
| sf_1v62_m40 | 199.9 | 0.3792 | 0.3805 | 6.525 | none |
| sf_1v62_85 | 200.5 | 0.3904 | 0.3929 | 6.51 | none |
| sf_1v98_85 | 200.6 | 0.3918 | 0.3943 | 6.673 | none |
| fs_1v62_m40 | 199.8 | 0.3772 | 0.3785 | 6.679 | none |
| fs_1v62_85 | 200.3 | 0.3888 | 0.3913 | 6.654 | none |
| fs_1v98_85 | 200.4 | 0.3902 | 0.3927 | 6.822 | none |
| tt_passives_high | 200.2 | 0.3866 | 0.3879 | 6.665 | none |
| tt_passives_low | 200.2 | 0.3866 | 0.3879 | 6.665 | none |
| tt_vdda_low | 200.1 | 0.3858 | 0.3871 | 6.573 | none |
| tt_vddd_low | 200.2 | 0.3874 | 0.3887 | 6.825 | none |

### drv_edges

Budgets: edge_ns <= 2 (edges into their loads); gap_smp_hld_ns >= 0 (gate switch opens before the drain moves); gap_hld_smp_ns >= 0 (drain back on the input before the gate switch closes); overlap_on_ns >= 0 (bit switches make before break); overlap_off_ns >= 0 (bit switches make before break); idd_ua <= 10 (driver supply).

| case | edge_ns | gap_smp_hld_ns | gap_hld_smp_ns | overlap_on_ns | overlap_off_ns | idd_ua | misses |
|---|---|---|---|---|---|---|---|
| ff_1v62_85 | 0.6857 | 2.773 | 2.223 | 2.188 | 2.451 | 2.525 | none |
| ff_1v98_m40 | 0.5711 | 1.679 | 1.265 | 1.235 | 1.401 | 2.015 | none |
| ss_1v98_85 | 0.6533 | 2.376 | 1.878 | 1.877 | 2.075 | 2.08 | none |
| sf_1v62_m40 | 0.9975 | 3.19 | 2.615 | 2.38 | 2.583 | 1.582 | none |
| sf_1v62_85 | 0.827 | 3.162 | 2.609 | 2.485 | 2.721 | 1.662 | none |
| sf_1v98_85 | 0.6494 | 2.195 | 1.764 | 1.713 | 1.879 | 2.146 | none |
| fs_1v62_m40 | 0.7281 | 2.719 | 2.082 | 2.094 | 2.365 | 1.596 | none |
| fs_1v62_85 | 0.6783 | 2.953 | 2.322 | 2.385 | 2.684 | 2.098 | none |
| fs_1v98_85 | 0.5557 | 2.137 | 1.644 | 1.688 | 1.92 | 2.864 | none |
| tt_passives_high | 0.6669 | 2.381 | 1.875 | 1.849 | 2.068 | 1.821 | none |
| tt_passives_low | 0.6669 | 2.381 | 1.875 | 1.849 | 2.068 | 1.821 | none |
| tt_vdda_low | 0.5995 | 2.008 | 1.554 | 1.548 | 1.734 | 2.044 | none |
| tt_vddd_low | 0.7769 | 2.986 | 2.388 | 2.331 | 2.589 | 1.616 | none |

### cmp_resolve

Budgets: resolve_ns <= 100 (half-LSB decision); |flip_lsb| <= 0.3 (comparator offset); x_peak_mv <= 100 (x bounded within V_M +- 100 mV).

| case | vm_v | flip_lsb | x_peak_mv | resolve_ns | misses |
|---|---|---|---|---|---|
| ff_1v62_85 | 0.8583 | 0.03418 | 138.9 | 0.151 | x_peak_mv 138.9 |
| ff_1v98_m40 | 0.9687 | 0.01465 | 98.89 | 5.162 | none |
| ss_1v98_85 | 0.9876 | 0.01465 | 139.3 | 0.143 | x_peak_mv 139.3 |
| sf_1v62_m40 | 0.7131 | -0.01465 | 195.8 | 13.75 | x_peak_mv 195.8 |
| sf_1v62_85 | 0.7685 | 0.04395 | 159.4 | 0.1511 | x_peak_mv 159.4 |
| sf_1v98_85 | 0.9424 | 0.08301 | 133.1 | 0.1433 | x_peak_mv 133.1 |
| fs_1v62_m40 | 0.8516 | -0.02441 | 151.4 | 0.151 | x_peak_mv 151.4 |
| fs_1v62_85 | 0.8993 | -0.004883 | 165.9 | 0.151 | x_peak_mv 165.9 |
| fs_1v98_85 | 1.069 | -0.09277 | 136.5 | 0.1433 | x_peak_mv 136.5 |
| tt_passives_high | 0.8937 | -0.004883 | 132.3 | 0.147 | x_peak_mv 132.3 |
| tt_passives_low | 0.8937 | 0.004883 | 129.5 | 0.147 | x_peak_mv 129.5 |
| tt_vdda_low | 0.8108 | 0.07324 | 150.1 | 8.914 | x_peak_mv 150.1 |
| tt_vddd_low | 0.9804 | -0.03418 | 118.8 | 23.95 | x_peak_mv 118.8 |

### cmp_loop

Budgets: pm_deg >= 45 (every loop 45 deg, loops row); dc_gain_reset >= min_gain_reset (reset loop gain); dc_gain_sink >= min_gain_sink (sinking bound's gain); dc_gain_source >= min_gain_source (sourcing bound's gain).

| case | pm_deg_reset | dc_gain_reset | pm_deg_sink | dc_gain_sink | pm_deg_source | dc_gain_source | pm_deg | misses |
|---|---|---|---|---|---|---|---|---|
| ff_1v62_85 | 64.05 | 2.143 | 58.45 | 37.59 | 91.49 | 2.14 | 58.45 | none |
| ff_1v98_m40 | 72.85 | 4.697 | 62.72 | 37.98 | 74.39 | 4.536 | 62.72 | none |
| ss_1v98_85 | 72.11 | 3.344 | 69.35 | 16.73 | 85.9 | 3.324 | 69.35 | none |
| sf_1v62_m40 | 57.95 | 1.869 | 81.02 | 1.263 | 53.54 | 31.84 | 53.54 | none |
| sf_1v62_85 | 69.98 | 6.452 | 67.84 | 7.815 | 68.45 | 6.184 | 67.84 | none |
| sf_1v98_85 | 74.98 | 6.369 | 74.41 | 8.773 | 72.79 | 6.024 | 72.79 | none |
| fs_1v62_m40 | 66.58 | 1.39 | 58.83 | 40.38 | 100.1 | 1.456 | 58.83 | none |
| fs_1v62_85 | 60.58 | 1.271 | 57.46 | 40.83 | 103.8 | 1.271 | 57.46 | none |
| fs_1v98_85 | 64.6 | 1.926 | 61.58 | 43.47 | 90.87 | 1.93 | 61.58 | none |
| tt_passives_high | 70.4 | 3.548 | 65.3 | 27.19 | 85.79 | 3.521 | 65.3 | none |
| tt_passives_low | 68.43 | 3.548 | 61.81 | 27.19 | 82.64 | 3.521 | 61.81 | none |
| tt_vdda_low | 71.25 | 3.116 | 61.85 | 25.8 | 94.13 | 2.97 | 61.85 | none |
| tt_vddd_low | 68.29 | 3.623 | 65.47 | 26.71 | 80.54 | 3.775 | 65.47 | none |

### dac_bits

Budgets: |ratio_err_lsb_b7| <= 0.1 (MSB ratio error); idd_code0 <= 7e-05 (DAC supply 70 uA).

| case | ratio_err_lsb_b7 | fs_change_over_x_lsb | vds_out_unit_min_v | vds_out_cascode_min_v | idd_code0 | misses |
|---|---|---|---|---|---|---|
| ff_1v62_85 | 0.03799 | 0.02257 | 0.3192 | 0.2177 | 7.165e-05 | idd_code0 7.165e-05 |
| ff_1v98_m40 | 0.02169 | 0.03788 | 0.2444 | 0.2994 | 7.238e-05 | idd_code0 7.238e-05 |
| ss_1v98_85 | 0.1503 | 0.01643 | 0.364 | 0.175 | 7.139e-05 | ratio_err_lsb_b7 0.1503; idd_code0 7.139e-05 |
| sf_1v62_m40 | 0.06383 | 0.02358 | 0.2507 | 0.2894 | 7.157e-05 | idd_code0 7.157e-05 |
| sf_1v62_85 | 0.1962 | 0.0203 | 0.3288 | 0.2073 | 7.133e-05 | ratio_err_lsb_b7 0.1962; idd_code0 7.133e-05 |
| sf_1v98_85 | 0.1724 | 0.02739 | 0.3288 | 0.2119 | 7.167e-05 | ratio_err_lsb_b7 0.1724; idd_code0 7.167e-05 |
| fs_1v62_m40 | 0.01771 | 0.01527 | 0.2737 | 0.2632 | 7.154e-05 | idd_code0 7.154e-05 |
| fs_1v62_85 | 0.03347 | 0.01607 | 0.3525 | 0.1802 | 7.134e-05 | idd_code0 7.134e-05 |
| fs_1v98_85 | 0.03166 | 0.01744 | 0.3525 | 0.1871 | 7.165e-05 | idd_code0 7.165e-05 |
| tt_passives_high | 0.04511 | 0.01854 | 0.3057 | 0.2343 | 7.153e-05 | idd_code0 7.153e-05 |
| tt_passives_low | 0.04511 | 0.01854 | 0.3057 | 0.2343 | 7.153e-05 | idd_code0 7.153e-05 |
| tt_vdda_low | 0.04721 | 0.01752 | 0.3057 | 0.2309 | 7.135e-05 | idd_code0 7.135e-05 |
| tt_vddd_low | 0.04342 | 0.02288 | 0.3056 | 0.2359 | 7.17e-05 | idd_code0 7.17e-05 |

### dac_loop

Budgets: pm_deg_gline >= 45 (every loop 45 deg, loops row); dc_gain_gline >= min_gain_gline (gate-line loop gain).

| case | pm_deg_gline | dc_gain_gline | ugf_hz | misses |
|---|---|---|---|---|
| ff_1v62_85 | 46.53 | 1275 | 1.314e+05 | none |
| ff_1v98_m40 | 49.67 | 1703 | 1.827e+05 | none |
| ss_1v98_85 | 49.08 | 1137 | 1.074e+05 | none |
| sf_1v62_m40 | 49.18 | 1570 | 1.532e+05 | none |
| sf_1v62_85 | 47.18 | 1131 | 1.15e+05 | none |
| sf_1v98_85 | 48.11 | 1142 | 1.194e+05 | none |
| fs_1v62_m40 | 49.43 | 1655 | 1.556e+05 | none |
| fs_1v62_85 | 47.51 | 1221 | 1.173e+05 | none |
| fs_1v98_85 | 48.42 | 1154 | 1.215e+05 | none |
| tt_passives_high | 50.94 | 1413 | 1.222e+05 | none |
| tt_passives_low | 45.38 | 1413 | 1.446e+05 | none |
| tt_vdda_low | 47.72 | 1401 | 1.3e+05 | none |
| tt_vddd_low | 48.76 | 1421 | 1.353e+05 | none |

### th_hold

Budgets: |pedestal_lsb_worst| <= 0.16 (pedestal 0.16 LSB); droop_lsb_worst <= 0.05 (droop 0.05 LSB); rout_mohm >= 25 (held-current change, 25 Mohm); iin_move_mv_worst <= 50 (input node within 50 mV).

| case | held_minus_iin_lsb_worst | pedestal_lsb_worst | droop_lsb_worst | rout_mohm | iin_move_mv_worst | misses |
|---|---|---|---|---|---|---|
| ff_1v62_85 | 0.3813 | 0.1033 | 0.00605 | 30.89 | 15.15 | none |
| ff_1v98_m40 | 0.4067 | 0.0901 | 0.00954 | 36.72 | 12.51 | none |
| ss_1v98_85 | 0.4047 | 0.07568 | 0.00485 | 65.83 | 15.08 | none |
| sf_1v62_m40 | 0.223 | 0.01846 | 0.0006 | 36.89 | 14.8 | none |
| sf_1v62_85 | 0.3263 | 0.09846 | 0.00315 | 38.78 | 16.39 | none |
| sf_1v98_85 | 0.4235 | 0.1118 | 0.0068 | 43.54 | 15.06 | none |
| fs_1v62_m40 | 0.3479 | 0.1111 | 0.00173 | 46.91 | 13.77 | none |
| fs_1v62_85 | 0.4026 | 0.07161 | 0.01479 | 40.43 | 15.01 | none |
| fs_1v98_85 | 0.4766 | 0.05529 | 0.02356 | 40.9 | 13.63 | none |
| tt_passives_high | 0.3722 | 0.09661 | 0.0028 | 45.99 | 14.26 | none |
| tt_passives_low | 0.3891 | 0.1135 | 0.00375 | 46.93 | 14.26 | none |
| tt_vdda_low | 0.3366 | 0.07225 | 0.00208 | 38 | 14.92 | none |
| tt_vddd_low | 0.3914 | 0.0406 | 0.00495 | 42.51 | 13.66 | none |

### th_track

Budgets: settle_ns <= 200 (track to 0.1 LSB in 200 ns).

| case | settle_up_ns | settle_down_ns | settle_ns | misses |
|---|---|---|---|---|
| ff_1v62_85 | 93.32 | 161.7 | 161.7 | none |
| ff_1v98_m40 | 62.72 | 95.2 | 95.2 | none |
| ss_1v98_85 | 87.05 | 112 | 112 | none |
| sf_1v62_m40 | 64.71 | 104 | 104 | none |
| sf_1v62_85 | 74.97 | 159.5 | 159.5 | none |
| sf_1v98_85 | 80.08 | 146.5 | 146.5 | none |
| fs_1v62_m40 | 82.01 | 85.49 | 85.49 | none |
| fs_1v62_85 | 109.1 | 191.8 | 191.8 | none |
| fs_1v98_85 | 97.9 | 190.5 | 190.5 | none |
| tt_passives_high | 81.08 | 110.6 | 110.6 | none |
| tt_passives_low | 77.25 | 130.8 | 130.8 | none |
| tt_vdda_low | 81.06 | 108.1 | 108.1 | none |
| tt_vddd_low | 75.54 | 107.6 | 107.6 | none |

### th_loop

Budgets: pm_deg >= 45 (every loop 45 deg, loops row); dc_gain_track >= min_gain_track (track loop gain); dc_gain_boost >= min_gain_boost (booster gain for 25 Mohm); noise_lsb_rms <= 0.1 (kT/C 0.1 LSB rms).

| case | pm_deg_track | dc_gain_track | pm_deg_boost | dc_gain_boost | noise_lsb_rms | misses |
|---|---|---|---|---|---|---|
| ff_1v62_85 | 67.1 | 2006 | 64.62 | 221.4 | 0.1467 | noise_lsb_rms 0.1467 |
| ff_1v98_m40 | 71.23 | 2691 | 66.73 | 350.7 | 0.1474 | noise_lsb_rms 0.1474 |
| ss_1v98_85 | 70.73 | 2392 | 66.73 | 320.8 | 0.1379 | noise_lsb_rms 0.1379 |
| sf_1v62_m40 | 74.77 | 2765 | 66.63 | 317.6 | 0.1515 | noise_lsb_rms 0.1515 |
| sf_1v62_85 | 69.49 | 2302 | 64.87 | 321.5 | 0.1493 | noise_lsb_rms 0.1493 |
| sf_1v98_85 | 71.82 | 2360 | 65.84 | 328.5 | 0.1426 | noise_lsb_rms 0.1426 |
| fs_1v62_m40 | 66.52 | 2743 | 66.03 | 349 | 0.1435 | noise_lsb_rms 0.1435 |
| fs_1v62_85 | 67.96 | 1134 | 65.99 | 154.2 | 0.1379 | noise_lsb_rms 0.1379 |
| fs_1v98_85 | 70.68 | 956.2 | 66.81 | 150.4 | 0.1333 | noise_lsb_rms 0.1333 |
| tt_passives_high | 70.09 | 2433 | 67.79 | 327.2 | 0.1369 | noise_lsb_rms 0.1369 |
| tt_passives_low | 67.56 | 2555 | 65.41 | 327.2 | 0.1499 | noise_lsb_rms 0.1499 |
| tt_vdda_low | 74.84 | 2470 | 66.62 | 324.7 | 0.1425 | noise_lsb_rms 0.1425 |
| tt_vddd_low | 70.8 | 2503 | 67.07 | 329.2 | 0.1407 | noise_lsb_rms 0.1407 |
