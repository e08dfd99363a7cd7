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
| cmp_resolve | misses x_peak_mv | misses x_peak_mv | misses x_peak_mv | misses x_peak_mv | misses x_peak_mv | misses x_peak_mv | misses x_peak_mv | misses x_peak_mv | misses x_peak_mv | misses x_peak_mv | misses x_peak_mv | misses x_peak_mv | misses x_peak_mv |
| cmp_loop | met | met | met | misses pm_deg | met | met | met | met | met | met | met | met | met |
| dac_bits | misses idd_code0 | misses headroom_min_v, idd_code0 | misses ratio_err_lsb_b7, headroom_min_v, idd_code0 | misses idd_code0 | misses ratio_err_lsb_b7, headroom_min_v, idd_code0 | misses ratio_err_lsb_b7, headroom_min_v, idd_code0 | misses idd_code0 | misses headroom_min_v, idd_code0 | misses headroom_min_v, idd_code0 | misses idd_code0 | misses idd_code0 | misses idd_code0 | misses idd_code0 |
| dac_loop | met | met | met | met | met | met | met | met | met | met | met | met | met |
| th_hold | met | met | met | met | met | met | met | met | met | met | met | met | met |
| th_track | met | met | met | met | met | met | met | met | met | met | met | met | met |
| th_loop | misses noise_lsb_rms | misses noise_lsb_rms | misses noise_lsb_rms | misses noise_lsb_rms | misses noise_lsb_rms | misses noise_lsb_rms | misses noise_lsb_rms | misses noise_lsb_rms | misses noise_lsb_rms | misses noise_lsb_rms | misses noise_lsb_rms | misses noise_lsb_rms | misses noise_lsb_rms |

## Figures

### iunit_trim

Budgets: step_min_pct >= 0.31 (trim step 0.39 +- 0.08 %); step_max_pct <= 0.47 (trim step 0.39 +- 0.08 %); idd_ua <= 15 (iunit supply).

| case | itr16_na | step_min_pct | step_max_pct | idd_ua | misses |
|---|---|---|---|---|---|
| ff_1v62_85 | 200.4 | 0.3896 | 0.3957 | 6.607 | none |
| ff_1v98_m40 | 200 | 0.3809 | 0.3819 | 6.877 | none |
| ss_1v98_85 | 200.4 | 0.3915 | 0.3933 | 6.663 | none |
| sf_1v62_m40 | 199.9 | 0.3793 | 0.3804 | 6.514 | none |
| sf_1v62_85 | 200.5 | 0.3884 | 0.4009 | 6.497 | none |
| sf_1v98_85 | 200.6 | 0.3899 | 0.4024 | 6.659 | none |
| fs_1v62_m40 | 199.8 | 0.3774 | 0.3784 | 6.667 | none |
| fs_1v62_85 | 200.3 | 0.3899 | 0.3907 | 6.627 | none |
| fs_1v98_85 | 200.4 | 0.3914 | 0.3922 | 6.786 | none |
| tt_passives_high | 200.2 | 0.3869 | 0.3878 | 6.653 | none |
| tt_passives_low | 200.2 | 0.3869 | 0.3878 | 6.653 | none |
| tt_vdda_low | 200.1 | 0.386 | 0.387 | 6.561 | none |
| tt_vddd_low | 200.2 | 0.3877 | 0.3886 | 6.745 | none |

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
| ff_1v62_85 | 0.8546 | 0.004883 | 158.8 | 0.1511 | x_peak_mv 158.8 |
| ff_1v98_m40 | 0.9625 | 0.004883 | 109.8 | 5.469 | x_peak_mv 109.8 |
| ss_1v98_85 | 0.9777 | -0.04395 | 153.7 | 7.329 | x_peak_mv 153.7 |
| sf_1v62_m40 | 0.724 | 0.03418 | 235 | 8.076 | x_peak_mv 235 |
| sf_1v62_85 | 0.7707 | 0.05371 | 175.3 | 0.1511 | x_peak_mv 175.3 |
| sf_1v98_85 | 0.9287 | 0.07324 | 144.6 | 0.1433 | x_peak_mv 144.6 |
| fs_1v62_m40 | 0.8626 | -0.04395 | 194 | 5.385 | x_peak_mv 194 |
| fs_1v62_85 | 0.8989 | -0.05371 | 198.3 | 0.867 | x_peak_mv 198.3 |
| fs_1v98_85 | 1.056 | -0.2002 | 145.8 | 27.06 | x_peak_mv 145.8 |
| tt_passives_high | 0.8931 | -0.03418 | 150.1 | 7.175 | x_peak_mv 150.1 |
| tt_passives_low | 0.8931 | -0.02441 | 141.8 | 6.556 | x_peak_mv 141.8 |
| tt_vdda_low | 0.8173 | 0.04395 | 186.8 | 9.622 | x_peak_mv 186.8 |
| tt_vddd_low | 0.9718 | -0.07324 | 123.2 | 0.1433 | x_peak_mv 123.2 |

### cmp_loop

Budgets: pm_deg >= 45 (every loop 45 deg, loops row).

| case | pm_reset_deg | pm_bound_sink_deg | pm_bound_source_deg | pm_deg | misses |
|---|---|---|---|---|---|
| ff_1v62_85 | 52.3 | 46.96 | 96.98 | 46.96 | none |
| ff_1v98_m40 | 58.88 | 50.22 | 60.13 | 50.22 | none |
| ss_1v98_85 | 55.99 | 52 | 66.13 | 52 | none |
| sf_1v62_m40 | 49.02 | 60.49 | 40.02 | 40.02 | pm_deg 40.02 |
| sf_1v62_85 | 60.51 | 52.55 | 55.37 | 52.55 | none |
| sf_1v98_85 | 53.24 | 54.83 | 51.7 | 51.7 | none |
| fs_1v62_m40 | 55.57 | 48.53 | 117.4 | 48.53 | none |
| fs_1v62_85 | 49.39 | 46.78 | 125.9 | 46.78 | none |
| fs_1v98_85 | 51.28 | 47.69 | 98.53 | 47.69 | none |
| tt_passives_high | 56.75 | 51.02 | 68.36 | 51.02 | none |
| tt_passives_low | 56.89 | 49.89 | 69.15 | 49.89 | none |
| tt_vdda_low | 59.64 | 49.98 | 76.93 | 49.98 | none |
| tt_vddd_low | 54.66 | 50.99 | 63.37 | 50.99 | none |

### dac_bits

Budgets: |ratio_err_lsb_b7| <= 0.1 (MSB ratio error); headroom_min_v >= 0.1 (100 mV above V_DSsat); idd_code0 <= 7e-05 (DAC supply 70 uA).

| case | ratio_err_lsb_b7 | fs_change_over_x_lsb | headroom_min_v | idd_code0 | misses |
|---|---|---|---|---|---|
| ff_1v62_85 | 0.03656 | 0.0225 | 0.114 | 7.167e-05 | idd_code0 7.167e-05 |
| ff_1v98_m40 | 0.02023 | 0.03774 | 0.0977 | 7.242e-05 | headroom_min_v 0.0977; idd_code0 7.242e-05 |
| ss_1v98_85 | 0.1451 | 0.01637 | 0.09423 | 7.142e-05 | ratio_err_lsb_b7 0.1451; headroom_min_v 0.09423; idd_code0 7.142e-05 |
| sf_1v62_m40 | 0.06081 | 0.02346 | 0.1038 | 7.161e-05 | idd_code0 7.161e-05 |
| sf_1v62_85 | 0.1906 | 0.02021 | 0.07971 | 7.136e-05 | ratio_err_lsb_b7 0.1906; headroom_min_v 0.07971; idd_code0 7.136e-05 |
| sf_1v98_85 | 0.1673 | 0.02725 | 0.08527 | 7.17e-05 | ratio_err_lsb_b7 0.1673; headroom_min_v 0.08527; idd_code0 7.17e-05 |
| fs_1v62_m40 | 0.01635 | 0.01521 | 0.1118 | 7.158e-05 | idd_code0 7.158e-05 |
| fs_1v62_85 | 0.03202 | 0.01602 | 0.08759 | 7.137e-05 | headroom_min_v 0.08759; idd_code0 7.137e-05 |
| fs_1v98_85 | 0.03024 | 0.01739 | 0.03589 | 7.168e-05 | headroom_min_v 0.03589; idd_code0 7.168e-05 |
| tt_passives_high | 0.04336 | 0.01847 | 0.1222 | 7.156e-05 | idd_code0 7.156e-05 |
| tt_passives_low | 0.04336 | 0.01847 | 0.1222 | 7.156e-05 | idd_code0 7.156e-05 |
| tt_vdda_low | 0.04542 | 0.01745 | 0.1223 | 7.138e-05 | idd_code0 7.138e-05 |
| tt_vddd_low | 0.04169 | 0.02279 | 0.1221 | 7.173e-05 | idd_code0 7.173e-05 |

### dac_loop

Budgets: pm_deg >= 45 (every loop 45 deg, loops row).

| case | loop_gain_dc_db | ugf_hz | pm_deg | misses |
|---|---|---|---|---|
| ff_1v62_85 | 62.11 | 1.317e+05 | 46.71 | none |
| ff_1v98_m40 | 64.62 | 1.832e+05 | 49.92 | none |
| ss_1v98_85 | 61.11 | 1.078e+05 | 49.39 | none |
| sf_1v62_m40 | 63.91 | 1.538e+05 | 49.5 | none |
| sf_1v62_85 | 61.06 | 1.154e+05 | 47.43 | none |
| sf_1v98_85 | 61.15 | 1.198e+05 | 48.35 | none |
| fs_1v62_m40 | 64.37 | 1.562e+05 | 49.75 | none |
| fs_1v62_85 | 61.73 | 1.177e+05 | 47.75 | none |
| fs_1v98_85 | 61.23 | 1.218e+05 | 48.67 | none |
| tt_passives_high | 63 | 1.226e+05 | 51.21 | none |
| tt_passives_low | 63 | 1.451e+05 | 45.65 | none |
| tt_vdda_low | 62.93 | 1.305e+05 | 47.99 | none |
| tt_vddd_low | 63.05 | 1.357e+05 | 49.03 | none |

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
