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
| dac_bits | misses idd_code0 | misses idd_code0 | misses idd_code0 | misses idd_code0 | misses idd_code0 | misses idd_code0 | misses idd_code0 | misses idd_code0 | misses idd_code0 | misses idd_code0 | misses idd_code0 | misses idd_code0 | misses idd_code0 |
| dac_headroom | met | met | met | met | met | met | met | misses margin_worst_mv | misses margin_worst_mv | met | met | met | met |
| dac_loop | met | met | met | met | met | met | met | met | met | met | met | met | met |
| th_hold | met | met | met | met | met | met | met | met | met | met | met | met | met |
| th_track | met | met | met | met | met | met | met | met | met | met | met | met | met |
| th_loop | misses noise_lsb_rms, vds_margin_worst | misses noise_lsb_rms, vds_margin_worst | misses noise_lsb_rms, vds_margin_worst | misses noise_lsb_rms, vds_margin_worst | misses noise_lsb_rms, vds_margin_worst | misses noise_lsb_rms, vds_margin_worst | misses noise_lsb_rms, vds_margin_worst | misses noise_lsb_rms, vds_margin_worst | misses noise_lsb_rms, vds_margin_worst | misses noise_lsb_rms, vds_margin_worst | misses noise_lsb_rms, vds_margin_worst | misses noise_lsb_rms, vds_margin_worst | misses noise_lsb_rms, vds_margin_worst |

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
| ff_1v62_85 | 0.8583 | 0.05371 | 139.3 | 0.151 | x_peak_mv 139.3 |
| ff_1v98_m40 | 0.9687 | 0.01465 | 98.88 | 5.304 | none |
| ss_1v98_85 | 0.9876 | 0.01465 | 136.7 | 0.143 | x_peak_mv 136.7 |
| sf_1v62_m40 | 0.7131 | -0.02441 | 193.5 | 13.92 | x_peak_mv 193.5 |
| sf_1v62_85 | 0.7685 | 0.04395 | 155.9 | 0.1511 | x_peak_mv 155.9 |
| sf_1v98_85 | 0.9424 | 0.08301 | 130.7 | 0.1433 | x_peak_mv 130.7 |
| fs_1v62_m40 | 0.8516 | -0.02441 | 152.4 | 0.151 | x_peak_mv 152.4 |
| fs_1v62_85 | 0.8993 | 0.01465 | 166.1 | 0.151 | x_peak_mv 166.1 |
| fs_1v98_85 | 1.069 | -0.09277 | 136.6 | 0.1433 | x_peak_mv 136.6 |
| tt_passives_high | 0.8937 | -0.004883 | 129.8 | 0.147 | x_peak_mv 129.8 |
| tt_passives_low | 0.8937 | 0.004883 | 127.3 | 0.147 | x_peak_mv 127.3 |
| tt_vdda_low | 0.8108 | 0.07324 | 149.6 | 8.998 | x_peak_mv 149.6 |
| tt_vddd_low | 0.9804 | -0.03418 | 116.9 | 37.56 | x_peak_mv 116.9 |

### cmp_loop

Budgets: pm_deg >= 45 (every loop 45 deg, loops row); dc_gain_reset >= min_gain_reset (reset loop gain); dc_gain_sink >= min_gain_sink (sinking bound's gain); dc_gain_source >= min_gain_source (sourcing bound's gain).

| case | pm_deg_reset | dc_gain_reset | pm_deg_sink | dc_gain_sink | pm_deg_source | dc_gain_source | pm_deg | misses |
|---|---|---|---|---|---|---|---|---|
| ff_1v62_85 | 56.24 | 2.116 | 52.46 | 45.63 | 89.9 | 2.115 | 52.46 | none |
| ff_1v98_m40 | 63.3 | 4.644 | 55.02 | 45.29 | 73.34 | 4.482 | 55.02 | none |
| ss_1v98_85 | 64.05 | 3.291 | 59.85 | 21.86 | 84.68 | 3.272 | 59.85 | none |
| sf_1v62_m40 | 52.84 | 2.413 | 69.58 | 1.689 | 51.45 | 33.58 | 51.45 | none |
| sf_1v62_85 | 65.29 | 6.257 | 59.17 | 11.28 | 63.31 | 6.005 | 59.17 | none |
| sf_1v98_85 | 69.53 | 6.245 | 65.32 | 11.53 | 67.01 | 5.903 | 65.32 | none |
| fs_1v62_m40 | 58.33 | 1.378 | 52.15 | 48.38 | 99.05 | 1.446 | 52.15 | none |
| fs_1v62_85 | 52.08 | 1.254 | 49.62 | 35.39 | 102.7 | 1.255 | 49.62 | none |
| fs_1v98_85 | 58.27 | 1.908 | 54.56 | 39.16 | 89.72 | 1.913 | 54.56 | none |
| tt_passives_high | 62.76 | 3.489 | 56.98 | 34.28 | 84.19 | 3.465 | 56.98 | none |
| tt_passives_low | 60.7 | 3.489 | 55.14 | 34.28 | 80.6 | 3.465 | 55.14 | none |
| tt_vdda_low | 63.58 | 3.068 | 54.7 | 32.65 | 91.1 | 2.919 | 54.7 | none |
| tt_vddd_low | 60.63 | 3.567 | 57.04 | 33.42 | 79.21 | 3.723 | 57.04 | none |

### dac_bits

Budgets: |ratio_err_lsb_b7| <= 0.1 (MSB ratio error); idd_code0 <= 7e-05 (DAC supply 70 uA).

| case | ratio_err_lsb_b7 | fs_change_over_x_lsb | vds_out_unit_min_v | vds_out_cascode_min_v | idd_code0 | misses |
|---|---|---|---|---|---|---|
| ff_1v62_85 | 0.007232 | 0.02255 | 0.3192 | 0.2177 | 7.166e-05 | idd_code0 7.166e-05 |
| ff_1v98_m40 | 0.006712 | 0.03791 | 0.2444 | 0.2994 | 7.239e-05 | idd_code0 7.239e-05 |
| ss_1v98_85 | 0.008153 | 0.0164 | 0.3639 | 0.175 | 7.147e-05 | idd_code0 7.147e-05 |
| sf_1v62_m40 | 0.009583 | 0.02356 | 0.2507 | 0.2894 | 7.161e-05 | idd_code0 7.161e-05 |
| sf_1v62_85 | 0.01205 | 0.0203 | 0.3288 | 0.2073 | 7.143e-05 | idd_code0 7.143e-05 |
| sf_1v98_85 | 0.0106 | 0.02744 | 0.3287 | 0.212 | 7.176e-05 | idd_code0 7.176e-05 |
| fs_1v62_m40 | 0.004137 | 0.01542 | 0.2737 | 0.2632 | 7.155e-05 | idd_code0 7.155e-05 |
| fs_1v62_85 | 0.005786 | 0.01611 | 0.3525 | 0.1802 | 7.136e-05 | idd_code0 7.136e-05 |
| fs_1v98_85 | 0.004973 | 0.01741 | 0.3525 | 0.1871 | 7.167e-05 | idd_code0 7.167e-05 |
| tt_passives_high | 0.006014 | 0.01852 | 0.3056 | 0.2343 | 7.155e-05 | idd_code0 7.155e-05 |
| tt_passives_low | 0.006014 | 0.01852 | 0.3056 | 0.2343 | 7.155e-05 | idd_code0 7.155e-05 |
| tt_vdda_low | 0.006674 | 0.01754 | 0.3057 | 0.2309 | 7.137e-05 | idd_code0 7.137e-05 |
| tt_vddd_low | 0.00579 | 0.02296 | 0.3056 | 0.236 | 7.172e-05 | idd_code0 7.172e-05 |

### dac_headroom

Budgets: margin_worst_mv >= 100 (every stack 100 mV above V_DSsat).

| case | margin_s1_unit_mv | margin_ref_cascode_mv | margin_s2_unit_mv | margin_s2_out_cascode_mv | margin_worst_mv | misses |
|---|---|---|---|---|---|---|
| ff_1v62_85 | 249.6 | 191.2 | 112.8 | 144.6 | 112.8 | none |
| ff_1v98_m40 | 298.1 | 225 | 104.2 | 250.6 | 104.2 | none |
| ss_1v98_85 | 110.7 | 265.6 | 149.5 | 100 | 100 | none |
| sf_1v62_m40 | 149.7 | 505.2 | 110.9 | 240 | 110.9 | none |
| sf_1v62_85 | 101.5 | 419.5 | 122.1 | 133.5 | 101.5 | none |
| sf_1v98_85 | 101.2 | 364.9 | 121.8 | 137.8 | 101.2 | none |
| fs_1v62_m40 | 312.7 | 173.4 | 126.8 | 211.6 | 126.8 | none |
| fs_1v62_85 | 260.3 | 87.82 | 138.6 | 103.9 | 87.82 | margin_worst_mv 87.82 |
| fs_1v98_85 | 255.9 | 36.25 | 138.3 | 112.7 | 36.25 | margin_worst_mv 36.25 |
| tt_passives_high | 202.9 | 271 | 127.3 | 171.5 | 127.3 | none |
| tt_passives_low | 202.9 | 271 | 127.3 | 171.5 | 127.3 | none |
| tt_vdda_low | 203.1 | 298.9 | 127.4 | 167.5 | 127.4 | none |
| tt_vddd_low | 202.7 | 245.1 | 127.2 | 173.4 | 127.2 | none |

### dac_loop

Budgets: pm_deg_gline >= 45 (every loop 45 deg, loops row); dc_gain_gline >= min_gain_gline (gate-line loop gain).

| case | pm_deg_gline | dc_gain_gline | ugf_hz | misses |
|---|---|---|---|---|
| ff_1v62_85 | 46.55 | 1275 | 1.314e+05 | none |
| ff_1v98_m40 | 49.67 | 1703 | 1.826e+05 | none |
| ss_1v98_85 | 49.22 | 1137 | 1.076e+05 | none |
| sf_1v62_m40 | 49.24 | 1570 | 1.533e+05 | none |
| sf_1v62_85 | 47.36 | 1131 | 1.153e+05 | none |
| sf_1v98_85 | 48.27 | 1142 | 1.197e+05 | none |
| fs_1v62_m40 | 49.44 | 1655 | 1.556e+05 | none |
| fs_1v62_85 | 47.52 | 1221 | 1.173e+05 | none |
| fs_1v98_85 | 48.44 | 1154 | 1.214e+05 | none |
| tt_passives_high | 50.97 | 1413 | 1.223e+05 | none |
| tt_passives_low | 45.42 | 1413 | 1.446e+05 | none |
| tt_vdda_low | 47.76 | 1401 | 1.3e+05 | none |
| tt_vddd_low | 48.79 | 1421 | 1.353e+05 | none |

### th_hold

Budgets: |pedestal_lsb_worst| <= 0.16 (pedestal 0.16 LSB); droop_lsb_worst <= 0.05 (droop 0.05 LSB); rout_mohm >= 25 (held-current change, 25 Mohm); iin_move_mv_worst <= 50 (input node within 50 mV).

| case | held_minus_iin_lsb_worst | pedestal_lsb_worst | droop_lsb_worst | rout_mohm | iin_move_mv_worst | misses |
|---|---|---|---|---|---|---|
| ff_1v62_85 | 0.375 | 0.1022 | 0.00875 | 73.08 | 9.937 | none |
| ff_1v98_m40 | 0.4018 | 0.08504 | 0.0105 | 83.05 | 9.35 | none |
| ss_1v98_85 | 0.4055 | 0.08128 | 0.0059 | 73.95 | 10.37 | none |
| sf_1v62_m40 | 0.2218 | 0.03142 | 0.00115 | 64.41 | 11.44 | none |
| sf_1v62_85 | 0.3211 | 0.1025 | 0.00415 | 79.17 | 11.42 | none |
| sf_1v98_85 | 0.4189 | 0.1069 | 0.00945 | 135 | 10.55 | none |
| fs_1v62_m40 | 0.3508 | 0.1137 | 0.0023 | 84.44 | 10.04 | none |
| fs_1v62_85 | 0.3898 | 0.06909 | 0.01844 | 45.78 | 9.506 | none |
| fs_1v98_85 | 0.4697 | 0.04746 | 0.02688 | 72.95 | 8.584 | none |
| tt_passives_high | 0.3741 | 0.09822 | 0.00415 | 62.15 | 10.09 | none |
| tt_passives_low | 0.3991 | 0.1231 | 0.0048 | 58.96 | 10.09 | none |
| tt_vdda_low | 0.329 | 0.07538 | 0.00275 | 84.44 | 10.53 | none |
| tt_vddd_low | 0.3743 | 0.04482 | 0.0063 | 87.07 | 9.697 | none |

### th_track

Budgets: settle_ns <= 200 (track to 0.1 LSB in 200 ns).

| case | settle_up_ns | settle_down_ns | settle_ns | misses |
|---|---|---|---|---|
| ff_1v62_85 | 71.63 | 99.91 | 99.91 | none |
| ff_1v98_m40 | 59.24 | 122 | 122 | none |
| ss_1v98_85 | 82.33 | 185.8 | 185.8 | none |
| sf_1v62_m40 | 45.15 | 119.2 | 119.2 | none |
| sf_1v62_85 | 72.72 | 130 | 130 | none |
| sf_1v98_85 | 72.66 | 158.7 | 158.7 | none |
| fs_1v62_m40 | 63.36 | 133.5 | 133.5 | none |
| fs_1v62_85 | 91.39 | 177.6 | 177.6 | none |
| fs_1v98_85 | 98.5 | 115 | 115 | none |
| tt_passives_high | 78.89 | 172.9 | 172.9 | none |
| tt_passives_low | 62.19 | 125.5 | 125.5 | none |
| tt_vdda_low | 61.97 | 159.2 | 159.2 | none |
| tt_vddd_low | 72.11 | 157.2 | 157.2 | none |

### th_loop

Budgets: pm_deg >= 45 (every loop 45 deg, loops row); dc_gain_track >= min_gain_track (track loop gain); dc_gain_boost >= min_gain_boost (booster gain for 25 Mohm); noise_lsb_rms <= 0.1 (kT/C 0.1 LSB rms); vds_margin_worst >= 0.1 (every stack 100 mV above V_DSsat).

| case | pm_deg_track | dc_gain_track | pm_deg_boost | dc_gain_boost | noise_lsb_rms | vds_margin_worst | misses |
|---|---|---|---|---|---|---|---|
| ff_1v62_85 | 67.09 | 2128 | 62 | 231.2 | 0.1319 | 0.006658 | noise_lsb_rms 0.1319; vds_margin_worst 0.006658 |
| ff_1v98_m40 | 71.46 | 2936 | 63.5 | 385.2 | 0.1335 | 0.02599 | noise_lsb_rms 0.1335; vds_margin_worst 0.02599 |
| ss_1v98_85 | 71.15 | 2358 | 63.15 | 360.8 | 0.1257 | 0.0149 | noise_lsb_rms 0.1257; vds_margin_worst 0.0149 |
| sf_1v62_m40 | 75.21 | 3059 | 63.61 | 352.1 | 0.1369 | 0.02478 | noise_lsb_rms 0.1369; vds_margin_worst 0.02478 |
| sf_1v62_85 | 69.57 | 2435 | 62.06 | 365.9 | 0.1345 | 0.01166 | noise_lsb_rms 0.1345; vds_margin_worst 0.01166 |
| sf_1v98_85 | 71.96 | 2443 | 62.56 | 372.1 | 0.1326 | 0.01737 | noise_lsb_rms 0.1326; vds_margin_worst 0.01737 |
| fs_1v62_m40 | 67.05 | 2804 | 62.54 | 384.8 | 0.1282 | 0.01647 | noise_lsb_rms 0.1282; vds_margin_worst 0.01647 |
| fs_1v62_85 | 67.96 | 1058 | 63.85 | 149.1 | 0.1227 | 0.001562 | noise_lsb_rms 0.1227; vds_margin_worst 0.001562 |
| fs_1v98_85 | 70.62 | 890 | 64.44 | 144.3 | 0.117 | -0.005571 | noise_lsb_rms 0.117; vds_margin_worst -0.005571 |
| tt_passives_high | 70.52 | 2482 | 64.28 | 366.8 | 0.1226 | 0.01899 | noise_lsb_rms 0.1226; vds_margin_worst 0.01899 |
| tt_passives_low | 67.57 | 2623 | 62.4 | 366.8 | 0.1344 | 0.01899 | noise_lsb_rms 0.1344; vds_margin_worst 0.01899 |
| tt_vdda_low | 75.43 | 2550 | 63.69 | 364.7 | 0.1277 | 0.01593 | noise_lsb_rms 0.1277; vds_margin_worst 0.01593 |
| tt_vddd_low | 71.07 | 2557 | 63.91 | 368.3 | 0.1265 | 0.02193 | noise_lsb_rms 0.1265; vds_margin_worst 0.02193 |
