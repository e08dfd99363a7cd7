# Track-and-hold headroom

The plan's headroom budget asks every stack for at least 100 mV of V_DS above its V_DSsat. th_loop prints the
margin of each stack device (vds_margin_DEVICE_PHASE, V_DS - V_DSsat from the device's operating point) in
track and in hold (gate held at its track level, x at 0.8 V), at zero input (0) and full scale (1), and the
least of them as vds_margin_worst. Diodes are left out. The figures below are from th_loop with --schematic at
each corner named; ss, 1.62 V, -40 C is the slow corner. Where two values are given, the first is the cell as it
stood before the J stacks were mended and the second is the cell now; one value means no change.

| device | phase | slow | fast | ff_1v62_85 | fs_1v62_85 | sf_1v62_85 | sf_1v62_m40 |
|---|---|---|---|---|---|---|---|
| memory | track, zero | 0.003 | -0.012 | -0.017 | -0.021 | -0.012 | 0.005 |
| memory | track, full scale | 0.036 | 0.030 | 0.024 | 0.020 | 0.032 | 0.039 |
| memory | hold, zero | 0.003 | -0.012 | -0.017 | -0.021 | -0.012 | 0.005 |
| memory | hold, full scale | 0.036 | 0.030 | 0.024 | 0.020 | 0.032 | 0.039 |
| cascode | track, zero | 0.599 | 0.139 | 0.145 | 0.080 | 0.383 | 0.656 |
| cascode | track, full scale | 0.543 | 0.046 | 0.052 | -0.024 | 0.308 | 0.603 |
| cascode | hold, zero | 0.676 | 0.978 | 0.619 | 0.614 | 0.635 | 0.679 |
| cascode | hold, full scale | 0.343 | 0.622 | 0.246 | 0.226 | 0.276 | 0.350 |
| J cascode | track, zero | 0.579 / 0.483 | 1.267 / 1.157 | 0.906 / 0.796 | 0.935 / 0.830 | 0.678 / 0.572 | 0.551 / 0.451 |
| J cascode | track, full scale | 0.470 / 0.375 | 1.115 / 1.006 | 0.755 / 0.647 | 0.780 / 0.676 | 0.538 / 0.433 | 0.444 / 0.345 |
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
| booster sense | track, zero | 0.799 / 0.791 | 1.218 / 1.209 | 0.861 / 0.852 | 0.810 / 0.803 | 0.888 / 0.878 | 0.848 / 0.838 |
| booster sense | track, full scale | 0.691 / 0.684 | 1.067 / 1.059 | 0.711 / 0.703 | 0.656 / 0.649 | 0.749 / 0.741 | 0.742 / 0.734 |
| booster sense | hold, zero | 0.799 / 0.791 | 1.218 / 1.209 | 0.861 / 0.852 | 0.810 / 0.803 | 0.888 / 0.878 | 0.848 / 0.838 |
| booster sense | hold, full scale | 0.691 / 0.684 | 1.068 / 1.059 | 0.711 / 0.703 | 0.656 / 0.649 | 0.749 / 0.741 | 0.742 / 0.734 |
| booster mirror out | track, zero | 0.157 / 0.148 | 0.163 / 0.148 | 0.161 / 0.146 | 0.188 / 0.173 | 0.169 / 0.155 | 0.133 / 0.123 |
| booster mirror out | track, full scale | 0.155 / 0.145 | 0.160 / 0.146 | 0.158 / 0.144 | 0.185 / 0.171 | 0.166 / 0.152 | 0.131 / 0.121 |
| booster mirror out | hold, zero | 0.157 / 0.148 | 0.163 / 0.148 | 0.161 / 0.146 | 0.188 / 0.174 | 0.169 / 0.155 | 0.133 / 0.123 |
| booster mirror out | hold, full scale | 0.155 / 0.145 | 0.161 / 0.146 | 0.159 / 0.144 | 0.185 / 0.171 | 0.166 / 0.152 | 0.131 / 0.121 |
| booster mirror cascode | track, zero | 0.546 | 1.204 / 1.202 | 0.850 / 0.849 | 0.875 | 0.629 | 0.519 |
| booster mirror cascode | track, full scale | 0.304 | 0.867 | 0.515 | 0.524 | 0.318 | 0.281 |
| booster mirror cascode | hold, zero | 0.548 | 1.232 / 1.230 | 0.868 / 0.866 | 0.896 | 0.637 | 0.519 |
| booster mirror cascode | hold, full scale | 0.298 | 0.890 | 0.526 | 0.546 | 0.317 | 0.274 |
| booster load | track, zero | 0.696 | 0.288 | 0.281 | 0.223 | 0.508 | 0.752 |
| booster load | track, full scale | 0.939 | 0.625 | 0.618 | 0.575 | 0.820 | 0.991 |
| booster load | hold, zero | 0.694 | 0.259 | 0.264 | 0.202 | 0.499 | 0.751 |
| booster load | hold, full scale | 0.944 | 0.602 | 0.606 | 0.553 | 0.821 | 0.998 |
| load unit cascode | track, zero | 0.574 / 0.478 | 1.245 / 1.135 | 0.886 / 0.776 | 0.913 / 0.807 | 0.666 / 0.560 | 0.548 / 0.447 |
| load unit cascode | track, full scale | 0.574 / 0.478 | 1.245 / 1.135 | 0.886 / 0.776 | 0.913 / 0.807 | 0.666 / 0.560 | 0.548 / 0.447 |
| load unit cascode | hold, zero | 0.574 / 0.478 | 1.245 / 1.135 | 0.886 / 0.776 | 0.913 / 0.807 | 0.666 / 0.560 | 0.548 / 0.447 |
| load unit cascode | hold, full scale | 0.574 / 0.478 | 1.245 / 1.135 | 0.886 / 0.776 | 0.913 / 0.807 | 0.666 / 0.560 | 0.548 / 0.447 |
| load unit lower | track, zero | 0.077 / 0.174 | 0.050 / 0.159 | 0.048 / 0.156 | 0.073 / 0.177 | 0.055 / 0.158 | 0.054 / 0.154 |
| load unit lower | track, full scale | 0.077 / 0.174 | 0.050 / 0.159 | 0.048 / 0.156 | 0.073 / 0.177 | 0.055 / 0.158 | 0.054 / 0.154 |
| load unit lower | hold, zero | 0.077 / 0.174 | 0.050 / 0.159 | 0.048 / 0.156 | 0.073 / 0.177 | 0.055 / 0.158 | 0.054 / 0.154 |
| load unit lower | hold, full scale | 0.077 / 0.174 | 0.050 / 0.159 | 0.048 / 0.156 | 0.073 / 0.177 | 0.055 / 0.158 | 0.054 / 0.154 |

## J stacks under vcasn

**J units 0.045-0.077 V above V_DSsat.** The lower device of every unit on vbn (J, the input dump's replica J
and the booster load's unit) gets vcasn less its cascode's V_GS, and a standard-Vt 2/1 um cascode at 2 uA
left it 0.045 V (ff, 1.62 V, 85 C, hold) to 0.077 V (slow). Fix: lvt cascodes in all twelve units, which leaves
0.151-0.177 V on the lower devices at the six corners above and keeps 0.31 V on J's cascode in hold at x = 0.8 V
(about 0.13 V at the low end of x's window, 0.62 V, by the 0.18 V difference; not run). Output resistance in
hold rose with it, from 35-55 Mohm to 62-127 Mohm at slow, fast, fs, 1.62 V, 85 C and sf, 1.62 V, -40 C
(th_hold).

**The mended J units raised the noise.** Out of their saturation edge the units' current noise grows: with the
lvt cascodes alone th_loop's noise_lsb_rms went from 0.1481 to 0.1507 at slow, 0.1409 to 0.1446 at fast, 0.1379
to 0.1388 at fs, 1.62 V, 85 C and 0.1515 to 0.1549 at sf, 1.62 V, -40 C (estimated from .noise). Fix: the
booster's NMOS mirror at 4/1.5 um in place of 4/1 um and a second 30 x 30 um MIM unit on vbn; 0.1465, 0.1429,
0.1346 and 0.1511 at those corners, loop margins 61.4-63.2 deg (th_loop). A 4/2 um mirror gave 57.9 deg and
0.1451 LSB at fast, and was not kept. Over every case of the crossings sweep the noise is now 0.132-0.151 LSB
rms against 0.133-0.152 before; it stays above its 0.1 LSB budget.

## Memory and cascode

**Still open: the memory and its cascode in track.** In track the gate switch ties the cascode's drain to the
memory's gate, so the memory's V_SD and the cascode's V_SD add up to the memory's V_SG, whatever the booster's
set point. At fs, 1.62 V, 85 C (scratch operating point of th_loop) the lvt memory's |V_th| is 0.20 V; at zero
input (12.2 uA) V_SG is 0.295 V against V_DSsat of 0.134 V for the memory and 0.103 V for the 64/0.7 um
cascode, and at full scale (63.4 uA) V_SG is 0.451 V against 0.244 V and 0.209 V. Two devices with 100 mV each
above V_DSsat need 0.437 V at zero input and 0.653 V at full scale, so the stack is short by 0.14 V and 0.20 V.
Since V_SG - V_DSsat of the memory is about its |V_th| less a few kT/q, the budget needs an lvt |V_th| of at
least 0.3 V plus the cascode's V_DSsat, which the kit's lvt PMOS does not have at the hot corners. The supply
does not enter: the memory stack hangs from vdda and its bottom follows the gate. Best figure: memory -0.021 V
(zero input) and cascode -0.024 V (full scale), both at fs, 1.62 V, 85 C.

Trials on th_loop at fs, 1.62 V, 85 C and slow, on the mended J stacks (scratch decks, not kept):

| change | memory, zero | cascode, track zero | cascode, track full scale | other |
|---|---|---|---|---|
| none | -0.021 | 0.080 | -0.024 | noise 0.1346 LSB |
| sense device 64/1 um (set point about 40 mV lower) | +0.020 | 0.033 | -0.081 | moves margin from the cascode to the memory |
| cascode 128/0.7 um | -0.021 | 0.100 | +0.031 | booster gain in hold at zero input 101 (minimum 80); 58.5 deg at slow |

A stack that meets the budget in track needs another arrangement of the cell, for example a level shift between
the cascode's drain and the gate in track, whose noise would reach the hold node directly.
