# Design notes

Each entry is a failure met while designing, with its cause and the fix (or the reason there is none). Figures
come from the benches named in each entry, run at the corner named, on the schematic unless the entry names the
extracted DAC.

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

**The register's fast corner was timed at 100 C.** The flow repaired and read the fast corner on the kit's
ff_100C_1v95 Liberty, outside the macro's -40 to 85 C, whose cells are about 6.5 % slower than ff_n40C_1v95's
(dfrtp_1 clock to Q 0.1885 against 0.1763 ns), more than the 5 % early derate; its 0.200 ns fast hold slack was the
repair margin met on the wrong library. Fix: the fast corner on ff_n40C_1v95 for repair and read; the flow bench
(branch flow-x1, not a CI run, routed register) then gave a fast hold slack of 0.195 ns and 1.140 ns at slow.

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
inversion and a narrower cascode (64 um) whose V_SG leaves more room. (The cascode is 128/0.7 um since the
headroom work below.)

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
were not exercised. Fix: each level comes from the supply that gives it in the macro: logic inputs and trim pins
from vddd, and the track-and-hold's and comparator's phases from vdda since the drivers level-shift them (Supplies
apart, below).

**Noise above its budget.** The noise held on the gate is 0.13-0.15 LSB rms (th_loop at every crossing;
estimated from .noise, since ngspice has no periodic noise analysis) against the 0.1 LSB budget, almost all of it
above 100 kHz. By device (th_loop at tt with passives high, noise power above 100 kHz): the memory 25 %, the booster's NMOS mirror
41 %, the J units 12 %, the bias diode on vbn 9 %, the booster's load 5 %; the mirror's and the load's current
noise reaches the held current through the sense current. Attempts: a 2/4 um mirror in place of 4/1 um gave
0.138 LSB at tt and 0.141 at slow, with the booster's margin down to 47 deg; a 4 uA booster gave 0.16-0.17 LSB; a
20 uA J gave 0.185-0.197 LSB; 6.7 pF of hold capacitance gave 0.127-0.136 LSB with settling up to 186 ns at tt
(th_loop, th_track at tt, slow and fs, 1.62 V, 85 C). None reaches 0.1 LSB; the design kept 4/1 um, 2 uA,
10 uA and 5 pF, and the budget stays open at its best figure. (Since the headroom work below: a 4/1.5 um
mirror and a second vbn decoupling unit, 0.117-0.137 LSB rms over the crossings.)

**Headroom.** The figures and the attempts are in "Track-and-hold headroom" below: the J stacks now keep
100 mV above V_DSsat, the memory and its cascode in track cannot in this cell.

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
(sourcing) under 51.2 uA with the sizing above; see "Comparator budgets at the crossings" below (91 and 114 mV
since).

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
the budget by 3 ns at fast. The remaining tail comes from dump, not from the gate lines n0-n7 (dac_settle at
fast, extracted, nominal, with the four reference units drawn: 58.6 ns, against 25.8 ns on the schematic). At code
255 no bit is dumped, the dump device carries no current and dump creeps up; its track lies between those of c0
and c1, 16 fF from each, and with both bits on x that charge reaches x. Scratch runs of the same extracted netlist
at fast: without dump's coupling capacitors 16.6 ns, without those of the gate lines and stage-1 drains 69.7 ns.
A scratch layout with dump's track below vdda, away from the switches' sources, gave 32.6 tt, 26.6 slow and
40.6 fast ns (dump keeps 6.9 fF to c0, along the stubs of bit 0's switch); it is not drawn yet.

**A threshold gradient moved the 127 to 128 step by 0.083 LSB at 1 mV/mm** (gradient at tt, nominal, schematic
with each MOS device's threshold offset by its drawn position, on the drawing of 96a78cd; the row allows 0.05 LSB).
The step moved by +0.0835 LSB at +1 mV/mm along x, -0.0831 LSB at -1 mV/mm, and +-0.0053 LSB along y. Bit 7's
current alone moved by 17.0 nA (0.085 LSB) at +1 mV/mm along x, and bits 0-6 together by 0.11 nA, so the error was
bit 7's. Cause: stage 2 of bit 7 was drawn in two rows, unrotated, so the drain halves of its output units, which
carry most of a series unit's threshold sensitivity, centred away from its diode's drain half along x (Design
review of the ambsar plan, finding W1). Fix: the compact drawing (below) splits every diode into two units and
draws each bit point-symmetric; the same run gives 3.8e-05 LSB.

### Extraction

**The gate-line loop gains margin on the layout.** dac_loop, pm_deg: schematic 48.2 tt, 49.9 slow, 47.4 fast;
extracted 50.9, 52.1, 50.6 deg. The wiring on itr lowers the unity-gain frequency from 133-137 kHz to 118-123 kHz.

**The same seeds give other draws on the extracted netlist.** Magic lists the fingers as devices of their own,
keeps the dummies and orders devices by place, so the mismatch draws of dnl differ from the schematic's and move
with the floor plan (dnl at tt, 4 draws: schematic 0.16-0.35 LSB, extracted 0.09-0.37 LSB). The two views are
compared by their spread, not draw by draw.

## The compact DAC drawing

The DAC was redrawn from 723.6 x 363.5 um (0.263 mm2) to 519.5 x 198.3 um (0.103 mm2; `make layout`, row
dac_area). Every band of devices carries its own metal2 tracks over its devices and runs them to metal3 trunks at
its right; the metal3 channels between rows are gone, and the MIM units sit over the stage-1 array. Stage 2 is
point-symmetric bit by bit, each diode split into two units; the stage-1 cascodes sit in their units' sites, each
on a source node of its own. The layout script prints each bit's centroids: every bit's output drain halves,
output source halves, diode drain halves and diode source halves share one point to 0.01 um.

**Wiring on the new drawing** (capacitance extraction of ambsar_dac, signoff run of ambsar_dac.toml at 2c76713,
against the CI run of a0f7ab4; fF, each net's sum of wiring capacitors): all nets 13423 (was 20650); x 46 (39);
dump 64 (51); g1 2269 (1995); itr 483 (312); vcasn 1196 (1129); vcp 845 (192); c0-c7 34-54 (35-42); o0-o7 78-285
(63-256); d0-d7 55-188 (54-144); n0-n7 222-1429 (195-736). The stage-1 cascodes' drains, the gate lines n0-n7, and
vcp now run along every row of the stage-1 array, which doubles their wiring; against the gate lines' 5-60 pF of
gate capacitance this moved trim_settle from 4.71-5.88 us to 4.75-5.92 us (signoff sim at slow, tt, fast,
extracted DAC, schematic unit mirror).

**Bit 4's ratio error was 0.11 LSB.** dac_bits at tt, extracted: ratio_err_lsb_b4 0.113 LSB, every other bit under
0.01 LSB. Cause: bit 4's diode units were 8 um wide and its output units 16 um; the kit's threshold moves with a
finger's width, so equal current densities did not give equal gate voltages. Fix: four 8 um output units, one
finger width with the diode's: 0.0009 LSB.

**A code step took 40-57 ns, then 78 ns at fast.** dac_settle, extracted, with cascodes of bits 0-3 and their
switches in two bands: 40.4 tt, 57.4 slow, 54.0 fast ns. Cause: the output node o0 of bit 0 dipped 32 mV when its
switch moved c0 by 0.33 V, through 10.8 fF of track between c0 and o0, and recovered through the 200 nA cascode
(o0 113 fF, about 20 ns); a scratch run saving o0, c0 and dump at fast showed it. Tracks were then given by class:
quiet nets (gate lines, cascode sources, diode drains) from the bottom of a band, switching nets from the top, and
the trunks ordered quiet nets, dump, vdda, switching nets, vss, x. The o0 dip fell to 3 mV, but with dump among the
switching nets the slowest step took 78.3 ns at fast: at code 255 dump carries no current and creeps up about
100 mV in 100 ns, and its tracks lay 13.3 fF from c3, 6.6 fF from x and 6.0 fF from c4. Fix: dump counts as a quiet
net (as on the first drawing, where it ran below vdda): 28.4 fast, 26.0 slow, 28.0 tt ns.

**Shared trunk columns cost 1.2 ns at fast.** Trunks whose spans do not meet sharing a column saved 7 of 59
columns (12.7 um of width), but took the 0 to 255 step at fast from 29.2 to 30.4 ns, over the 30 ns row. Fix: one
column a trunk. The slowest step stays 29.2 ns at fast (0 to 255), against 21.4 ns on the schematic at fast: the
drawing adds 8 ns there.

**The first script found no track for n1 over bits 0-2.** Over the 4.6 um units of bits 0-2 the band had eight
heights for nine nets, since a gate's track had to lie 0.3 um below its contact. Fix: a gate's track may run at its
contact's own height (a via on the contact).

**LVS counted the dummies.** The first run matched 40 nfets and 104 pfets too many, with their sources and drains on
the supply and their gates floating: the metal1 joining a dummy's gate contact to its stripes stopped short of the
stripe's end. Fix: the corner piece runs from the stripe's end to the far edge of the gate contact.

**Magic's DRC found a metal1 notch and two pads of one net 0.135 um apart.** A switch's gate stub was narrower than
its via pad, leaving a 0.09 um notch under the pad; a gate stub's pad beside its own net's stripe pad on the same
track left 0.135 um. Fix: stubs as wide as the pads, and pads of one track closer than 0.6 um joined. A via3 at a
trunk's end lacked metal3 beyond it; each such via has a pad of its own.

**The whole converter on the compact drawing** (CI run of 72da6c3, extracted DAC, the other blocks on their
schematics). Every row of the specification is met. The nominal draw now trims to word 17 at every corner (16
before): the gain error before trim at word 16 is 0.52 LSB at tt (0.16 before), with T255 0.07 uA lower, while
dac_bits gives the same full-scale current on both schematics (51.071 against 51.076 uA at tt) and 51.098 uA on the
extraction at x = 0.8 V; the cause in the converter is not found. With word 17 the drift to the corners follows the
word (see Gain after trim over the mismatch draws): gain_fast 0.63 LSB (0.02 before) and gain_all 0.63 LSB, both
within their limits. dnl gives 0.53 LSB at worst (slow, draw 21; 0.88 before on the first drawing's draws), so the
row keeps 41 % margin; the comparator row gives 51.98 ns at slow (47.0 before); sndr 46.46 dB at worst (slow, draw
9), 118 draws of 120 at 47 dB or more.

**The area aim of 0.08 mm2 is missed: 0.103 mm2.** Of 519.5 um of width, 41 um are 59 trunk columns; of the
height, the stage-1 array (13 x 11 sites of 36 x 6 um with its taps) takes 67 um and stage 2 with its cascodes,
switches and follower 125 um. The stage-2 bands hold 42,000 um2 of device outlines, dummies included, in 60,000 um2
(475 x 126 um; outlines summed from the GDS of 2c76713): each bit's two-row block
has a dummy half at each end of each row, bit 7's rows 2 and 3 have 43 um dummies each side to centre their output
unit, and the bands of bits 0-4 are 400-430 um wide against 475. Attempts: shared trunk columns (above), MIM rows
closer (done, 2.5 um). Not tried: stage-2 blocks repacked across bands of unequal height, the stage-1 taps shared
between rows.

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

**The comparator's planted fault stopped applying.** After the bound follower was widened and the replica's comment
rewritten, tests/faults/cmp_replica_to_vss.patch no longer matched its context lines, and the CI run on a clean clone
ended SIGNOFF FAIL (faults: patch exited with 1) although every row held. Fix: the patch made again against the
present netlist (the same one-node slip), checked on a copy: the loops row misses with it, 33.7-40.1 deg at tt,
slow and fast (sinking bound; cmp_loop and loops, schematic); the next CI run passed its faults check.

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
from those before the change (other devices draw other numbers), as they do between the DAC's two views. In the CI run that
followed, with the DAC's unit cascodes added since, the longest codes run took 11.0 minutes and ambsar.toml 155 CPU
minutes in all (doc/cpu.md), against 10.2 and 143 on the schematic before.

## DAC budgets at the crossings

Design notes on the DAC's MSB ratio, supply and headroom budgets at the crossings of process, supply and
temperature. Each entry gives the failure, its cause and the fix, with the bench, corner and view that showed
it. The crossings are named as in the sweep configuration (process, vdda, temperature).

### MSB ratio error at hot corners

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

### Supply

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

### Headroom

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

The stage-1 cascode column above holds the reference cascode too (its 36 and 88 mV at fs and 85 C).

**Measured by a deck of its own.** dac_headroom (run with --schematic: it reads each device's operating point by
name, which an extracted netlist renumbers) sets the conditions above with dac_bits' stand-ins and prints, for
each kind of device, the least margin in mV (margin_KIND_mv) and, on the line after it, the device and
condition that gave it; margin_worst_mv is the least of all. The kinds: stage-1 unit (the reference unit and
the 87 bit units, judged by the drain half), stage-1 cascode (the 87 bit cascodes), reference cascode, stage-2
unit (diode and output units, drain half), stage-2 output cascode, stage-2 diode cascode, follower, follower
sink, dump device. It repeats the table above to the mV (fs_1v98_85: reference cascode 36.2 mV). No
configuration lists it yet; it runs from one that adds it as a bench beside the crossings' cases.

**Bit 4's output cascode 97.5 mV at ss_1v98_85, bit 0's stage-2 unit 97.7 mV at ff_1v98_m40** (dac_headroom,
schematic). Operating points at code 255, x at 0.55 V: at ss_1v98_85 bit 4's switch dropped 15.3 mV at
3.2 uA, against 11.0-12.6 mV for bits 5-7, so its cascode's drain sat lowest; at ff_1v98_m40 bit 0's 1 um
cascode has a higher threshold than the wider ones (0.704 V against 0.698 V at 2 um and 0.690 V at 8 um, the
narrow-width effect), and its 2 um unit a higher V_DSsat, so the unit kept 96.6 mV against 104.5 mV for bit 1.
The split between a stage-2 unit and its output cascode is set by vcasn, from outside the block: cascodes of a
lower current density give the unit more at -40 C but take as much from the cascode at 85 C, where bit 0's
cascode keeps 114 mV at ss_1v98_85. Fix: bit 4's switches 0.84 um, as bit 5's (its drop 7.7 mV), and bit 0's
stage-2 units 4 um wide at 200 nA (bit 1's unit), which lowers the unit's V_DSsat and leaves its cascode as it
was. The layout draws both (the cell keeps its size, 718.3 x 373.8 um).

Attempts on the four short cases, schematic (dac_headroom, dac_bits, dac_loop; dac_settle at tt and fast):

| attempt | reference cascode, fs_1v98_85 / fs_1v62_85 | bit 4's output cascode, ss_1v98_85 | stage-2 unit, ff_1v98_m40 | what else moved | kept |
|---|---|---|---|---|---|
| as before | 36.2 / 87.8 mV | 97.5 mV | 97.7 mV (bit 0) | - | - |
| 0. follower 80 um; 160 um (recorded before) | 65 mV; 93 mV (fs_1v98_85) | - | - | loop 47.9 deg at ff_1v62_85, 46.8 deg at tt_passives_low (160 um) | no |
| 1. follower in a p-well of its own, body on its source (g1) | 165.3 / 169.5 mV | 97.5 mV | 97.7 mV | gate-line loop 38.8 deg at tt_passives_low, 39.6 at ff_1v62_85, 40.6 at fs_1v62_85, 41.6 at tt, 40.8 at fast, 43.2 at slow (45.4-50.0 before) | no: loop under 45 deg |
| 2. as 1, itr capacitor 30 x 30 um (1.8 pF, 1.35 pF before) | 165.3 / 169.5 mV | 97.5 mV | 97.7 mV | loop 45.3 deg at tt_passives_low, 46.1 at ff_1v62_85, 47.0 at fs_1v62_85, 48.2 at tt, 47.4 at fast; trim_settle_us 10.26 at tt with 3 added (attempt 4; 3 alone leaves it at 8.85 us; budget 10 us) | no: trim settling |
| 2b. as 1, itr capacitor 28 x 28 um (1.6 pF) | as 1 | - | - | loop 42.2 deg at tt_passives_low | no: loop under 45 deg |
| 3. bit 4's switches 0.84 um, bit 0's stage-2 units 4 um | 36.2 / 87.8 mV | 100.0 mV (bit 5's cascode the least: 100.01 mV) | 104.2 mV (bit 2's unit the least) | ratio_err_lsb_b7 0.0060 at tt, 0.0082 at ss_1v98_85 (0.0024 and 0.0011 before); loop, superposition, idd_code0 unchanged | yes, drawn |
| 4. 3 with 2 | 165.3 / 169.5 mV | 99.997 mV (bit 5's cascode) | 104.3 mV | loop as 2; ratio_err_lsb_b7 as 3; settle_ns 27.27 ns, trim_settle_us 10.26 at tt | no: trim settling |

The follower in its own well loses its body effect, so itr sits 50 mV (slow) to 133 mV (fs_1v98_85) lower for the
same gate line (v_itr, dac_loop), and the reference cascode gains as much. The follower's output conductance is
then its gm alone (no gmb), the pole at the gate line falls, and the loop loses 6-7 deg. More capacitance on itr
lowers the loop's unity-gain frequency and wins the margin back at 1.8 pF, not at 1.6 pF, but the gate line then
takes 10.26 us to settle to 0.04 % after a trim step, over its 10 us budget. Attempt 4 met the headroom budget on
the schematic at every case but one, which it missed by 3 uV (99.997 mV, bit 5's output cascode at ss_1v98_85), and
fails the trim settling; it was not drawn. Drawn, the follower would need a p-well over deep n-well, with an n-well
ring on vdda and a p-tap on g1, cut out of the vss tap strips of the bottom row.

After (attempt 3, drawn), least margin in mV of each kind over the cases; worst device of all in brackets:

| case | stage-1 unit | stage-1 cascode | reference cascode | stage-2 unit | stage-2 output cascode | worst before | worst after |
|---|---|---|---|---|---|---|---|
| tt | 203 | 599 | 271 | 127 | 172 | 122 (bit 0's unit) | 127 (bit 1's unit) |
| slow | 161 | 466 | 405 | 135 | 203 | 119 (bit 0's unit) | 135 (bit 1's unit) |
| fast | 248 | 729 | 138 | 113 | 149 | 113 (bit 1's unit) | 113 (bit 1's unit) |
| ff_1v62_85 | 250 | 373 | 191 | 113 | 145 | 113 (bit 1's unit) | 113 (bit 1's unit) |
| ff_1v98_m40 | 298 | 715 | 225 | 104 | 251 | 98 (bit 0's unit) | 104 (bit 2's unit) |
| ss_1v98_85 | 111 | 838 | 266 | 149 | 100 | 97 (bit 4's cascode) | 100.01 (bit 5's cascode) |
| sf_1v62_m40 | 150 | 525 | 505 | 111 | 240 | 104 (bit 0's unit) | 111 (bit 2's unit) |
| sf_1v62_85 | 101 | 540 | 419 | 122 | 133 | 101 (reference unit) | 101 (reference unit) |
| sf_1v98_85 | 101 | 896 | 365 | 122 | 138 | 101 (reference unit) | 101 (reference unit) |
| fs_1v62_m40 | 313 | 294 | 173 | 127 | 212 | 112 (bit 0's unit) | 127 (bit 1's unit) |
| fs_1v62_85 | 260 | 309 | 88 | 139 | 104 | 88 (reference cascode) | 88 (reference cascode) |
| fs_1v98_85 | 256 | 666 | 36 | 138 | 113 | 36 (reference cascode) | 36 (reference cascode) |
| tt_vdda_low | 203 | 421 | 299 | 127 | 168 | 122 (bit 0's unit) | 127 (bit 1's unit) |
| tt_vddd_low | 203 | 777 | 245 | 127 | 173 | 122 (bit 0's unit) | 127 (bit 1's unit) |

tt_passives_high and tt_passives_low give the figures of tt. The diode cascodes keep 194 mV or more (265 before;
bit 0's 4 um diode unit needs less gate voltage, so its cascode's drain, the gate line n0, sits lower), the
follower 1069 mV, its sink 231 mV and the dump device 196 mV or more in every case.

Other figures of attempt 3, schematic, before / after: ratio_err_lsb_b7 (dac_bits) 0.0024 / 0.0060 at tt, 0.0011 /
0.0064 at slow, 0.0039 / 0.0065 at fast, 0.0040 / 0.0067 at ff_1v98_m40, 0.0011 / 0.0082 at ss_1v98_85, 0.0020 /
0.0058 at fs_1v62_85, 0.0016 / 0.0050 at fs_1v98_85 (budget 0.1 LSB); superposition under 4e-8 LSB and idd_code0
(71.26-72.39 uA) unchanged at those cases; pm_deg_gline (dac_loop) unchanged to 0.01 deg, least 45.42 deg at
tt_passives_low with a DC gain of 1413 (minimum 100); settle_ns (dac_settle) 27.04 / 27.27 ns at tt and 25.76 /
25.84 ns at fast, trim_settle_us 8.85 / 8.85 us at tt and 8.74 / 8.74 us at fast. Extracted (signoff on the DAC's
own configuration: DRC, LVS, extraction and the msb_ratio row, SIGNOFF PASS): ratio_err_lsb_b7 0.0059 at tt, 0.0068
at slow, 0.0057 at fast (0.0022, 0.0015, 0.0031 before); dac_settle settle_ns 48.66 ns at tt, 41.11 ns at slow,
58.30 ns at fast (48.6, 41.1 and 58.3 ns before), trim_settle_us 8.87 us at slow, 9.47 us at tt and 9.38 us at
fast.

Still open: the reference cascode at fs and 85 C, 36.2 mV at 1.98 V and 87.8 mV at 1.62 V (dac_headroom,
schematic, as drawn), after three recorded attempts at the follower's V_GS: its width (93 mV at 160 um, loop
46.8 deg), its own well (165.3 mV, loop 38.8 deg) and its own well with 1.6 or 1.8 pF on itr (loop 42.2 deg, or
trim settling 10.26 us). The best figure that keeps the loop and the trim settling is the drawn one. What is
left: more follower current with its own well (the supply budget is already missed, 71.3-72.4 uA against
70 uA), or less capacitance on the gate line for the same pole. Not run for attempts 1, 2 and 4: the unit
mirror's output stack with itr 50-133 mV lower (these benches hold itr with a stand-in), and any bench on an
extraction.

## Track-and-hold headroom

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

### J stacks under vcasn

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

### Memory and cascode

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

### The cell at the crossings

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

## Comparator budgets at the crossings

Entries in the manner of the design notes: each is a budget of the comparator's row in the plan (ambsar
architecture, "Blocks, ports, budgets") that was missed at a crossing, with what sets it, what was tried and the
fix. Figures come from the schematic (the comparator is not drawn), from the benches named, at the corner named;
the corners are those of the crossings sweep (Crossings, "Cases"). Follower and replica sizes are W in um at
L = 0.35 um.

### Settled excursion of x under 51.2 uA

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

### V_M in x's window at 1.62 V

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

## Gain after trim over the mismatch draws

**Draws that trim far from word 16 drift past the stretch limit.** `make fullscale-draws` (40 draws at slow and at
fast, extracted DAC, schematic of the other blocks; doc/mismatch.md) meets the 40-draw row of 2 LSB (worst
1.52 LSB at slow, 1.10 LSB at fast, both draw 1, trim word 22), but four draws are over the 1 LSB of the stretch
row gain_all, which the configuration judges on the nominal draw only (0.45 LSB): at slow draws 1, 30 and 15
(1.52, 1.34 and 1.05 LSB), at fast draw 1 (1.10 LSB). Cause, from the same runs: every draw lands within
0.54 LSB at the trim point (ss or ff at 1.8 V, 27 C), and the error comes from the move of T255 between the
trim point and the corner, which follows the trim word: a straight-line fit over the 40 draws gives
-0.21 LSB a word at slow (r = -0.97) and +0.14 LSB a word at fast (r = 0.98), with -0.36 and +0.34 LSB at
word 16. The trim cancels the mirrors' threshold mismatch at 27 C, but a threshold error makes a current error
in proportion to gm/I, which in strong inversion goes as the square root of the mobility, about T^-0.75: up
21 % from 27 C to -40 C and down 12 % to 85 C, close to the slopes measured (one word is one LSB of trimmed
error). A draw that needs six words more than nominal therefore moves about 1.2 LSB more than nominal over
temperature. Not mended: the stretch row holds at every corner on the nominal draw, and meeting it on every draw
asks for about 1.6 times less current mismatch in the unit mirror and DAC (more area), or a lower gm/I (less
headroom, already short at fs and 85 C; see the DAC and track-and-hold budgets). Listed on the pending list
(gain_all_draws); no attempt made.

**Mended by a quieter, better matched shared path.** The shared path's current error, which the trim cancels at
27 C only, came from the unit mirror's base units (15 devices of 2/8 um at 12.5 nA, gm/I 23.6: about 0.5 % of itr
rms), the single stage-1 reference unit (about 0.4 %) and the split path, about 2.5 words rms together. With itr
at 800 nA into four reference units, unit-mirror units of three 1/20 um devices in series at 50 nA (gm/I 10.7, an
estimated 0.12 % for the base) and the split mirror at 50 nA (see The DAC's shared path, below), the drift from the
trim point is smaller on every draw and its spread over the draws with it. `make fullscale-draws` (40 draws at
slow and at fast, extracted DAC, the other blocks on their schematics; doc/mismatch.md): worst gain error after
trim 0.77 LSB at slow (draws 19 and 29) and 0.87 LSB at fast (draw 29, of which 0.49 LSB is the residual at the
trim point), every draw within the stretch row's 1 LSB; trim words 14-18 at both corners, against 12-22 before.
The draws row gain_all_draws (mismatch/draws.toml) holds that limit in the make target.

**A draw on the compact drawing failed before trim.** The first `make fullscale-draws` on the compact DAC (drawing
of 2c76713, stopped after 24 draws at slow) lost draw 1 at slow: "the transition lies below 5.04e-05". The bench
searched the gain before trim, at word 16, over the same +-3 LSB as after trim, and that draw's 255th transition
lay more than 3 LSB below the ideal (draw 15 had 2.70 LSB and trimmed to word 19). The draws of the extracted
netlist follow its device order, so the compact drawing brought a new set of draws. Fix: the search before trim
spans the trim's reach, +-16 LSB, in 10 steps (tests/test_bench.py); the draws were run again from the start.

**One draw of 80 is 0.008 LSB over the stretch limit on the compact drawing.** `make fullscale-draws` on the
drawing of 2c76713 (extracted DAC, the other blocks on their schematics; doc/mismatch.md): worst 1.0078 LSB at
slow (draw 1) and 0.586 LSB at fast (draw 15), every other draw within 0.82 LSB; the 2 LSB row is met everywhere.
Draw 1 trims to word 19 (3.23 LSB before trim, 0.30 LSB at the trim point), and its T255 moves by 0.70 LSB between
the trim point and the corner (50.939 to 50.798 uA); a draw's move follows its trim word (above). The compact drawing's draws are a
new set (the extraction's device order changed): trim words 15-19 at both corners, two draws at 19 at each, against
14-18 before. Not mended; listed on the pending list (gain_all_draws).

**make fullscale-draws stopped after the slow corner.** The second run's slow corner missed gain_all_draws on one
draw, signoff sim returned 1, and make did not start the fast corner. Fix: the target runs both corners and fails at
the end if either missed a row; codes-draws likewise.

## The DAC's shared path: trim settling, noise and gain over the draws

Figures in this section come from the schematic unless an entry names the extracted DAC. The circuit before the
change is that of commit 9c960e7: itr of 200 nA into one stage-1 reference unit, a unit mirror of 2/8 um devices
at 12.5 nA, a follower at 2.1 uA.

**A trim write took 10-11 us to settle, with 0.7 LSB of overshoot.** trim_settle gave 10.3 us at tt. A scratch run
of the same deck that probed the internal nodes showed three parts. The gate-line loop (dac_loop at tt: 133 kHz,
48 deg) overshot by 0.7 LSB about 5 us after the write and rang. The trim bits' drains swung by 0.18 V at each
write, since nd carried only the unused bits (0.38 V) while ns carried itr (0.21 V); the swing kicked the split
mirror's gate line gs by 0.3 mV through the overlap capacitance, and its 12.5 nA diode restored it with a time
constant of about 10 us (a 0.18 LSB tail). Last, each stage-2 gate line settles with the C/gm of its diode,
about 1 us. Fix: nd carries a standing 800 nA through a cascode of ns's density, so the two sit within 27 mV and
gs no longer moves; the split mirror runs at four times the current; the loop has four reference units (four
times the transconductance), 3.4 pF on itr and a follower at 14 uA, whose gate-line pole then sits above the
loop. dac_loop: 257-264 kHz and 60-66 deg at tt, slow and fast; trim_settle 4.7, 5.3 and 5.8 us at slow, tt and
fast. The trim search now waits 7.5 us after a write.

**5 us at fast is missed by 0.8 us; the stage-2 gate lines set the floor.** Three attempts on the loop, each with
trim_settle at tt and fast: the follower at 10, 14 and 20 uA with 1.7 and 3.4 pF on itr (5.4-5.9 us at fast);
0.4 to 1.1 pF on itr at 10-20 uA (0.4 pF rings, 30 us and more; 0.8 and 1.1 pF give 5.5-5.7 us at fast); 3.4 to
8.5 pF on itr at 14 uA (5.9 to 7.8 us at fast). With the stage-1 loop that fast, the last 0.2 LSB decays with
about 1 us, the time constant of the stage-2 mirrors: bit 7's gate line carries 79 pF of five stacked units on a
diode of about 45 uS (operating point at tt). At a given gate area a unit's C/gm scales with its length, and its
current mismatch inversely with it, so the stage-2 mirrors cannot be made faster without giving up DNL margin.
A scratch run of trim_settle at fast with every stage-2 unit a single 20 um device instead of two in series gave
3.1 us, which confirms the floor; it would raise the stage-2 units' current mismatch by about 1.7 times, so the
stage-2 mirrors were not changed. The CI run of a0f7ab4 (extracted DAC) gives 4.71, 5.33 and 5.88 us at slow, tt
and fast. Listed on the pending list (trim_settle_5us).

**The faster follower took the reference cascodes into triode at fs, 1.98 V, 85 C.** The follower at 14 uA
instead of 2.1 uA raises itr by its larger V_GS, about 70 mV, so the reference cascodes' margin above V_DSsat fell
from 36 to -40 mV at fs, 1.98 V, 85 C and from 88 to 7 mV at fs, 1.62 V, 85 C (dac_headroom at the crossings,
schematic). The full-scale current at fs, 1.98 V, 85 C moves by 0.17 LSB against fs, 1.62 V, 85 C (dac_bits,
schematic), and codes_crossings stays at 1 LSB there (CI run of a0f7ab4). Not mended: a wider follower or less
current would return part of it at the cost of the loop's margin; it stays in the block budgets on the pending list.

**The dnl row's margin fell to 2 % on new draws.** The CI run of a0f7ab4 gives 0.88 LSB at slow on draw 22 (0.75
at tt and 0.68 at fast on the same draw), where the run of 9c960e7 gave 0.60 LSB at worst. The matched devices of
the DAC did not change, but the array gained three units, and the draws follow the netlist's order (design review,
R10), so the 40 draws are new ones. Draw 22's bit 7 is 0.7 % strong against bits 0-6 together (0.88 LSB on the
127 to 128 step); every other draw stays at 0.60 LSB or less, and the rms of the worst step over the 40 draws at
slow is 0.33 LSB against 0.27 for the old draws with the same deck. Not mended: the 30 % margin asked of a change of device sizes
needs less mismatch on the MSB step, that is more stage-1 or stage-2 area, which belongs with the DAC's compact
redraw. It was listed on the pending list (dnl_margin). On the compact drawing's draws the worst is 0.53 LSB (CI run of 72da6c3), within the aim, and the row left the list.

**CPU of the sign-off run 127.8 CPU-min, against an aim of 120.** The trim search's wait went from 20 to 7.5 us;
codes fell from 53.3 to 36.0 CPU-min, fullscale from 21.0 to 20.3 (its bisections, not its waits, take the time),
and the whole from 151.4 (doc/cpu.md, CI runs of 0d828f1 and a0f7ab4). Of one dnl run, a third is ngspice reading
the kit's models (scratch timing at slow: 10.8 of 31 s on a loaded machine), and the model bench reads them twice a
run. Listed on the pending list (cpu_120). Measured since (CPU table, Where the time goes): reading the whole netlist
is 1.5 s of a dnl run of 6 to 7 s at tt (draw 1, extracted DAC), and the model bench's second reading of the kit's
models 0.35 s; the time goes to the operating points, which each converge by gmin stepping, and to the converter's
frames. The changes in the CPU table (Changes measured) leave every figure as it was but trim_settle's, which moves
by at most 16 ns, within its own numerical error; they cut the benches that carry them by 5 to 55 %, and scaled from
those runs the sign-off run would take about 112 CPU-min, which a CI run has yet to show.

**The DAC's current noise was 0.23 LSB rms at full scale, most of it from the unit mirror.** dac_noise
(benches/dac_noise.sp: .noise of the unit mirror and DAC at word 16, every bit into x, 100 Hz to 4 MHz, an
estimate since ngspice has no periodic noise analysis; the share of each group of devices is its part of the
noise power) at tt:

| group | before (9c960e7) | after |
|---|---|---|
| unit mirror, base units (xo) | 34.2 nA, 57 % | 11.2 nA, 29 % |
| DAC reference unit(s) (xr0) | 16.7 nA, 14 % | 8.8 nA, 18 % |
| unit mirror, reference units (xr) | 11.4 nA, 6 % | 5.8 nA, 8 % |
| follower and its sink bias (xf, xfs, xsn, xsm, xpb, xpbd) | 13.9 nA, 10 % | 7.3 nA, 12 % |
| split mirror (xf, xpf, xps, xsd, xt) | 10.8 nA, 6 % | 6.1 nA, 9 % |
| unit mirror's bias lines | 8.3 nA, 3 % | 4.0 nA, 4 % |
| every other device, mostly the bits' own units | 9.2 nA, 4 % | 9.3 nA, 20 % |
| total | 45.2 nA, 0.226 LSB | 20.7 nA, 0.103 LSB |

The figures before the change come from the same analysis on the circuit of 9c960e7 with the device summary
summed by hand (a scratch deck, not committed; its groups are this deck's). The base units ran at 187.5 nA in
15 devices of 2/8 um, deep in weak inversion (gm/I 23.6), and their noise reached x 256 times over. Fix: the
noise was cut where it starts, not filtered, since a slower loop lengthens the trim settling: itr at 800 nA
into four reference units, and units of three 1/20 um devices in series at 50 nA (gm/I 10.7), which lowers the
base units' relative noise density by the product of the two; a 3.4 pF MIM capacitor on the follower sink's
diode node, whose noise reached x through the gate line above the loop's bandwidth. The model's noise at tt,
nominal draw, is then 0.200 LSB rms (held 0.171, DAC 0.103; model bench, schematic DAC, signoff sim), and 0.199
LSB (DAC 0.102) in the CI run of a0f7ab4 on the extracted DAC, against the plan's 0.2 LSB. The loop's bandwidth
hardly matters any more: 5.1 to 10.2 pF on itr changed the DAC's noise by 3 % at most (the same .noise
analysis on scratch copies at tt), since the stage-2 gate lines low-pass the shared path's noise at about the same
frequency.

## Power-up

**The full-scale current needs about 80 us after the supply comes up.** powerup at tt (extracted DAC, unit
mirror on its schematic; vdda and the reference ramped from zero in 10 us, word 16, every bit to x) gives 79.1 us
from the end of the ramp to within 0.5 LSB of the final 51.05 uA, and 98.3 us to within 0.05 LSB. Cause, from a
scratch run of the same deck that probed the unit mirror's nodes: the gate line gs of the mirror that splits one
unit current in sixteenths for the trim bits charges from its 12.5 nA diode and reaches its 0.36 V only about
90 us after the ramp. Until then the word's share of itr is missing, one unit of sixteen at word 16, and the
full-scale current sits near 47.8 uA, 6 % low. Four microseconds after the ramp the current also overshoots, to
about 155 uA. Not mended: the specification sets no power-up time, and the datasheet gives the figure; a start-up
current into gs is the likely fix and has not been tried.

**Shorter with the split mirror at 50 nA.** With the split mirror's diode at four times the current (see The DAC's
shared path), powerup at tt (schematic, signoff sim) gives 29 us to within 0.5 LSB and 38 us to within 0.05 LSB.
The follower sink's diode node, now filtered by 3.4 pF, charges from about 0.2 uA and is the next slowest. The plan
asks for under 10 us; a start-up current has not been tried (pending list, powerup).
The figures above were taken under trapezoidal integration, whose step-to-step ringing of i(vx) the bands read
(Tools); under gear integration, on 1e8b2d8, powerup gives 28.7 us to within 0.5 LSB and 33.6 us to within
0.05 LSB at tt (27.0 and 32.6 us at fast, 30.6 and 34.7 us at slow; signoff sim, extracted DAC).

## Model and its parameter extraction

**The DAC's output conductance sank current of its own.** The model bench's track-and-hold and comparator deck
first put the DAC's admittance at x (from an AC point of the dnl deck) as a resistor to ground, which sank
V(x)/R, about 0.58 LSB at tt, as if it were signal: every decision at +0.36 LSB of net current came out 0. Cause:
the conductance is a small-signal figure about the DAC's operating point, whose current is already in the bit
currents. Fix: the resistor returns to a source at half the supply, where the dnl deck holds x while it measures
the bits; decisions then follow the net current's sign at tt (model bench, tt, extracted DAC).

**Phase sources at zero in the operating point.** The same deck's phases and input are PWL sources altered from
Python; ngspice's operating point took their dc value (0) instead of the waveform's start, so the noise analysis
ran with the track-and-hold neither tracking nor holding. Fix: each source's dc value is set with its waveform.

**The DAC's .noise ended ngspice without a message.** With vdda, which has no AC value, as the analysis's input
source, the dnl deck's added .noise made ngspice exit with status 1 and no error line. Fix: vx, with an AC
magnitude, is the input source; the output noise does not depend on it.

**Decision times could not be fitted at slow.** The first extraction reversed the net current at reset release
and took overdrives about zero: at slow no overdrive under 0.5 LSB resolved within the half clock, and about zero
the decisions were dominated by the threshold, leaving fewer than two points a sign. Cause: the comparator settles
toward its answer during reset (the reset switch is long), so a reversal at release measures the worst case, not
the converter's, whose DAC switches at the rising edge; and the threshold had not been found first. Fix: the
threshold is bisected first, then eight decisions at 2, 0.5, 0.1 and 0.03 LSB about it with alternating signs,
each held from the rising edge as the DAC's current is. A decision made in reset gives a negative time, which the
model takes as an answer at release (model bench at tt, slow and fast).

**A comparator model with a reset level did not describe this comparator.** The first core model set cmp to a
fixed level at each release. In the transistor circuit the output moves toward the new answer during reset, and
below about 0.01 LSB at tt the answer is erratic. An answer that is not ready at the sampling edge reaches the
register as the last level the input bridge passed (the Verilator shim ignores an unknown input), so the model
leaves cmp where the last decision put it.

**The model's trim word was not the converter's.** The DAC deck searched its word at the row's supply and
temperature, while the converter searches at 1.8 V and 27 C and holds the word at the row, so the model never
saw the gain drift between the two: at slow, draw 1 took word 24 against the converter's 22, and draw 40 took 11,
below the converter's 12-22. Fix: the deck (the dnl deck's body) searches at 1.8 V and 27 C, resets to the row's
temperature and measures at the row's supply, keeping its draw; the model bench checks the log's analysis
temperatures. At slow the 40 draws then took words 12-22 (draw 1 22, draw 40 12) and gave 46.01-46.72 dB
(model bench, slow, 40 draws, extracted DAC).

## Supplies apart

**The track-and-hold's PMOS switches conducted with vddd below vdda.** At ff, 85 C with vdda 1.98 V and vddd
1.62 V the converter read codes 6, 21 and 37 for 0.5, 17.5 and 34.5 LSB, 6 LSB off against the 2 LSB row
(codes_split_supplies at ff_1v98_vddd_1v62_85, signoff sim on d3f30c0, extracted DAC, trim word 17), and code 31 for
0.5 LSB at fs with the same supplies and temperature (schematic, a scratch configuration on the crossings sweep's
cells). At ss, -40 C with vdda 1.62 V and vddd 1.98 V it read every code right. Cause: the PMOS halves of the gate,
track, hold and dump switches (lvt, in vdda's well) took their gates from ambsar_drv on vddd. Off, their gate sat
at 1.62 V while the hold node and the input side sit near 1.67 V at low input, and at fast and hot they leak: a
scratch operating point of the gate switch on its schematic at ff, 85 C (gate 1.62 V, hold node 1.67 V, drain 1.2 V) passes 25.6 nA,
0.13 LSB, against 0.01 nA with its gate at 1.98 V. Every CI corner ties vddd to vdda, and `make crossings` held
the supplies apart only at tt and 27 C, where the leakage is small. Fix: the drivers level-shift trkl and rstl to
vdda (pull-downs from the input and its vddd complement, cross-coupled PMOS pull-ups) and make the track-and-hold's
phases and the comparator's reset on vdda from them. The DAC's bits stay on vddd, since their switches are NMOS.
After the fix (signoff sim on 66eb70c), codes_split_supplies gives 1 LSB at ff_1v98_vddd_1v62_85 (codes 237 and 254 for 238.5 and
255.5 LSB, as at fast) and 0 LSB at ss_1v62_vddd_1v98_m40 (extracted DAC), codes at fs with vdda 1.98 V and vddd 1.62 V give
1 LSB (schematic), and th_hold at ff_1v98_vddd_1v62_85 (schematic) holds 0.418 LSB above the input at 0.5 LSB (the
typical offset budget is 0.5).

**Two more vdda PMOS took vddd gates.** The comparator's reset switch has its PMOS half (lvt, 0.42/4 um) between
x and the first inverter's output y. With y at vdda during a decision, x at 1.0 V and the gate at 1.62 V it passes
49 nA, 0.24 LSB, into x at ff, 85 C, against 0.2 nA with the gate at 1.98 V (scratch operating point, schematic); rstn now
comes from the vdda side of the level shift. The unit mirror's trim-word inverters ran on vdda with the trim pins
at vddd levels, and each high bit drew 2.5 uA from vdda at ff, 85 C with vddd 1.62 V and vdda 1.98 V (iunit_trim
idd_ua at word 16, signoff sim on the schematic of d3f30c0 and of 66eb70c, 10.68 uA before and 8.23 uA after). They now run on vddd, the trim pins' own supply, so the unit
mirror has a vddd pin. No PMOS on vdda takes a vddd gate now; the DAC's switches and the trim steering are NMOS.

**The phases' timing after the level shift.** drv_edges (signoff sim on 66eb70c against d3f30c0, schematic) at tt, slow and fast gives the
gate switch's lead over the drain 2.29, 3.23 and 1.87 ns (2.38, 3.24 and 1.99 before), the hold's lead back to
track unchanged, the drain's overlap 0.15-0.17 ns as before and 2.0 uA of drivers' supply at tt (1.8 before). At
ff/85 C, sf/-40 C, sf/85 C and ss/-40 C with vdda 1.98 V and vddd 1.62 V, and at ss/-40 C the other way round,
the lead is 1.47-3.23 ns and the overlap 0.12-0.17 ns. The sample edge lags the clock by 0.16 ns more at tt and
0.30 ns more at slow. The comparator's flip points at codes 127 and 254 came out one and one and a half bisection
steps (1/32 LSB) higher at slow, and its slowest case, code 254 at 0.5 LSB below the flip point after an overdriven
cycle, took 66.3 ns against 52.0 (cmp at slow, signoff sim on d3f30c0 and 66eb70c, extracted DAC, before and after on the same extraction); why the
flip points moved has not been taken apart. codes at tt, slow and fast and fullscale at fast gave the figures of
the CI run before.

**The comparator's output still crosses the other way.** cmp swings on vdda into the register on vddd, so with
vdda below vddd its high level leaves the register's input PMOS up to 0.36 V of V_SG. The register sits behind
d_cosim's input bridge, which models thresholds only, so no run shows what that input draws or how its margin
moves; it is on the pending list (cmp_into_vddd).

## Tools

- In ngspice control blocks, a vector made after an analysis lives in that analysis's plot and is gone after the
  next one; vectors that must last are made before the first analysis (in the const plot). `>` inside `let` is
  output redirection (use gt).
- A transient stopped at a breakpoint while the event-driven logic is mid-step reports "too many iterations without
  convergence"; the breakpoint's own "condition met" line tells it apart from a real failure.
- A PWL source altered during a paused transient with a time point out of order only warns ("non-increasing PWL
  time points"), and the resumed transient then aborts with "breakpoint in the past".
- `signoff sim` takes `--samples 0` or 2 and more, not 1; draw 1 comes from `--samples 2`. Without `-j` it runs draws on
  several cores at once.
- `alter @SOURCE[pwl] = [ ... ]` refuses a long vector ("alter: too many args"; seen with about 3,300 time points) and
  leaves the source as it was, so a converter deck cannot build its clock as one PWL with gaps.
- The converter deck runs with `.option klu chgtol=1e-13`. KLU gave the same 3,778 time points as the default
  sparse solver on two frames of the whole macro, in 22 % less analysis time. chgtol 1e-13 halved the time points
  (1,964) and moved x by at most 0.4 mV; fullscale at tt and fast then gave the same 255th transitions at every
  step of its 0.05 LSB bisections (untrimmed, at the trim point, at the corner, and the model's) as the default
  did, in about 70 % of the time. chgtol 1e-12 (1,177 points) moved the 255th transitions at the trim point by up to
  0.09 LSB (fullscale at tt, slow and fast), so 1e-13 is kept. Its step cap went from a tenth of a clock to a quarter, with the same
  transitions at tt, slow and fast, in about 8 % less time.
- `.option bypass=1` cuts a third of the converter deck's time and breaks it: codes at tt gave code 31 for an input of
  0.5 LSB (CPU table, Candidates measured and left out).
- Every edge of a source, the clock's included, is a breakpoint, after which ngspice restarts the step at a tenth of
  its last value and doubles it back; a clock of 0.5 ns edges costs the converter deck about 32 time points a clock
  with nothing else moving. The converter stops the clock while a trim word settles in reset, by delaying its
  pulse (`alter @vclk[pulse]`), which no PWL of its length could do.
- Every `op` of the dnl deck starts from the junctions' voltages, fails its direct iteration and then converges by
  gmin stepping. With `.option noopiter` it goes to gmin stepping at once: the same printed figures to seven digits
  (draw 1 at tt, and in a bench run by hand) in two thirds of the analysis time. The model bench runs the same deck. The comparator bench keeps the default chgtol, since its flip points are bisected
  more finely; its step is capped at a hundredth of a clock instead of 0.5 ns (cmp at slow: 49.5 ns against
  49.7 ns, in 4.7 CPU-min against 12.4).
- No operating point of the dnl deck continues from another: run as a DC sweep, every level fell back to gmin
  stepping, even a fiftieth of a switch away from the one before, and the direct iteration does not converge from
  the junctions' voltages in 3,000 iterations. A fixed gmin ladder (`gminsteps=5`) halved the iterations on one draw,
  but 4, 6, 7 and 8 steps failed there, so the deck keeps the dynamic stepping.

- ngspice here is built with OpenMP and loads its devices on two threads unless `num_threads` is set. Thirteen of
  the sixteen bench decks did not set it (dnl, trim_settle, dac_bits, dac_settle and the loops' cmp and dac decks
  among them), so each of their runs took two cores of the eight that sign-off shares out one run a core, and the
  threads' order of summation moved figures from run to run: powerup at slow printed 95.95 us in one run and
  31.49 us in a rerun of the same deck (both on b74e904, extracted DAC). The CPU table, which reads each run's span, undercounted
  them. Every deck now sets `num_threads=1` first in its control section (tests/test_decks.py); the converter,
  comparator and model decks of the Python benches already did, and the gradient bench writes it in .spiceinit.
  On one thread the powerup deck at slow took 93 s of CPU against 146 s on two.
- Trapezoidal integration left the powerup bench's i(vx) alternating by +-0.2 to +-0.3 LSB from one 20 ns step to
  the next for the whole 190 us after the ramp (slow, b74e904), though its mean settles within 0.005 LSB by 39 us
  after the ramp; the 0.5 and 0.05 LSB bands then read a moment of that ringing, not the settling. The deck runs
  with `.option method=gear`, under which the current settles without ringing (slow, b74e904's deck, extracted DAC: within
  0.5 LSB 30.6 us after the ramp, within 0.05 LSB 34.7 us). trim_settle, the other bench that reads i(vx) against a small band, shows
  no ringing (at most 0.0002 LSB over 1 us at tt; the CI deck of b74e904, extracted DAC) and keeps trapezoidal integration.
