# Design notes: the DAC drawn and extracted

Entries in the manner of the design notes: each is a failure met while drawing or extracting ambsar_dac, with
its cause and fix, and the bench, corner and view that showed it. The layout is layout/ambsar_dac.tcl (Magic,
`make layout`), its plot doc/ambsar_dac_layout.png (`make layout-png`).

## Schematic

**The 100 x 100 um MIM on vcasn cannot be drawn.** Magic's cap_mim_m3_1 generator draws at most 30 x 30 um and,
asked for more, draws that size without an error. Fix: twelve 29 x 29 um units (20.4 pF against 20.1 pF), one
instance a unit in the schematic and in the layout.

**The loop bench broke the gate-line loop inside the cell.** An extracted netlist is flat, so a bench cannot reach
the follower's gate inside it. Fix: the follower's gate is a port, fg, tied to itr by the level above; dac_loop
breaks the loop between fg and itr outside the cell and runs on either view.

**dac_bits read headroom from device names.** The extracted netlist renumbers its devices, so `@m...[vdsat]` made
the bench fail on the layout. Fix: the bench prints the voltage across the MSB's stacks from node voltages
(vds_out_unit_min_v, vds_out_cascode_min_v), and the full-scale change over x's window stands for the headroom.

## Layout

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

## Extraction

**The gate-line loop gains margin on the layout.** dac_loop, pm_deg: schematic 48.2 tt, 49.9 slow, 47.4 fast;
extracted 50.9, 52.1, 50.6 deg. The wiring on itr lowers the unity-gain frequency from 133-137 kHz to 118-123 kHz.

**The same seeds give other draws on the extracted netlist.** Magic lists the fingers as devices of their own,
keeps the dummies and orders devices by place, so the mismatch draws of dnl differ from the schematic's and move
with the floor plan (dnl at tt, 4 draws: schematic 0.16-0.35 LSB, extracted 0.09-0.37 LSB). The two views are
compared by their spread, not draw by draw.
