# Track-and-hold headroom

The plan's headroom budget asks every stack for at least 100 mV of V_DS above its V_DSsat. th_loop prints the
margin of each stack device (vds_margin_DEVICE_PHASE, V_DS - V_DSsat from the device's operating point) in
track and in hold (gate held at its track level, x at 0.8 V), at zero input (0) and full scale (1), and the
least of them as vds_margin_worst. Diodes are left out. The figures below are from th_loop with --schematic at
each corner named; ss, 1.62 V, -40 C is the slow corner. Each cell gives the margin in volts before the mends
below, then after them.

| device | phase | slow | fast | ff_1v62_85 | fs_1v62_85 | sf_1v62_85 | sf_1v62_m40 |
|---|---|---|---|---|---|---|---|
| memory | track, zero | 0.003 / 0.022 | -0.012 / 0.012 | -0.017 / 0.007 | -0.021 / 0.003 | -0.012 / 0.012 | 0.005 / 0.025 |
| memory | track, full scale | 0.036 / 0.056 | 0.030 / 0.055 | 0.024 / 0.049 | 0.020 / 0.046 | 0.032 / 0.056 | 0.039 / 0.059 |
| memory | hold, zero | 0.003 / 0.022 | -0.012 / 0.012 | -0.017 / 0.007 | -0.021 / 0.004 | -0.012 / 0.012 | 0.005 / 0.025 |
| memory | hold, full scale | 0.036 / 0.056 | 0.030 / 0.055 | 0.024 / 0.049 | 0.020 / 0.046 | 0.032 / 0.056 | 0.039 / 0.059 |
| cascode | track, zero | 0.599 / 0.588 | 0.139 / 0.130 | 0.145 / 0.137 | 0.080 / 0.073 | 0.383 / 0.372 | 0.656 / 0.644 |
| cascode | track, full scale | 0.543 / 0.552 | 0.046 / 0.067 | 0.052 / 0.073 | -0.024 / 0.002 | 0.308 / 0.322 | 0.603 / 0.611 |
| cascode | hold, zero | 0.676 / 0.668 | 0.978 / 0.971 | 0.619 / 0.613 | 0.614 / 0.610 | 0.635 / 0.627 | 0.679 / 0.669 |
| cascode | hold, full scale | 0.343 / 0.353 | 0.622 / 0.641 | 0.246 / 0.267 | 0.226 / 0.250 | 0.276 / 0.291 | 0.350 / 0.359 |
| J cascode | track, zero | 0.579 / 0.486 | 1.267 / 1.161 | 0.906 / 0.802 | 0.935 / 0.835 | 0.678 / 0.577 | 0.551 / 0.454 |
| J cascode | track, full scale | 0.470 / 0.376 | 1.115 / 1.008 | 0.755 / 0.649 | 0.780 / 0.678 | 0.538 / 0.435 | 0.444 / 0.346 |
| J cascode | hold, zero | 0.503 / 0.407 | 0.440 / 0.333 | 0.440 / 0.333 | 0.412 / 0.308 | 0.429 / 0.325 | 0.528 / 0.429 |
| J cascode | hold, full scale | 0.667 / 0.571 | 0.557 / 0.449 | 0.570 / 0.462 | 0.547 / 0.443 | 0.569 / 0.465 | 0.693 / 0.593 |
| J lower | track, zero | 0.077 / 0.174 | 0.050 / 0.159 | 0.048 / 0.156 | 0.073 / 0.177 | 0.055 / 0.158 | 0.054 / 0.154 |
| J lower | track, full scale | 0.076 / 0.172 | 0.049 / 0.158 | 0.047 / 0.154 | 0.072 / 0.176 | 0.054 / 0.157 | 0.053 / 0.153 |
| J lower | hold, zero | 0.076 / 0.173 | 0.045 / 0.151 | 0.045 / 0.151 | 0.070 / 0.172 | 0.053 / 0.156 | 0.054 / 0.154 |
| J lower | hold, full scale | 0.077 / 0.175 | 0.046 / 0.152 | 0.046 / 0.153 | 0.071 / 0.173 | 0.054 / 0.157 | 0.054 / 0.156 |
| dump J lower | track, zero | 0.077 / 0.174 | 0.050 / 0.160 | 0.048 / 0.156 | 0.073 / 0.177 | 0.055 / 0.158 | 0.054 / 0.154 |
| dump J lower | track, full scale | 0.077 / 0.174 | 0.050 / 0.160 | 0.048 / 0.156 | 0.073 / 0.177 | 0.055 / 0.158 | 0.054 / 0.154 |
| dump J lower | hold, zero | 0.077 / 0.174 | 0.050 / 0.159 | 0.048 / 0.156 | 0.073 / 0.177 | 0.055 / 0.158 | 0.054 / 0.154 |
| dump J lower | hold, full scale | 0.076 / 0.172 | 0.049 / 0.158 | 0.047 / 0.154 | 0.072 / 0.176 | 0.054 / 0.157 | 0.053 / 0.153 |
| booster sense | track, zero | 0.799 / 0.779 | 1.218 / 1.195 | 0.861 / 0.838 | 0.810 / 0.790 | 0.888 / 0.864 | 0.848 / 0.826 |
| booster sense | track, full scale | 0.691 / 0.670 | 1.067 / 1.043 | 0.711 / 0.687 | 0.656 / 0.634 | 0.749 / 0.724 | 0.742 / 0.719 |
| booster sense | hold, zero | 0.799 / 0.779 | 1.218 / 1.195 | 0.861 / 0.838 | 0.810 / 0.790 | 0.888 / 0.864 | 0.848 / 0.826 |
| booster sense | hold, full scale | 0.691 / 0.670 | 1.068 / 1.043 | 0.711 / 0.687 | 0.656 / 0.634 | 0.749 / 0.724 | 0.742 / 0.719 |
| booster mirror out | track, zero | 0.157 / 0.148 | 0.163 / 0.148 | 0.161 / 0.146 | 0.188 / 0.174 | 0.169 / 0.155 | 0.133 / 0.123 |
| booster mirror out | track, full scale | 0.155 / 0.146 | 0.160 / 0.146 | 0.158 / 0.144 | 0.185 / 0.171 | 0.166 / 0.152 | 0.131 / 0.121 |
| booster mirror out | hold, zero | 0.157 / 0.148 | 0.163 / 0.148 | 0.161 / 0.147 | 0.188 / 0.174 | 0.169 / 0.155 | 0.133 / 0.123 |
| booster mirror out | hold, full scale | 0.155 / 0.146 | 0.161 / 0.146 | 0.159 / 0.144 | 0.185 / 0.171 | 0.166 / 0.152 | 0.131 / 0.121 |
| booster mirror cascode | track, zero | 0.546 / 0.559 | 1.204 / 1.220 | 0.850 / 0.868 | 0.875 / 0.893 | 0.629 / 0.646 | 0.519 / 0.532 |
| booster mirror cascode | track, full scale | 0.304 / 0.327 | 0.867 / 0.904 | 0.515 / 0.552 | 0.524 / 0.565 | 0.318 / 0.350 | 0.281 / 0.303 |
| booster mirror cascode | hold, zero | 0.548 / 0.562 | 1.232 / 1.250 | 0.868 / 0.886 | 0.896 / 0.916 | 0.637 / 0.655 | 0.519 / 0.532 |
| booster mirror cascode | hold, full scale | 0.298 / 0.321 | 0.890 / 0.926 | 0.526 / 0.562 | 0.546 / 0.583 | 0.317 / 0.349 | 0.274 / 0.296 |
| booster load | track, zero | 0.696 / 0.683 | 0.288 / 0.271 | 0.281 / 0.264 | 0.223 / 0.205 | 0.508 / 0.490 | 0.752 / 0.739 |
| booster load | track, full scale | 0.939 / 0.915 | 0.625 / 0.587 | 0.618 / 0.580 | 0.575 / 0.533 | 0.820 / 0.787 | 0.991 / 0.968 |
| booster load | hold, zero | 0.694 / 0.680 | 0.259 / 0.240 | 0.264 / 0.245 | 0.202 / 0.182 | 0.499 / 0.481 | 0.751 / 0.738 |
| booster load | hold, full scale | 0.944 / 0.921 | 0.602 / 0.565 | 0.606 / 0.570 | 0.553 / 0.515 | 0.821 / 0.788 | 0.998 / 0.976 |
| load unit cascode | track, zero | 0.574 / 0.478 | 1.245 / 1.135 | 0.886 / 0.776 | 0.913 / 0.807 | 0.666 / 0.560 | 0.548 / 0.447 |
| load unit cascode | track, full scale | 0.574 / 0.478 | 1.245 / 1.135 | 0.886 / 0.776 | 0.913 / 0.807 | 0.666 / 0.560 | 0.548 / 0.447 |
| load unit cascode | hold, zero | 0.574 / 0.478 | 1.245 / 1.135 | 0.886 / 0.776 | 0.913 / 0.807 | 0.666 / 0.560 | 0.548 / 0.447 |
| load unit cascode | hold, full scale | 0.574 / 0.478 | 1.245 / 1.135 | 0.886 / 0.776 | 0.913 / 0.807 | 0.666 / 0.560 | 0.548 / 0.447 |
| load unit lower | track, zero | 0.077 / 0.174 | 0.050 / 0.159 | 0.048 / 0.156 | 0.073 / 0.177 | 0.055 / 0.158 | 0.054 / 0.154 |
| load unit lower | track, full scale | 0.077 / 0.174 | 0.050 / 0.159 | 0.048 / 0.156 | 0.073 / 0.177 | 0.055 / 0.158 | 0.054 / 0.154 |
| load unit lower | hold, zero | 0.077 / 0.174 | 0.050 / 0.159 | 0.048 / 0.156 | 0.073 / 0.177 | 0.055 / 0.158 | 0.054 / 0.154 |
| load unit lower | hold, full scale | 0.077 / 0.174 | 0.050 / 0.159 | 0.048 / 0.156 | 0.073 / 0.177 | 0.055 / 0.158 | 0.054 / 0.154 |

The J stacks now meet the budget at every corner above. The memory and its cascode in track do not (best
figure +0.002 V, the cascode at full scale at fs, 1.62 V, 85 C; -0.006 V at fs, 1.98 V, 85 C).

## J stacks under vcasn

**J units 0.045-0.077 V above V_DSsat.** The lower device of every unit on vbn (J, the input dump's replica J
and the booster load's unit) gets vcasn less its cascode's V_GS, and a standard-Vt 2/1 um cascode at 2 uA
left it 0.045 V (ff, 1.62 V, 85 C, hold) to 0.077 V (slow). Fix: lvt cascodes in all twelve units, which leaves
0.15-0.18 V on the lower devices at the six corners above and 0.31 V on J's cascode in hold at x = 0.8 V (about
0.13 V at the low end of x's window, 0.62 V, by the 0.18 V difference; not run at 0.62 V).

**The mended J units raised the noise.** Out of their saturation edge the units' current noise grows: with the
lvt cascodes alone th_loop's noise_lsb_rms went from 0.1481 to 0.1507 at slow, 0.1409 to 0.1446 at fast, 0.1379
to 0.1388 at fs, 1.62 V, 85 C and 0.1515 to 0.1549 at sf, 1.62 V, -40 C (estimated from .noise). Fix: the
booster's NMOS mirror at 4/1.5 um in place of 4/1 um and a second 30 x 30 um MIM unit on vbn; 0.1465, 0.1429,
0.1346 and 0.1511 at those corners, loop margins 61.4-63.2 deg (th_loop). A 4/2 um mirror gave 57.9 deg and
0.1451 LSB at fast, and was not kept.

## Memory and cascode

**The memory at its saturation edge, the cascode in triode at full scale in track.** In track the gate switch
ties the cascode's drain to the memory's gate, so the memory's V_SD and the cascode's V_SD add up to the
memory's V_SG, whatever the booster's set point; the set point only shares it out. The old cell left the memory
-0.021 V at zero input and the cascode -0.024 V at full scale (th_loop, fs, 1.62 V, 85 C). A sense device of
64/1 um (set point about 40 mV lower) gave the memory +0.020 V and the cascode -0.081 V there, so the set point
alone cannot serve. Fix: a 128/0.7 um cascode in place of 64/0.7 um for less V_DSsat (0.158 V at full scale at
fs, 1.62 V, 85 C), a 48/1 um sense device in place of 32/1 um, which hands about 20 mV of that to the memory,
and a 4 x 4 um booster compensation capacitor in place of 7 x 7 um, since the wider cascode's gate loads vcp
(with 7 x 7 um, th_track gave 211.5 ns at fs, 1.62 V, 85 C). Worst margin of the cell from -0.024 V to +0.002 V
at fs, 1.62 V, 85 C and from 0.003 V to 0.022 V at slow (th_loop).

**Still open: the memory and cascode stack in track.** At fs, 1.62 V, 85 C (scratch operating point of the
th_loop deck) the lvt memory's |V_th| is 0.20 V. At zero input (12.3 uA) its V_SG is 0.291 V, against V_DSsat of
0.131 V for the memory and 0.083 V for the cascode; at full scale (63.5 uA) 0.449 V against 0.243 V and 0.158 V.
Two devices 100 mV above V_DSsat need 0.414 V and 0.601 V, so the stack is short by 0.12 V and 0.15 V. The
memory's V_SG - V_DSsat is about its |V_th| less a few kT/q, so the budget needs an lvt |V_th| of at least 0.2 V
plus the cascode's V_DSsat, which the kit's lvt PMOS does not have at the hot corners. The supply does not
enter: the stack hangs from vdda and its bottom follows the gate. Meeting the budget in track needs another
arrangement of the cell, for example a level shift between the cascode's drain and the gate in track, whose
noise would reach the hold node directly.

## The cell at the crossings

Every case of the crossings sweep, schematic, after the mends (th_hold, th_track, th_loop). Every block budget is
met but the noise, which is 0.117-0.137 LSB rms (0.133-0.152 before) against 0.1 LSB, and the headroom of the
memory and cascode in track (vds_margin_worst).

| case | held_minus_iin_lsb_worst | pedestal_lsb_worst | droop_lsb_worst | rout_mohm | iin_move_mv_worst | settle_ns | pm_deg | dc_gain_track | dc_gain_boost | noise_lsb_rms | vds_margin_worst |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.3831 | 0.1072 | 0.00445 | 60.52 | 10.09 | 149.7 | 63.33 | 2555 | 366.8 | 0.1282 | 0.01899 |
| slow | 0.2468 | 0.02752 | 0.000347 | 76 | 11.24 | 173.2 | 63.78 | 2974 | 364.6 | 0.1331 | 0.02222 |
| fast | 0.4176 | 0.0122 | 0.01585 | 59.32 | 9.044 | 136.7 | 62.54 | 2098 | 227.9 | 0.1279 | 0.01235 |
| ff_1v62_85 | 0.375 | 0.1022 | 0.00875 | 73.08 | 9.937 | 99.91 | 62 | 2128 | 231.2 | 0.1319 | 0.006658 |
| ff_1v98_m40 | 0.4018 | 0.08504 | 0.0105 | 83.05 | 9.35 | 122 | 63.5 | 2936 | 385.2 | 0.1335 | 0.02599 |
| ss_1v98_85 | 0.4055 | 0.08128 | 0.0059 | 73.95 | 10.37 | 185.8 | 63.15 | 2358 | 360.8 | 0.1257 | 0.0149 |
| sf_1v62_m40 | 0.2218 | 0.03142 | 0.00115 | 64.41 | 11.44 | 119.2 | 63.61 | 3059 | 352.1 | 0.1369 | 0.02478 |
| sf_1v62_85 | 0.3211 | 0.1025 | 0.00415 | 79.17 | 11.42 | 130 | 62.06 | 2435 | 365.9 | 0.1345 | 0.01166 |
| sf_1v98_85 | 0.4189 | 0.1069 | 0.00945 | 135 | 10.55 | 158.7 | 62.56 | 2443 | 372.1 | 0.1326 | 0.01737 |
| fs_1v62_m40 | 0.3508 | 0.1137 | 0.0023 | 84.44 | 10.04 | 133.5 | 62.54 | 2804 | 384.8 | 0.1282 | 0.01647 |
| fs_1v62_85 | 0.3898 | 0.06909 | 0.01844 | 45.78 | 9.506 | 177.6 | 63.85 | 1058 | 149.1 | 0.1227 | 0.001562 |
| fs_1v98_85 | 0.4697 | 0.04746 | 0.02688 | 72.95 | 8.584 | 115 | 64.44 | 890 | 144.3 | 0.117 | -0.005571 |
| tt_passives_high | 0.3741 | 0.09822 | 0.00415 | 62.15 | 10.09 | 172.9 | 64.28 | 2482 | 366.8 | 0.1226 | 0.01899 |
| tt_passives_low | 0.3991 | 0.1231 | 0.0048 | 58.96 | 10.09 | 125.5 | 62.4 | 2623 | 366.8 | 0.1344 | 0.01899 |
| tt_vdda_low | 0.329 | 0.07538 | 0.00275 | 84.44 | 10.53 | 159.2 | 63.69 | 2550 | 364.7 | 0.1277 | 0.01593 |
| tt_vddd_low | 0.3743 | 0.04482 | 0.0063 | 87.07 | 9.697 | 157.2 | 63.91 | 2557 | 368.3 | 0.1265 | 0.02193 |
