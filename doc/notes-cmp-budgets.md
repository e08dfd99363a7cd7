# Comparator budgets at the crossings

Entries in the manner of the design notes: each is a budget of the comparator's row in the plan (ambsar
architecture, "Blocks, ports, budgets") that was missed at a crossing, with what sets it, what was tried and the
fix. Figures come from the schematic (the comparator is not drawn), from the benches named, at the corner named;
the corners are those of the crossings sweep (Crossings, "Cases"). Follower and replica sizes are W in um at
L = 0.35 um.

## Settled excursion of x under 51.2 uA

**x settled 106 mV from V_M at sf, 1.62 V, -40 C (sinking, in reset) and 117 mV at fs, 1.62 V, 85 C (sourcing)**
(cmp_resolve x_settled_mv; budget 100 mV). Operating points under 51.2 uA with rst high (scratch .op of the cell
at those corners, schematic; the same points as cmp_loop's cases 2 and 5):

| corner, net current | first inverter's output | follower | x - V_M |
|---|---|---|---|
| sf, 1.62 V, -40 C, 51.2 uA sunk | y 0.141 V, yp 0.143 V: xn1 in triode, sinking 24.5 uA, of which 13.5 uA come through the reset switch and 8.6 uA through the PMOS replica | PMOS, 29.2 uA at V_SG 0.675 V (V_T 0.651 V) | 0.143 + 0.675 - 0.713 = +106 mV |
| fs, 1.62 V, 85 C, 51.2 uA drawn | yp 1.472 V, ym 1.431 V: xp1 in triode, 148 mV under vdda, against the 18.6 uA that xn1 still draws at V_GS 0.78 V | NMOS, 40.8 uA at V_GS 0.649 V (V_T 0.645 V with 0.78 V of source-body bias) | 1.431 - 0.649 - 0.899 = -117 mV |

In both cases the follower's gate is at the end of the first inverter's swing, so x sits one follower V_GS at
51.2 uA from that end; more loop gain does not move it (the DC loop gain there is 1.3-1.9). What is left is the
follower's V_GS at the current (its width, its threshold), the current that the inverter's output must carry
besides (reset switch, replica) and the ceiling and floor of that output. In integration the reset switch's share
is gone: x sits 80 mV (sf) and 111 mV (fs) from V_M there.

The price of a wider follower is its gate capacitance on ym and yp: the first inverter slews ym and yp together
through the triode pairs, so the peak excursion on a 51.2 uA step grows in both directions with the NMOS follower
(cmp_resolve at ff, 1.98 V, -40 C, xfp 30: xfn 40, 60, 80 give 99.1, 99.9, 101.1 mV). A shorter NMOS does not help:
the lvt NMOS has a reverse short-channel threshold, and its current per um2 of gate is nearly the same at
L = 0.25 and 0.35 um (scratch .op at fs, 1.62 V, 85 C, W/L = 10, V_GS 0.65 V, V_SB 0.78 V: 1.58, 2.91, 4.44, 8.66 uA
at L = 0.25, 0.35, 0.5, 1 um, that is 2.5, 2.4, 1.8, 0.9 uA/um2). The lvt PMOS is the opposite (at sf, 1.62 V,
-40 C: 6.46 uA at L = 0.35 um, 1.18 uA at 0.5 um), so its follower stays at the least length.

Attempts (cmp_resolve x_settled_mv at sf, 1.62 V, -40 C / fs, 1.62 V, 85 C; the peak from cmp_resolve x_peak_mv;
the least margin from cmp_loop over the corners run; schematic):

| attempt | x_settled_mv sf / fs | what else moved | kept |
|---|---|---|---|
| as before (xfp 20, xfn 40, xdp 7, xdn 6.4, reset switch L = 4 um) | 106.0 / 117.3 | peak 196.0 mV at slow, 98.9 mV at ff, 1.98 V, -40 C; least margin 53.5 deg | - |
| 1. followers wider, replicas in proportion (xfp 30, xfn 64, xdp 10.5, xdn 10.24) | 97.4 / 108.9 | peak at sf, -40 C 195.8 to 199.9 mV; margins 55.6 / 56.7 deg at sf / fs | no |
| 1b. followers wider, replicas kept (xfp 30, xfn 64) | 90.7 / 103.6 | margins 50.2 / 50.3 deg | no |
| 2. as 1b, reset switch L = 6 um | 81.1 / 101.4 | resolve_ns at fs, 1.62 V, 85 C 0.15 to 20.6 ns (after the sourcing overdrive) | no |
| 3. as 2, xfn 80 | 81.1 / 95.6 | resolve_ns at slow 12.4 to 90.9 ns; peak at slow 204.0 mV; least margin 47.9 deg | no |
| 4. as 3, reset switch back to L = 4 um (xfp 30, xfn 80) | 90.7 / 97.8: both met | peak at ff, 1.98 V, -40 C 98.9 to 101.1 mV (met before), at slow 196.0 to 202.3 mV; least margin 47.9 deg (sf, -40 C, sourcing) | no: a met peak becomes a miss |
| 5. as 4, xfn 57 at L = 0.25 um | 90.7 / 113.1 | peak 98.0 mV at ff, 1.98 V, -40 C, 199.3 mV at slow | no |
| 6. as 4, xfp 24 | 98.8 / 97.8 | peak 101.9 mV at ff, 1.98 V, -40 C, 203.4 mV at slow | no |
| 7. xfp 30 alone | 90.7 / 117.3 | peak 197.4 mV at slow (the sourcing side), 99.1 mV at ff, 1.98 V, -40 C | no |
| 8. as 7, xfn 60 | - / 105.3 | peak 199.4 mV at slow, 99.9 mV at ff, 1.98 V, -40 C | no |
| 9. xfp 30, xdn 4.8 (an eighth of xfn) | 90.7 / 114.1 | see below | yes |
| 10. as 9, the upper triode pair (yp to ym) twice as wide, so ym sits nearer yp | 90.5 / 109.3 | peak 202.8 mV at slow, 101.3 mV at ff, 1.98 V, -40 C; flip_lsb 0.14 at fs, 1.62 V, 85 C and 0.12 at fast (the PMOS follower's gate nearer x leaks more); vm_margin_mv at fs, 1.62 V, 85 C 70.8 to 68.0 | no |

Fix (attempt 9): the PMOS follower 20 to 30 um and the NMOS replica 6.4 to 4.8 um. The narrower replica sinks less
from yp at full-scale sourcing and loads ym less on a step, which pays back most of what the wider PMOS follower
costs on the sourcing side of the peak. Over tt, slow, fast and the thirteen crossings (cmp_resolve, cmp_loop,
cmp_vm, schematic), before and after:

| figure | before | after |
|---|---|---|
| x_settled_mv, sf, 1.62 V, -40 C | 106.0 | 90.7 (met) |
| x_settled_mv, fs, 1.62 V, 85 C | 117.3 | 114.1 (open) |
| x_settled_mv, elsewhere, worst | 97.2 (fs, 1.98 V, 85 C) | 95.1 (fs, 1.98 V, 85 C) |
| x_peak_mv, worst (slow) | 196.0 | 196.9 |
| x_peak_mv, ff, 1.98 V, -40 C (the one crossing that met it) | 98.89 | 98.88 |
| x_peak_mv, sf, 1.62 V, -40 C / fs, 1.62 V, 85 C | 195.8 / 165.9 | 193.5 / 166.1 |
| least phase margin | 53.5 deg (sf, 1.62 V, -40 C, sourcing) | 49.6 deg (fs, 1.62 V, 85 C, sinking) |
| least DC loop gain (minimum 1) | 1.263 (sf, 1.62 V, -40 C, sinking) | 1.254 (fs, 1.62 V, 85 C, reset; 1.271 before) |
| resolve_ns, worst | 23.95 (tt, vddd 1.62 V) | 37.6 (tt, vddd 1.62 V) |
| flip_lsb, worst magnitude | 0.122 (slow) | 0.132 (slow) |
| idd_ua / idd_reset_ua, worst (budget 120 uA) | 106.7 / 109.7 (fast) | 106.3 / 109.3 (fast) |
| vm_margin_mv, sf, 1.62 V, -40 C / fs, 1.62 V, 85 C | 63.1 / 70.7 | 63.1 / 70.8 |

In the whole converter (schematic): the comparator row's resolve_ns at slow is 49.0 ns (the cmp bench of the
sign-off configuration; row 200 ns, plan 100 ns; 35.3 ns before), the worst case a half-LSB decision after the
overdriven cycle at code 254; the loops row stays 48.25 / 49.94 / 47.38 deg at tt / slow / fast, the DAC's gate line being the
least, with the comparator's loops at 56.0 / 59.3 / 55.1 deg.

Still open: 114.1 mV at fs, 1.62 V, 85 C. Attempt 4 meets 100 mV at both crossings (97.8 mV) but only by an NMOS
follower whose gate capacitance pushes the peak at ff, 1.98 V, -40 C over 100 mV and at slow 6 mV further; the
peak and the settled excursion on the sourcing side trade against each other through that one device. What would
lift the trade: an NMOS follower in its own p-well (deep n-well, body on x, as the PMOS follower has its own
n-well) carries 6.2 times the current at the same V_GS (scratch .op at fs, 1.62 V, 85 C, W/L = 10, V_GS 0.65 V:
18.2 against 2.9 uA), so a much smaller device would do; but it leaks 45 times more at V_GS = 0, and on ym (0.23 V
above x at balance there) that is an offset of tens of nA, so it needs the gate tap and the triode pair redone.
Not tried.

## V_M in x's window at 1.62 V

**V_M 63 mV from the window's floor at sf, 1.62 V, -40 C (0.713 V) and 71 mV from its top at fs, 1.62 V, 85 C
(0.899 V)** (cmp_vm vm_margin_mv; the window at 1.62 V is 0.65-0.97 V, so with 100 mV each side V_M may move
120 mV; it moves 186 mV). Recorded before: the first cut (74 / 71 mV), the present sizing (63 / 71 mV), an lvt
NMOS in the first inverter (a spread of 175-225 mV).

What moves it: the diode voltage of each flavour at 1 uA, at the first inverter's sizes (NMOS 6/2, PMOS 17.4/2;
scratch .op, sf at 1.62 V and -40 C against fs at 1.62 V and 85 C):

| device | sf, -40 C | fs, 85 C | moves | slow (ss, 1.62 V, -40 C) |
|---|---|---|---|---|
| nfet_01v8 | 0.598 V | 0.561 V | 37 mV | 0.641 V |
| nfet_01v8_lvt | 0.480 V | 0.456 V | 24 mV | 0.529 V |
| pfet_01v8 | 1.192 V | 0.895 V | 297 mV | 1.164 V |
| pfet_01v8_lvt | 0.757 V | 0.244 V | 513 mV | 0.703 V |
| pfet_01v8_hvt | 1.237 V | 0.963 V | 274 mV | 1.223 V |

With equal slopes V_M is about (vdda + V_GSn - V_SGp)/2, so it moves (37 - 513)/2 = -238 mV from fs to sf; the
first inverter alone moves 195 mV (0.713 to 0.908 V, scratch .op) and the cell 186 mV (cmp_vm). The lvt PMOS's own
513 mV does it, and every NMOS flavour moves 24-37 mV the same way, so no NMOS flavour cancels it. The PMOS flavours
that move about half as much need more than the supply at slow: 0.641 + 1.164 = 1.81 V for 1 uA with a standard
NMOS, 0.529 + 1.164 = 1.69 V with an lvt NMOS. Self-biased, such inverters sit below the window and starve
(scratch .op, V_M at sf, -40 C / fs, 85 C and the current at sf, -40 C: nfet with pfet 0.523 / 0.634 V and 125 nA;
nfet_lvt with pfet 0.456 / 0.577 V and 0.55 uA; nfet_lvt with pfet_hvt 0.437 / 0.547 V and 0.32 uA).

Attempt: the ratio. In strong inversion V_M moves (r dV_GSn - dV_SGp)/(1 + r), r = sqrt(beta_n/beta_p), so a
stronger NMOS takes a smaller share of the PMOS's skew. First inverter's NMOS 6 to 24 um (cmp_vm, schematic): V_M
0.660 V at sf, -40 C and 0.760 V at fs, 85 C, a spread of 100 mV, inside the 120 mV; but V_M falls with it, 9.8 mV
above the window's floor at sf, -40 C (109.8 mV below its top at fs, 85 C), and the supply at fs, 1.62 V, 85 C
rises from 54 to 66 uA. Not kept. Sizing moves V_M along one line: at the present ratio the midpoint of the two
crossings is 0.806 V against the window's 0.81 V and the spread 186 mV; at four times the NMOS the spread fits and
the midpoint is 100 mV low. Both together need a lift of about 100 mV between x and the first inverter that itself
moves little over process (a level shift at the inverter's input, or its NMOS source raised), which changes the
block's topology. Not tried; the margin stays 63 mV at sf, 1.62 V, -40 C (cmp_vm, schematic).
