# DAC budgets at the crossings

Design notes on the DAC's MSB ratio, supply and headroom budgets at the crossings of process, supply and
temperature. Each entry gives the failure, its cause and the fix, with the bench, corner and view that showed
it. The crossings are named as in the sweep configuration (process, vdda, temperature).

## MSB ratio error at hot corners

**Bits 2-7 0.15 % weak against bit 0 at 85 C.** dac_bits (schematic) gave ratio_err_lsb_b7 0.150 LSB at
ss_1v98_85, 0.196 at sf_1v62_85 and 0.172 at sf_1v98_85, against 0.1 LSB. At sf_1v62_85 bits 2-7 held their
ratio of 2 to 1e-4, while bit 0 carried 0.30 nA and bit 1 0.41 nA more than their shares of bit 7. Operating
points of the same deck showed no leakage to speak of: every junction current was near 1 pA and every off switch
under 1e-19 A. The stage-2 mirrors copied to within 0.01 % (diode and output drains within 1.3 mV). The error lay
in stage 1. Each bit's cascode was one lvt PMOS of 2 um per 200 nA, so its width grew with the bit (2 um for bit 0
and the reference, 4 um for bit 1, 8 to 64 um above). The lvt PMOS threshold moves with width (0.557 V at 2 um,
0.571 V at 4 um, 0.600 V at 8 um and more, sf_1v62_85), so the cascode sources, which are the stage-1 units'
drains, sat at 1.296 V for bit 0, 1.305 V for bit 1 and 1.320 V for bits 2-7. The units of bits 2-7 thus had
25 mV less drain voltage than the reference unit. At hot corners with a fast PMOS a unit sits only about 0.08 V
above its saturation voltage, and its output conductance (2-3e-8 S) turned that into 0.3 nA a unit.

Fix: one cascode a stage-1 unit, each the reference cascode's size (w 2, l 1 um), and 87 of them in place of eight
(layout: single devices beside the array's bottom row, which grew from 444 to 591 um and left the cell's size
unchanged). Every stage-1 drain now sits within 0.2 mV of the others, 1.7 mV from the reference unit's.

| case (dac_bits, schematic) | ratio_err_lsb_b7 before | after |
|---|---|---|
| ff_1v62_85 | 0.0380 | 0.0043 |
| ff_1v98_m40 | 0.0217 | 0.0040 |
| ss_1v98_85 | 0.1503 | 0.0011 |
| sf_1v62_m40 | 0.0638 | 0.0050 |
| sf_1v62_85 | 0.1962 | 0.0039 |
| sf_1v98_85 | 0.1724 | 0.0036 |
| fs_1v62_m40 | 0.0177 | 0.00004 |
| fs_1v62_85 | 0.0335 | 0.0020 |
| fs_1v98_85 | 0.0317 | 0.0016 |
| tt_passives_high, tt_passives_low | 0.0451 | 0.0024 |
| tt_vdda_low | 0.0472 | 0.0028 |
| tt_vddd_low | 0.0434 | 0.0022 |

On the extraction (dac_bits, the msb_ratio row) the error fell from 0.0448 to 0.0022 LSB at tt, from 0.0568 to
0.0015 at slow and from 0.0346 to 0.0031 at fast. The other dac_bits figures moved by less than 0.3 mV and
0.001 LSB at every crossing. idd_code0 rose by 0.01-0.10 uA, since bits
2-7 now carry the reference unit's current. dac_loop moved by less than 0.2 deg (least margin 45.4 deg,
tt_passives_low, schematic), and its extracted figures were 50.9 deg at tt, 52.2 at slow and 50.6 at fast.
dac_settle on the extraction gave 48.6 ns at tt and 58.3 ns at fast against 47.5 and 56.8 ns on the former
layout, and 41.1 ns at slow (40.6 ns on the former layout, from the entry on the drawn DAC in the design notes,
not rerun), so the budget of 60 ns is still met at fast, by 1.7 ns. The extra 0.5-1.5 ns was not taken apart; the 87 cascodes
bring more wiring onto the stage-1 drains and the stage-2 gate lines n0-n7. The worst step is still 192 to 255,
which turns bits 0-5 on at once. The gate line settled in 8.9-9.5 us after a trim step (tt, slow, fast,
extracted).

## Supply

**idd_code0 71.4-72.4 uA against 70 uA** (dac_bits, schematic, every crossing). Where the current goes at code 0
(operating points of the dac_bits deck, schematic, with the cascodes above):

| branch | tt | ff_1v98_m40 | sf_1v62_85 |
|---|---|---|---|
| steered, 255 units through the dump device | 51.27 | 51.32 | 51.21 |
| stage-2 diodes, 87 units | 17.49 | 17.51 | 17.47 |
| reference unit into itr | 0.20 | 0.20 | 0.20 |
| follower | 2.00 | 2.70 | 1.91 |
| cascode bias (vcp) | 0.47 | 0.52 | 0.53 |
| follower-sink bias (vsn) | 0.11 | 0.15 | 0.11 |
| total, uA | 71.55 | 72.39 | 71.43 |

The unit current is 0.4 % above 200 nA in this deck, since its stand-in for the unit mirror has 1 Gohm on itr.
The steered current, the stage-2 diodes and the reference unit follow from the unit current and the ratios
k1 = 1 2 4 8 8 16 16 32 (87 stage-1 units besides the reference) and take 68.9-69.0 uA, which leaves about 1 uA
for the follower and the bias branches, against 2.6-3.4 uA now. Three attempts, on the schematic:

| attempt | idd_code0 | what else moved |
|---|---|---|
| follower at half its current (one sink device of two) | 70.46 uA (sf_1v62_85) | gate-line loop 35.4 deg (dac_loop, ff_1v62_85) |
| the same and twice the itr capacitor (two 26 x 26 um MIM units) | 70.54 uA (dac_settle, tt) | loop 49.9 deg (ff_1v62_85), gate line 16.2 us to 0.04 % after a trim step (dac_settle, tt) against its 10 us budget |
| cascode bias at a quarter (xpb 4/1 um, xpbd 0.5/16 um, xsm 3.5/1 um) | 71.23 uA (sf_1v62_85) | vcp 14 mV higher, so the stage-1 units lose 14 mV of their 101 mV at sf_1v62_85 |

The gate line's pole is the follower's transconductance over the stage-1 gates' capacitance, so less follower
current needs more capacitance on itr, and the gate line then settles more slowly after a trim write. None of the
attempts reaches 70 uA without losing loop margin, trim settling or headroom, and the design keeps its sizes. The
budget stays open at 71.4 uA (sf_1v62_85) to 72.4 uA (ff_1v98_m40). Reaching it needs less stage-1 current, for
example the large ratios moved into stage 2 (k1 = 1 2 4 8 8 8 16 16, k2 = 1 1 1 1 2 4 4 8 takes 12.6 uA of
diodes in place of 17.4 uA), which changes the mismatch budget and the stage-2 layout.

## Headroom

V_DS above V_DSsat, device by device from operating points of the dac_bits deck (schematic), at code 255 with x
at 0.55 V and at vdda - 0.6 V, and at code 0 with x at 0.8 V. A unit's two series halves count as one device
and are judged by the drain half. The switches work in triode and are left out. Least margin in mV, before
and after the cascode fix:

| case | stage-1 unit | stage-1 cascode | stage-2 unit | stage-2 output cascode | worst after |
|---|---|---|---|---|---|
| ss, 1.62 V, -40 C | 141 / 161 | 405 / 405 | 119 / 119 | 199 / 199 | 119, stage-2 unit of bit 0 |
| tt | 181 / 203 | 271 / 271 | 122 / 122 | 170 / 170 | 122, stage-2 unit of bit 0 |
| ff, 1.98 V, 85 C | 226 / 248 | 138 / 138 | 113 / 113 | 148 / 148 | 113, stage-2 unit of bit 1 |
| ff_1v62_85 | 221 / 250 | 191 / 191 | 113 / 113 | 143 / 143 | 113, stage-2 unit of bit 1 |
| ff_1v98_m40 | 281 / 298 | 225 / 225 | 98 / 98 | 250 / 250 | 98, stage-2 unit of bit 0 |
| ss_1v98_85 | 92 / 111 | 266 / 266 | 145 / 145 | 97 / 97 | 97, bit 4's output cascode |
| sf_1v62_m40 | 131 / 150 | 505 / 505 | 104 / 104 | 239 / 239 | 104, stage-2 unit of bit 0 |
| sf_1v62_85 | 78 / 101 | 419 / 419 | 122 / 122 | 132 / 132 | 101, reference unit |
| sf_1v98_85 | 83 / 101 | 365 / 365 | 122 / 122 | 137 / 137 | 101, reference unit |
| fs_1v62_m40 | 289 / 313 | 173 / 173 | 112 / 112 | 208 / 208 | 112, stage-2 unit of bit 0 |
| fs_1v62_85 | 233 / 260 | 88 / 88 | 134 / 134 | 100 / 100 | 88, reference cascode |
| fs_1v98_85 | 239 / 256 | 36 / 36 | 134 / 134 | 111 / 111 | 36, reference cascode |
| tt_vdda_low | 178 / 203 | 299 / 299 | 122 / 122 | 166 / 166 | 122, stage-2 unit of bit 0 |

The diode cascodes keep 265 mV or more, the follower and its sink 231 mV or more and the dump device 195 mV or
more in every case. Still open: the reference cascode at fs and 85 C (36 mV at 1.98 V, 88 mV at 1.62 V), bit 4's
output cascode at ss_1v98_85 (97 mV) and bit 0's stage-2 unit at ff_1v98_m40 (98 mV). The reference cascode
drains into itr, which sits one follower V_GS above the gate line. The follower's body effect grows with the gate
line's voltage, so its V_GS is 0.458 V at fs_1v62_85 and 0.511 V at fs_1v98_85, and the cascode's drain rises
with it. A higher vcp would serve the reference cascode there but takes the same voltage from the stage-1 units,
which keep only 101 mV at sf and 85 C. A wider follower lowers its V_GS: 80 um gave the reference cascode
65 mV and 160 um gave 93 mV at fs_1v98_85 (operating points, schematic), the latter with the gate-line loop at
47.9 deg at ff_1v62_85 and 46.8 deg at tt_passives_low (dac_loop, schematic). Neither reaches 100 mV, and the
design keeps 40 um. The fix needs a follower without body effect (its own p-well on its source) or a cascode
bias that tracks the gate line rather than vdda; neither was tried.
