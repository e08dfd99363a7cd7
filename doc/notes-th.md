# Design notes: the crossings

Each entry is a failure met while closing the track-and-hold (ambsar_th) and the unit-current mirror
(ambsar_iunit) at the crossings of process, supply and temperature, with its cause and the fix. Figures come from the schematic (pre-layout) benches named in each
entry, at the corner named; crossings are written as process, vdda, temperature (vddd equal unless named).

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

## Unit-current mirror (ambsar_iunit)

**Trim step at the carry outside its budget over temperature.** Bits 0-3 came from one unit split in sixteenths
by a second mirror, bit 4 from a whole unit. The split's gain moves with temperature (about 0.977 of a unit at
-40 C, 1.016 at 85 C), and the step from word 15 to 16 is a whole unit less fifteen sixteenths of the split, so it
took all of that drift: iunit_trim gave 0.52 % at fs, 1.62 V, -40 C, 0.49 % at sf, 1.62 V, -40 C, 0.30 % at sf,
1.98 V, 85 C and 0.31 % at ss, 1.98 V, 85 C (budget 0.39 +- 0.08 %). Fix: bit 4 from sixteen more devices of the
split, so every bit scales with it and the split's drift only moves the trim span. iunit_trim: steps 0.377 to
0.402 % at tt, slow, fast and every crossing; span -6.05 to -6.29 % and +5.66 to +5.89 %.
