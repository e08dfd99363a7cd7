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
The memory's headroom at full scale and the cascode's in track at zero input still fight at ff/1.62 V/85 C (short by
about 0.14 V): the cascode enters triode in track there, which gives 0.17 LSB of droop and 341 ns of settling at
fast at low inputs (open, on the pending list).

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

## Tools

- In ngspice control blocks, a vector made after an analysis lives in that analysis's plot and is gone after the
  next one; vectors that must last are made before the first analysis (in the const plot). `>` inside `let` is
  output redirection (use gt).
- A transient stopped at a breakpoint while the event-driven logic is mid-step reports "too many iterations without
  convergence"; the breakpoint's own "condition met" line tells it apart from a real failure.
