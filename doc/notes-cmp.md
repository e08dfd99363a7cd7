# Comparator design notes

Entries for the comparator (ambsar_cmp), each a failure met while designing, with its cause and fix. Figures
come from the schematic; each names the bench and the corner that showed it. The crossings are ss at 1.98 V and
85 C, ff at 1.62 V and 85 C and at 1.98 V and -40 C, sf and fs at 1.62 V and -40 C, at 1.62 V and 85 C and at
1.98 V and 85 C, tt with the passives high and low, and tt with vdda and vddd at opposite ends of the range.

## Bound loops

**Sourcing bound at 40 deg at sf, 1.62 V, -40 C** (cmp_loop, 5 uA of net current drawn from x). The first
inverter's gain-bandwidth lay above the pole at x wherever a follower carried a few microamperes, and the
eighth-size NMOS replica loaded the inverter's output too lightly to split the two. A larger lead capacitor
(8 or 10 um square) restored the margin but, as Miller capacitance on x, slowed the half-LSB decision to 110 ns
and beyond at slow (cmp_resolve). Fix: the first inverter at L = 2 um, replicas a third (PMOS) and a sixth (NMOS)
of their followers, and the lead capacitor kept at 6 um square. The least margin over tt, slow, fast and the
crossings is now 53.5 deg (cmp_loop, sourcing, sf at 1.62 V and -40 C).

**The sourcing bound had no loop gain left at fs, 1.62 V** (cmp_loop, 51.2 uA drawn: DC loop gain 0.63 at
-40 C and 0.66 at 85 C, x up to 143 and 170 mV below V_M). The NMOS follower needed 0.8 V of gate drive above x, so its
gate sat against the first inverter's ceiling, 60 mV under vdda. Fix: follower W 7 to 40 um (and its replica in
proportion); the DC loop gain at 51.2 uA is now at least 1.27 there. The PMOS follower went from 14 to 20 um for the
same reason at sf, 1.62 V, -40 C (sinking gain 1.16 to 1.26).

**The wider NMOS follower leaked at 85 C** (cmp_resolve: flip point -0.57 LSB at fast and -0.62 LSB at fs,
1.98 V, 85 C). Its gate on yp carried the whole offset of the triode pair, up to 0.41 V at 85 C. With its gate on
y instead, x fell 130 mV at fast under 51.2 uA. Fix: the triode pair split in two, a third of the offset above a
tap (ym) and two thirds below; the follower and its replica sit on ym. Flip points are now within 0.13 LSB over
all corners and crossings.

**The loop bench read the margin at the last unity crossing**, which moved to 5-9 GHz once the inverter was
longer: capacitive paths bring the loop gain back to about 1 there (within 0.3 dB). At ff, 1.98 V, -40 C it printed
-194 deg, because the continuous phase had wound a full turn round the origin through a notch near 100 MHz while
the gain stayed below 1. Fix (cmp_loop): every unity crossing is measured, the first by its phase lag from DC and
each later one by its distance from -1, and the least is the loop's margin.

**The comparator's flip point moved to -0.37 LSB at slow** with the longer first inverter (cmp_resolve). Stage 2
kept its old length, so its threshold no longer sat on y at balance (its output rested at 1.5 V in reset), and
the larger input capacitance turned that threshold step into more charge. Fix: stage 2 is a quarter of the first
inverter at the same length, its PMOS a little narrower (2.7 rather than 2.9 times the NMOS), which centres it;
-0.12 LSB at slow, within 0.1 LSB at tt and fast.

**x settled 111 mV from V_M under 51.2 uA in reset at slow** (cmp_resolve x_settled_mv; 128 mV in the first cut).
The comparator ran on 7.8 uA at slow, too little to pull the PMOS follower's gate far enough below x. Fix: first
inverter, triode pairs and stage 2 all 1.5 times wider; 79 mV at slow. The comparator then draws 107 uA at fast
(cmp_vm; budget 120 uA) and the macro 188 uA at tt (codes).

## Open

**Peak excursion of x on 51 uA steps in reset: 131 mV at tt, 196 mV at slow, 116 mV at fast** (cmp_resolve,
budget 100 mV). The bound engages only once the first inverter has slewed the follower's gate some 0.5-0.7 V
past x, about 6 ns at slow, while x rises 50 mV/ns. Attempts, on the design above (cmp_resolve tt / slow / fast,
least bound margin over the corners from cmp_loop):

| attempt | x_peak_mv | least margin |
|---|---|---|
| first inverter 1.5 times wider (kept) | 131 / 196 / 116 (from 162 / 242 / 137) | 53.5 deg |
| 0.8 pF MIM on x | 107 / 157 / 101 | 42.5 deg |
| 1.8 pF MIM on x, lead capacitor 4 um square | 86 / 124 / - | 36.8 deg |
| 1.8 pF MIM on x, no lead capacitor | 81 / 114 / 88 | 30.7 deg |
| bypass capacitor across the triode pair (on an earlier sizing) | no change (251 mV at slow) | - |
| triode pair halved (on an earlier sizing) | 245 mV at slow | flip point +0.68 LSB at fast |

Capacitance on x lowers the peak but lowers the pole at x where a follower carries a few microamperes, and the
bound loops fall below 45 deg. The best figure that keeps every loop above 45 deg is the first row.

**V_M is not centred with 100 mV each side at 1.62 V over sf and fs** (cmp_vm: 63 mV at sf, -40 C, V_M 0.713 V;
71 mV at fs, 85 C, V_M 0.899 V; the first cut gave 74 and 71 mV). The window at 1.62 V is 0.65-0.97 V, so V_M
may move 120 mV, while a CMOS inverter's V_M follows the NMOS-PMOS skew one for one: 186 mV over these corners.
An lvt NMOS in the first inverter did not narrow the spread (175-225 mV). Sizing can only centre it.

**x's settled excursion at 1.62 V crossings**: 106 mV at sf, -40 C (sinking, reset) and 117 mV at fs, 85 C
(sourcing) under 51.2 uA (cmp_resolve x_settled_mv, cmp_loop operating points).
