# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures come from the schematic
(pre-layout) benches named in each entry, run at the corner named.

## Unit-current mirror (ambsar_iunit)

**Trim ratio off by 2-4 % across corners.** A single reference device of W = 320 um against an output of W = 32 um
gave itr 0.13-1.4 % low, changing with corner, because the two widths fall in different bins of the kit's models.
Fix: 160 reference units and 16 output units of one geometry (W = 2, L = 8 um), written out by
spice/ambsar_iunit.py; the ratio then holds within 0.04 % (scratch op, tt, ss/-40 C, ff/85 C).

**Trim not monotonic.** Trim bits made from series stacks of units (2, 4, 8 and 16 high) ran 10-23 % strong in the
kit's models, so the step at the major carry went negative (iunit_trim, tt: step -0.48 %). Fix: bits 0-3 come from
one unit's 12.5 nA split in sixteenths by a second mirror of parallel units.

**Split-off bits 10 % strong.** The lvt PMOS that copies the 12.5 nA to the second mirror (L = 8 um) saw 0.9 V more
drain voltage than its diode. Fix: long standard PMOS (L = 20 um) and a cascode on the feeding unit. Steps are now
0.30-0.51 % (iunit_trim at tt, slow, fast), against 0.39 +- 0.08 %: slightly outside at slow (0.51) and fast
(0.30), still monotonic.

## DAC (ambsar_dac)

**Reference cascode without headroom at ff.** The NMOS follower's body effect puts itr 0.45-0.5 V above the gate
line. Fix: a wider standard-Vt diode (W 4 to 16 um) for the stage-1 cascode bias; margin from -0.02 V to 0.114 V
(dac_bits at ff, 1.62 V, 85 C).

**The follower's sink could not be a bias unit.** A standard PMOS at 200 nA and -40 C needs about 1.33 V of V_SG,
so the gate line sits near 0.29 V at slow, under a cascoded bias unit's floor. Fix: a weak-inversion NMOS mirror
fed from the local cascode-bias branch.

**Code steps took 90-175 ns to settle.** Steering a bit kicked vcasn by 11 mV through the output cascodes. Fix: a
10 pF MIM capacitor on vcasn inside the block; 23-27 ns (dac_settle, all three corners).

**Follower bias 2-4 times off its ratio.** Narrow-width effect in W = 1, L = 1 um PMOS mirrors. Fix: widths
re-ratioed for about 3 uA.

**Gate-line loop at 42 deg.** Fix: 1.35 pF on itr; 48-50 deg (dac_loop).

**Stage-2 units narrower than 2 um per 200 nA** raised V_DSsat so that x at 0.55 V left under 0.1 V on the unit or
its cascode.

## Track-and-hold (ambsar_th)

**Output resistance 0.2-1.4 Mohm.** With an L = 1 um memory and an L = 0.5 um cascode the memory sat in triode at
full scale. L = 2 um for both gave 0.9-1.5 Mohm (th_hold), still short of the 25 Mohm budget; the fixed cascode leaves too
little drain voltage for more. Fix: a regulated cascode, a common-gate booster that holds the memory's drain about
0.26 V below vdda in both phases; 39 Mohm at tt, 56 at slow, 31 at fast over x's measured window (th_hold).

**A fixed cascode bias fails at ff.** It cannot keep the cascode saturated in track at zero input and the memory
saturated at full scale (lvt |Vt| about 0.29 V there); held error 1.2 LSB at zero input. Fix: the cascode gate
follows the memory gate at g - 0.3 V through a level-shifting follower.

**Booster load and mirror in triode.** The booster's PMOS load (W 1, L 8 um) went into triode at ff/85 C and its
NMOS mirror (W 1, L 4 um) at every corner; the stack's resistance fell to 6 Mohm at ff/1.62 V. Fix: load W 8 um,
mirror W 4 um.

**Booster loop at 34 deg.** The L = 4 um mirror put a pole at 12 MHz beside the 16 MHz unity gain. Fix: an L = 1 um
mirror and 0.25 pF from the cascode gate to vdda; 78-83 deg (th_loop).

**Booster at its rail at zero input, ff.** A 4 uA sense device raised the set point to 0.30 V. Fix: 2 uA, W 3 um.
The memory's headroom at full scale and the cascode's in track at zero input still fought at ff/1.62 V/85 C (short
by about 0.14 V). The 0.17 LSB of droop at fast at low inputs was put down to the cascode there; the crossings
showed it came from the gate switch's PMOS leaking (see the track-and-hold at the crossings, below).

**Settling 274 ns.** A W = 256 um cascode put 3 pF on its gate, driven by a 2 uA follower. Fix: W = 128 um; 167 ns
at tt (th_track).

**Input node moved 60 mV in hold.** The replica dump had 2 units against J's 5. Fix: as many units as J plus the
booster's current; 3-5 mV.

**Noise 0.17 LSB rms** (estimated from .noise; ngspice has no periodic noise analysis), half of it from the bias
diode on vbn. Fix: 1.8 pF on vbn inside the block and a 4 pF hold capacitor; 0.14 LSB. Reaching 0.1 LSB needs about
15 pF on the gate, which would take the zero-input settling to about 320 ns (open).

**85-112 mV dip of iin at the hold edge.** A 2 ns make-before-break overlap of the drain switches shorted iin to x.
Fix: both drain switches change on one edge, one driver step after the gate switch opens (ambsar_drv).

## Comparator (ambsar_cmp)

**pfet_01v8_lvt does not simulate at L = 0.15 um**: the kit's lvt PMOS bins start at 0.35 um.

**x ran 300 mV during reset under 51 uA of overdrive.** The self-biased inverter cannot absorb that current and a
low-resistance switch never lets the bound turn on. Fix: a long reset switch (L = 4 um).

**The lvt PMOS bound follower leaked 150-580 nA at 85 C**, an offset of 1-3 LSB. Fix: a triode pair splits the first
inverter's output so the followers' gates sit 30-330 mV above x at balance; 1-5 nA.

**The PMOS follower could not sink 51 uA at ss, -40 C** with its well on vdda (body effect). Fix: its own well on x.

**Bound loop at 24-34 deg.** The first inverter keeps 25-30 dB of gain where a follower conducts, and the x pole
lands near the pole at the followers' gates. Fix: shorter followers, quarter- and eighth-size replicas on the first
inverter's output and a 70 fF lead capacitor from the followers' gates to x; 48-50 deg (cmp_loop). The lead
capacitor first pushes the gates the wrong way at a step, so the transient peak of x grew (146 mV at tt, 245 mV at
slow); that budget is still missed.

**The first loop bench sampled too few currents** and missed 31 deg at 2 uA of net current; the bench now sweeps 19
cases.

## Drivers and integration

**rstn equal to rst.** The reset chain had an odd number of inverters on the rstn side, so the comparator's PMOS
reset half stayed on while it should integrate. The converter still gave right codes at tt, because the weak switch
made a resistive-feedback stage of the first inverter; the drivers' skew measure (drv_edges, rst_skew_ns 126 ns)
showed it. At 8 MHz the same netlist missed by 9 LSB (codes_800k at tt, trim word 7); that miss was not taken
apart further, since it went with the fix. Fix: one inverter fewer; codes_800k then gave 1 LSB (CI run,
schematic).

**The register came out of simulation unreset.** Verilator's model acts on the edge of the asynchronous reset, and
rst_n was low from time zero, so the first conversion began in the wrong cycle. Fix in the benches: rst_n starts
high and falls after 5 ns, as a power-on reset does.

**The whole-macro transient took 12 s per simulated microsecond** with a 0.5 ns print step, which caps the time
step. Fix: a print step of a hundredth of the clock period; the time step follows the circuit's edges.

## Track-and-hold and unit mirror at the crossings

Figures come from the schematic (pre-layout) benches named in each entry, at the corner named; crossings are written as process, vdda, temperature (vddd equal unless named).

**Booster at its rail at fs, 85 C.** The booster held the memory's drain a fixed 0.26 V below vdda. At fs the
lvt memory's threshold is 0.155 V lower, so at zero input its V_SG (0.237 V) was below that set point: the
booster railed (DC loop gain 0.0006) and the cascode sat in deep triode. th_hold at fs, 1.62 V, 85 C gave held
minus Iin of 18.7 LSB at 0.5 LSB and -11.5 LSB at full scale. A fixed set point cannot serve there: the memory
needs about 0.18 V at full scale and the cascode about 0.1 V at zero input, against 0.24 V of V_SG at zero
input. Fix: the sense device's gate moved from a fixed reference to the memory's gate, so the drain sits one
sense V_SG above the gate and the memory's V_SD follows its own V_SG, in track and in hold alike (the gate does
not move in hold); the memory was narrowed to 128/2 um for 0.05 V more V_SG at zero input. th_hold at fs,
1.62 V, 85 C: held minus Iin 0.40 LSB (the source's 20 Mohm included), pedestal 0.07 LSB.

**A set point from a replica of the memory at J.** Tried first: a 43/2 um lvt diode at 2 uA (the memory's
zero-input density) as the sense device's reference. The memory's V_SD is then fixed near 0.12 V and the
memory falls into triode at full scale; the replica's noise reaches the drain. th_hold and th_loop at slow and
at fs, 1.62 V, 85 C: output resistance 7-15 Mohm, noise 0.58-0.67 LSB rms. Dropped for the gate-referenced
set point above.

**Droop at hot corners with a fast PMOS.** The droop at low inputs (0.17 LSB at fast, 1.5 LSB at fs, 1.62 V,
85 C once the booster worked) came from the gate switch's lvt PMOS, 2/0.35 um: off with its gate at vdda it
still leaked 4.8 nA from the hold node to x (0.58 V across it, short-channel drain-induced lowering); at full
scale the gate is lower and the leakage small. Fix: the PMOS at L = 0.5 um (0.3 nA in a scratch operating
point at fs, 85 C); th_hold droop 0.015 LSB at fs, 1.62 V, 85 C and 0.024 LSB at fs, 1.98 V, 85 C.

**Track loop margin at slow with a longer gate switch.** At ss, -40 C and zero input the gate switch's PMOS
carries the track loop (the NMOS is near off with the gate at 0.88 V), and its resistance with the m node's
capacitance (the input's 0.5 pF through the track switch) makes the loop's second pole. A 2/1 um PMOS gave
28 deg (th_loop at slow, full scale), 2/0.5 um 33 deg. Fix: 4/0.5 um PMOS and a 2 um NMOS; 61.5 deg at zero
input and 67.4 deg at full scale (th_loop, slow).

**Pedestal of the wider gate switch.** With the 4 um PMOS and a dummy of exactly half its width, the pedestal at
full scale was -0.25 LSB at fast and -0.27 LSB at fs, 1.98 V, 85 C (th_hold); a 3 um dummy gave +1.9 LSB. Fix: a
2.1 um dummy; 0.011 LSB at fast, 0.104 LSB at tt, 0.066 LSB at fs, 1.62 V, 85 C.

**Booster load in triode at zero input.** With the drain one sense V_SG above the gate, the booster's output
sits only V_SD(memory) + V_SG(cascode) below vdda: 0.24 V at zero input at fs, 85 C. The 8/8 um load needed
0.31 V, and the booster's DC gain in hold fell to 8 (th_loop, fs, 1.62 V, 85 C). Fix: a 64/8 um load in weak
inversion and a narrower cascode (64 um) whose V_SG leaves more room.

**Slow settling when the booster follows the gate.** Each full-scale step now moves the booster's output by the
memory's V_SG change, and the track loop rang at slow (track loop margin 42 deg): th_track at slow gave 450 ns
down to zero input. A 4 uA booster settled no faster (409 ns) and raised the noise. Fix: the gate switch above,
compensation of 7 x 7 um MIM in place of 11 x 11 um, and 5 pF of hold capacitance in place of 4 pF; 189 ns at
slow and 192 ns at fs, 1.62 V, 85 C (th_track).

**Output resistance at zero input at fs, 85 C.** With a 0.5 um cascode the booster's DC gain in hold at zero
input was 71 at fs, 1.62 V, 85 C (th_loop), and a scratch operating point gave 21.5 Mohm there (th_hold measures
at full scale only, where it was 47.5 Mohm). Fix: the cascode at 0.7 um; booster gain 154 there.

**Phases and trim pins from the wrong supply in the block benches.** th_hold, th_track, th_loop, drv_edges and
iunit_trim drove switch gates, logic inputs and trim pins from vdda, so the crossings with vdda and vddd apart
were not exercised. Fix: those levels come from vddd, as the drivers and the trim pins do in the macro.

**Noise above its budget.** The noise held on the gate is 0.13-0.15 LSB rms (th_loop at every crossing;
estimated from .noise, since ngspice has no periodic noise analysis) against the 0.1 LSB budget, almost all of it
above 100 kHz. By device (th_loop at tt with passives high, noise power above 100 kHz): the memory 25 %, the booster's NMOS mirror
41 %, the J units 12 %, the bias diode on vbn 9 %, the booster's load 5 %; the mirror's and the load's current
noise reaches the held current through the sense current. Attempts: a 2/4 um mirror in place of 4/1 um gave
0.138 LSB at tt and 0.141 at slow, with the booster's margin down to 47 deg; a 4 uA booster gave 0.16-0.17 LSB; a
20 uA J gave 0.185-0.197 LSB; 6.7 pF of hold capacitance gave 0.127-0.136 LSB with settling up to 186 ns at tt
(th_loop, th_track at tt, slow and fs, 1.62 V, 85 C). None reaches 0.1 LSB; the design keeps 4/1 um, 2 uA,
10 uA and 5 pF, and the budget stays open at its best figure.

**Still open: headroom.** The memory sits at its saturation edge at every corner (V_DS - V_DSsat from -0.021 to
+0.039 V; scratch operating points of the th_loop deck at slow, sf, 1.62 V, -40 C, ff and fs at 1.62 V, 85 C),
and the booster keeps its drain the same in both phases. The cascode in track keeps 0.080 V at zero input and
-0.024 V at full scale at fs, 1.62 V, 85 C (0.144 and 0.052 V at ff, 1.62 V, 85 C). The J units' lower device
keeps 0.045-0.077 V, set by the cascode bias vcasn. The plan's 100 mV above V_DSsat is therefore not met for the
memory, for the cascode in track at hot corners, or for J. At ss, 1.62 V, -40 C and full scale the input node
sits at 0.710 V (th_track, slow), with 0.47 V on J's cascode and 0.54 V on the memory's cascode.

### Unit-current mirror (ambsar_iunit)

**Trim step at the carry outside its budget over temperature.** Bits 0-3 came from one unit split in sixteenths
by a second mirror, bit 4 from a whole unit. The split's gain moves with temperature (about 0.977 of a unit at
-40 C, 1.016 at 85 C), and the step from word 15 to 16 is a whole unit less fifteen sixteenths of the split, so it
took all of that drift: iunit_trim gave 0.52 % at fs, 1.62 V, -40 C, 0.49 % at sf, 1.62 V, -40 C, 0.30 % at sf,
1.98 V, 85 C and 0.31 % at ss, 1.98 V, 85 C (budget 0.39 +- 0.08 %). Fix: bit 4 from sixteen more devices of the
split, so every bit scales with it and the split's drift only moves the trim span. iunit_trim: steps 0.377 to
0.402 % at tt, slow, fast and every crossing; span -6.05 to -6.29 % and +5.66 to +5.89 %.

## Comparator at the crossings

Figures come from the schematic; each names the bench and the corner that showed it. The crossings are ss at 1.98 V and
85 C, ff at 1.62 V and 85 C and at 1.98 V and -40 C, sf and fs at 1.62 V and -40 C, at 1.62 V and 85 C and at
1.98 V and 85 C, tt with the passives high and low, and tt with vdda and vddd at opposite ends of the range.

### Bound loops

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

### Open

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

## DAC drawn and extracted

Failures met while drawing or extracting ambsar_dac, each with its cause and fix, and the bench, corner and view
that showed it. The layout is layout/ambsar_dac.tcl (Magic,
`make layout`), its plot doc/ambsar_dac_layout.png (`make layout-png`).

### Schematic

**The 100 x 100 um MIM on vcasn cannot be drawn.** Magic's cap_mim_m3_1 generator draws at most 30 x 30 um and,
asked for more, draws that size without an error. Fix: twelve 29 x 29 um units (20.4 pF against 20.1 pF), one
instance a unit in the schematic and in the layout.

**The loop bench broke the gate-line loop inside the cell.** An extracted netlist is flat, so a bench cannot reach
the follower's gate inside it. Fix: the follower's gate is a port, fg, tied to itr by the level above; dac_loop
breaks the loop between fg and itr outside the cell and runs on either view.

**dac_bits read headroom from device names.** The extracted netlist renumbers its devices, so `@m...[vdsat]` made
the bench fail on the layout. Fix: the bench prints the voltage across the MSB's stacks from node voltages
(vds_out_unit_min_v, vds_out_cascode_min_v), and the full-scale change over x's window stands for the headroom.

### Layout

**LVS compared a schematic with 32 um fingers against a layout of 16 um fingers and passed.** netgen merges
parallel fingers, so only the total width is compared. The schematic now lists the fingers the layout draws
(nf), so that ad, as, pd and ps match the drawn diffusion.

**Via landings too small (DRC, KLayout via.5a, m2.5, via2.5; Magic via.5a-via.4a, met2.5-met2.4).** A
0.26 um via1 pad on the generator's 0.23 um metal1 stripe leaves 0.055 um of enclosure; the kit needs 0.085 um on
two adjacent edges (KLayout) and on both edges of one direction (Magic). Fix: every pad grows 0.03 um along the
stripe and 0.02 um outwards (the first stripe to the left, the others to the right, so that the 0.44 um pitch of
the l = 0.15 um switches keeps 0.16 um of space); via2 landings get 0.085 um of metal2 along the stub and 0.1 um
of metal3 across the 0.4 um track.

**Latch-up distance (Magic LU.2, LU.3: 211 and 23 places).** Fingers of 32 um and a tap strip in the middle of each
channel left diffusion up to about 20 um from a tap. Fix: fingers of at most 16 um and a tap strip 0.6 um from
each side of every row.

**n-well without taps (Magic nwell.4).** The n-well ran across the full width of the cell, past the p-channel rows
and their taps. Fix: the well ends 1.5 um past the widest p-channel row.

**The first floor plan took 1063 x 361 um (0.38 mm2).** Bit 7's mirror in one row (12 halves of 81 um) set the
width, and the follower row and the stage-1 cascode row each had a channel of 23-39 tracks to themselves. Fix: bit
7 in two point-symmetric rows, the cascodes beside the array's bottom row of dummies, the follower and switches
beside bit 6: 703 x 379 um (0.27 mm2).

**The DAC put 223 fF on x and the comparator slowed from 23.6 to 51.9 ns** (cmp at slow: schematic 23.6 ns,
extracted first floor plan 51.9 ns, both inside the 200 ns row). Every trunk ran to the top of the cell, and x's
track crossed the whole cell from the switches at the left to the trunks at the right, beside dump (116 fF of
coupling) and c0 (98 fF). Fix: a trunk spans its connections only and a port's trunk runs to the nearer edge; the
switches sit next to the trunks: 81 fF on x.

**The comparator bench stopped undecided on the extracted DAC** (cmp at slow, second floor plan: "cmp undecided at
25.456 uA, codes [127]: 0.854 V"; the row gives no value and fails). x still ran beside dump (22 fF) and c0
(19 fF), which jump by some hundred mV when a bit is steered, and its trunk lay between b7n's and dump's; their
kicks moved the flip points by 0.3-0.4 LSB from the schematic's, and the bisection then tried a current within a
few nA of the flip point, where the inverter chain had not left its middle after 125 ns. Fix: x takes the top
track of its channel with vss beside it, and its trunk lies between vdda's and vss's: 47 fF on x, 32 fF of it to
vss, under 1.6 fF to any switching net; cmp at slow 25.4 ns, every case decided (23.5 ns on the final floor
plan).

**Code steps settle in 41-57 ns on the layout against 20-27 ns on the schematic** (dac_settle, settle_ns; the
plan's budget is 60 ns; open). The worst steps turn bits 0-5 on at once (192 to 255, 0 to 255). Three attempts:
(1) shorter trunks and x away from the bit lines: 41.6 tt, 45.5 slow, 61.2 fast ns; (2) the cascodes and switches
beside bit 0's mirror, which cut o0 and d0 from 174 and 169 fF to 62 and 54 fF: 53.9 ns at tt (slow and fast not
run); (3) each channel ordered quiet lines, vdda, switching nets, vss, x, which removed the 12-15 fF between the
switches' sources c0-c3 (and dump) and the stage-2 gate lines n0-n3: 47.5 tt, 40.6 slow, 56.8 fast ns, inside
the budget by 3 ns at fast. The cause of the remaining tail is not found; the gate lines n0-n7 carry 200-360 fF
of wiring that the schematic lacks, and their recovery through the 200 nA to 1.6 uA diodes is the next suspect.

### Extraction

**The gate-line loop gains margin on the layout.** dac_loop, pm_deg: schematic 48.2 tt, 49.9 slow, 47.4 fast;
extracted 50.9, 52.1, 50.6 deg. The wiring on itr lowers the unity-gain frequency from 133-137 kHz to 118-123 kHz.

**The same seeds give other draws on the extracted netlist.** Magic lists the fingers as devices of their own,
keeps the dummies and orders devices by place, so the mismatch draws of dnl differ from the schematic's and move
with the floor plan (dnl at tt, 4 draws: schematic 0.16-0.35 LSB, extracted 0.09-0.37 LSB). The two views are
compared by their spread, not draw by draw.

## Integration: the trim search and the loops bench

**The trim search decided before the DAC had settled.** The search waited two converting frames (5 us) after each
word it wrote, against 8.3-8.9 us of gate-line settling with ringing (dac_settle), so a word near a boundary could be
kept one step off; at 8 MHz the two frames were half as long, and codes_800k at tt trimmed to word 15 and missed by
1 LSB. Fix: a bench of the unit mirror and DAC together (trim_settle) times the full-scale current to 0.05 LSB after
the search's largest steps, and the converter waits 20 us after every write with the register held in reset (the
T/H tracks and every bit is dumped, as in a track phase); a row holds trim_settle under that wait. codes at tt then
trimmed to word 16 at 8 MHz too and gave 0 LSB (schematic, before the block changes of the crossings).

**A trim write kicked the split mirror for 30 us.** Once bit 4 came from the sixteenths mirror, trim_settle gave
24-33 us at slow, tt and fast, still moving 0.2-0.45 LSB between 19 and 40 us after the write. A bit switched off
let its output devices fall into triode at zero drain voltage; switched on, their channel charge came back from
the split mirror's gate line, which its 12.5 nA diode restores with a time constant of about 16 us. Fix: every
trim bit is steered between ns and a dump node held near ns by a cascode of its own, so the devices stay
saturated (iunit_trim steps unchanged, 0.378-0.394 %); trim_settle 8.5-10.3 us at slow, tt and fast (schematic),
10.7 us at slow with the extracted DAC.

**The whole-macro transient stepped at 2.5 ns through the reset-held waits.** The step was capped at the print
step, a hundredth of a clock, so a static wait cost as much as a conversion. Fix: a cap of a tenth of a clock;
a scratch profile of the codes bench at tt took 149 s for the trim search and 251 s for the codes, against 272 and
301 s, with the same 16 codes.

**The loops figure passed a dead loop.** th_loop printed 73.8 deg at fs, 85 C while the booster's DC loop gain was
0.0006. Fix: every loop deck prints each loop's DC gain and the least its block needs, and the loops bench counts
a loop below its minimum as no margin (python/ambsar/loops.py).

**The flip-point search failed when a trial fell on the flip point.** With one floor plan of the DAC, a bisection
step landed within a few nA of the comparator's flip point at code 127, cmp ended between the bridge's thresholds,
and the cmp bench stopped with no figure. Fix: an undecided trial at the bisection's middle is taken as the flip
point, to within the comparator's resolution; an undecided end of the search span still fails.

**The whole-macro runs with the extracted DAC did not finish.** With the DAC's extraction (18.7 pF of wiring,
the pex figure of ambsar_dac.toml) in ambsar.toml, `make typical` in a fresh clone stopped every codes run at tt at
signoff's 30-minute run limit, on a machine shared with the mismatch draws; the schematic runs took about 10
minutes each in the CI run. Cause, from a scratch profile (one ngspice run of the whole macro, 12 us of
conversions at tt, `rusage all`): the time steps hardly change (9129 time points on the schematic, 8765 on the
extraction), but matrix load, the device evaluations, takes 70 s against 110 s, because Magic lists every finger
and every dummy as a device: the DAC is 477 devices extracted (118 of them dummies) against 188 in the schematic,
and the whole run took 110 s against 178 s. Of the 2000 coupling capacitors the cost is small (factor time 12 s
against 27 s). Gear integration and a tighter charge tolerance both cost more time points (202 and 242 s).
Fix: the unit-current mirror, never drawn, listed its 268 parallel units one instance each (298 devices);
units in parallel on the same nets are now one instance with m and the kit's mult, 38 devices in all. The
kit scales each device's mismatch by 1/sqrt(w l mult), so a group of n units draws 1/sqrt(n) of a unit's sigma
as n instances would (40 seeds, w 2 um, l 8 um: sigma(I)/I 1.36 % for one unit, 0.147 % for m = mult = 160,
0.135 % for 160 instances; scratch run). iunit_trim at tt is unchanged to the printed digit. The same 12 us
then take 102 s with the extracted DAC, against 110 s for the schematic before. The mismatch draws differ
from those before the change (other devices draw other numbers), as they do between the DAC's two views.

## Tools

- In ngspice control blocks, a vector made after an analysis lives in that analysis's plot and is gone after the
  next one; vectors that must last are made before the first analysis (in the const plot). `>` inside `let` is
  output redirection (use gt).
- A transient stopped at a breakpoint while the event-driven logic is mid-step reports "too many iterations without
  convergence"; the breakpoint's own "condition met" line tells it apart from a real failure.
