Design review table
===================

The plan was reviewed before design work and the first cut after it; each finding is named with the test or
run that shows it and what that run gave. Figures are from the schematic unless marked, and name their bench
and corner. The cases S1 and S2 come from a second reading of the plan and the specification, V1-V8 from the
review of the first cut, W1-W5 from the review of the drawn DAC, and X1 and X2 from the review of the model, the
logic's sign-off and the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 22 20 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - R1
     - An overdriven trial rails x; the DAC's stage-2 gate lines take a kick and the next decisions see a wrong MSB
     - high
     - x bounded by complementary followers from the first inverter back to x (ambsar_cmp)
     - excursion bench (codes at 128.5 and 136.5 LSB, x's excursion and the MSB gate line in each decision); cmp bench's overdriven cases
     - excursion at tt: codes 128 and 136, x within 11.5 mV of its reset level in every decision, the MSB gate line within 0.012 mV; cmp at slow: overdriven cases resolve in 3-25 ns. The comparator's own bound misses its 100 mV budget on 51 uA steps during reset (cmp_resolve x_peak_mv 146 tt, 245 slow)
   * - R2
     - Standard PMOS thresholds leave no headroom at ss, 1.62 V, -40 C
     - high
     - NMOS follower on the stage-1 gate line, lvt memory, lvt PMOS in the first inverter, lvt switches
     - dac_bits margin of the tightest device; T/H operating points; comparator V_M at sf and fs
     - dac_bits: 0.114-0.122 V at tt, slow, fast and ff/1.62 V/85 C. T/H (scratch operating points, not a committed bench): memory at full scale 0.10 V tt, 0.12 V slow, 0.085 V ff/1.62 V/85 C; its cascode in track at zero input is in triode at ff (-0.09 V): open. V_M 0.72-1.06 V over sf/fs at both ends. The stack-margin print at tt -40 C and fs -40 C for the whole core is not yet a bench
   * - R3
     - A gm/I rule can't meet the DNL budget; 40 draws at slow fail
     - high
     - matched units as series stacks of separate instances (stage 1: 2 x L 15 um, stage 2: 2 x L 20 um)
     - dnl bench, 40 draws at tt, slow and fast, printing each bit's current
     - worst DNL 0.41 tt, 0.47 slow, 0.37 fast (LSB, 40 draws each); mean 0.18, 0.21, 0.17
   * - R4
     - The comparator bench did not measure a half-LSB difference; vddd/2 timing ill-defined
     - medium
     - flip point by bisection, I* +- 0.5 LSB, bridge thresholds, failing value for a wrong or missing decision, overdriven cases
     - cmp bench (flip offsets flip_k_lsb, 12 resolve cases)
     - slow: resolve_ns 25.4 (row 200); flip points -0.89, -0.67, -0.27 LSB from (k + 0.5) LSB at word 16. The planted wrong-sense inverter is not built yet (pending)
   * - R5
     - The stage-1 gate line settles in tens of us; a trim search decides on the previous word
     - high
     - follower-buffered gate line; settle measured; two frames (5 us at 4 MHz) after each trim write
     - dac_settle as it then was (0.04 % settle after a 3 % trim step; that step is now trim_settle's, with the unit mirror); converter bench waits two frames
     - dac_settle: 8.9 us tt, 8.3 us slow, 8.8 us fast. The transient from a supply ramp is the powerup bench (not a row): 79.1 us at tt, 87.8 us at slow and 70.5 us at fast from a 10 us ramp to within 0.5 LSB of full scale (extracted DAC, unit mirror on its schematic); trim_settle, a row, gives 10.7-11.4 us after an 8-word step. The 16-24-16 sequence converting at 51.0 uA is not run
   * - R6
     - One clock of track at 8 MHz leaves about 2 LSB
     - medium
     - track spans c9 and c0
     - codes_800k, the first input (0.5 LSB) right after the 51.0 uA conversion
     - 1 LSB at tt (stretch row met). An earlier netlist, whose rstn was equal to rst, gave 9 LSB there
   * - R7
     - The nearer of the last two words misses the bracket
     - medium
     - the search ends at t_f; keep the nearer of t_f and t_f + 1 by a half-step probe
     - tests/test_trim.py: synthetic monotone T255(t), four end patterns, both orders of nearness, the review's own case
     - passes
   * - R8
     - The gain-error budget doesn't close
     - high
     - steps 0.39 +- 0.08 %, T255 change budget
     - fullscale prints residual_lsb at the trim point and t255 at the corner; make fullscale-draws (40 draws at slow and fast)
     - fullscale in the CI run (extracted DAC), nominal draw: gain error at the row 0.12-0.45 LSB over tt, slow and fast. make fullscale-draws (extracted DAC): worst gain error after trim 1.52 LSB at slow and 1.10 LSB at fast over 40 draws each (limit 2), residual at the trim point at most 0.54 LSB, trim words 12-22, none at the end of the range; four draws above the stretch 1 LSB are on the pending list
   * - R9
     - CI time 40-150 min as first planned
     - medium
     - DNL from bit currents (one op run a draw), trim in one transient, faults on short benches
     - the CPU table, from the CI run's logs
     - first cut: 24 min of wall time, 148 min of CPU on 8 cores; the CI run on a clean clone with the extracted DAC in ambsar.toml: 1609 s of wall time for all three configurations, 152 min of CPU for ambsar.toml's benches, longest run 12.4 min (cmp; doc/cpu.md). With the model (121 runs), the logic benches, the flow and the crossing and DAC rows added, and the converter's and dnl decks made cheaper (KLU, chgtol, step cap, noopiter; doc/design-notes.md, Tools), the CI run of commit 0d828f1 took 1894 s of wall time, 151 CPU-min for ambsar.toml's benches (longest run 9.7 min, codes), 10 for ambsar_crossings.toml's and 3 for ambsar_dac.toml's
   * - R10
     - The same 40 draws depend on instantiation order
     - medium
     - iunit and DAC first, identically, in dnl and model
     - bit currents of draw 1 in dnl and model: the model bench runs the dnl deck's own body (iunit, then the DAC) before its other blocks
     - draw 1 at tt (extracted DAC; dnl with --samples 2 against the model bench's draw 1): the same trim word (22) and bit currents to ten digits (i_b0 2.0170079480e-07 A, i_b7 2.5627584965e-05 A in both)
   * - R11
     - The track-to-hold drain step is unbudgeted
     - high
     - regulated cascode on the memory drain, J on the cascoded node
     - th_hold: output resistance over x's measured window, held minus tracked current
     - 39 Mohm tt, 56 slow, 31 fast; pedestal 0.030, 0.018, 0.135 LSB
   * - R12
     - The plan's current sum was wrong
     - low
     - recounted by Kirchhoff
     - supply row (codes at tt)
     - 165 uA at tt against the 400 uA row; 143-200 uA over the corners
   * - S1
     - The 16 code inputs missed every major transition, so a badly settled MSB passes
     - high
     - codes inputs at (k + 0.5) LSB with k = 0, 17, 34, 61, 66, 85, 102, 125, 130, 153, 170, 189, 194, 221, 238, 255
     - codes bench
     - a wrong early decision now moves a code by 3 LSB or more at 61.5, 66.5, 125.5, 130.5, 189.5 or 194.5
   * - S2
     - Nothing put the extracted DAC into the dnl and comparator rows
     - high
     - both rows instantiate the DAC netlist extracted in the same CI run once it is drawn, and fail if it is absent
     - dnl and cmp benches
     - every bench with the DAC in ambsar.toml simulates its capacitance extraction, made in the same run (the CI run's codes deck includes netlists/ambsar_dac.spice, not the schematic); once the unit mirror's parallel units became multipliers, a whole-macro run with the extraction takes as long as one with the schematic did. CI on a clean clone: dnl 0.60 LSB (slow, draw 26 of 40) and comparator 49.7 ns (slow), both met on the extracted DAC; ambsar_dac.toml SIGNOFF PASS
   * - V1
     - At fs and 85 C the booster's fixed set point (drain 0.26 V below vdda) asks for more V_SD than the lvt memory has at zero input; the booster rails and the T/H stops working (th_hold at fs, 1.62 V, 85 C: held minus Iin 18.7 LSB; codes 10, 25, 39 for 0.5, 17.5, 34.5 LSB)
     - high
     - the booster's sense device takes its gate from the memory's gate, so the drain set point follows the memory's own V_SG; memory 128/2 um, cascode 64/0.7 um, gate-switch PMOS 4/0.5 um, hold capacitor 5 pF
     - ambsar_crossings.toml rows on th_hold, th_track and th_loop at fs/1.62 V/85 C, fs/1.98 V/85 C and ff/1.62 V/85 C; make crossings (doc/crossings.md); codes once at fs/1.62 V/85 C and sf/1.62 V/-40 C
     - at the fix: th_hold at fs/1.62 V/85 C held minus Iin 0.40 LSB, at fs/1.98 V/85 C 0.48 LSB; codes err_lsb 1 at fs/1.62 V/85 C and at sf/1.62 V/-40 C (trim words 17). With the later headroom sizing (128/0.7 um cascode, 48/1 um sense device, lvt J cascodes; make crossings, schematic): held minus Iin 0.39 LSB at fs/1.62 V/85 C and 0.47 LSB at fs/1.98 V/85 C, output resistance at least 45.8 Mohm, droop at most 0.027 LSB, settling at most 186 ns over the crossings; codes err_lsb 0 at fs/1.62 V/85 C and at sf/1.62 V/-40 C (trim words 16; `signoff sim crossings/sweep.toml codes`, schematic). ambsar_crossings.toml: SIGNOFF PASS
   * - V2
     - The loops figure passed a dead loop: th_loop printed 73.8 deg at fs, 85 C while the booster's DC loop gain was 0.0006
     - medium
     - every loop deck prints each loop's margin, DC gain and least needed gain; the loops bench counts a loop below its minimum gain as no margin
     - tests/test_loops.py (a dead loop is the worst in either order; garbled and missing figures fail); loops bench; booster DC gain rows in ambsar_crossings.toml
     - loops at slow: each loop's margin and DC gain printed, worst 52.1 deg (DAC gate line, extracted); booster DC gain at least 150 over the crossings
   * - V3
     - The trim search decided two frames (5 us) after a write, against 8.3-8.9 us of DAC settling
     - medium
     - the converter waits 20 us after every write, with the register held in reset; the unit mirror's unused trim bits are steered to a dump so that a write does not kick its split mirror
     - trim_settle bench (unit mirror and DAC, 8-word steps both ways, to 0.05 LSB) and its row in ambsar.toml (at most 20 us, the wait)
     - trim_settle 8.5-10.3 us at tt, slow and fast (schematic), 10.7 us at slow with the extracted DAC; codes_800k at tt then trimmed to word 16 and gave 0 LSB (schematic)
   * - V4
     - The comparator's bound loop had 40 deg at sf, 1.62 V, -40 C
     - medium
     - first inverter at L = 2 um, replicas a third and a sixth of their followers, wider followers, triode pair split at a tap (later: PMOS follower 30 um, NMOS replica 4.8 um)
     - cmp_loop at every crossing (make crossings); row in ambsar_crossings.toml at sf/1.62 V/-40 C
     - at the fix: least bound margin 53.5 deg (sourcing, sf/1.62 V/-40 C). With the later 30 um PMOS follower for x's settled excursion (make crossings, schematic): least margin 49.6 deg (sinking bound, fs/1.62 V/85 C), 51.5 deg at sf/1.62 V/-40 C; DC loop gain at least 1.25 at every crossing
   * - V5
     - python/ambsar.egg-info/ was committed output of pip
     - low
     - removed and ignored
     - git ls-files
     - not tracked
   * - V6
     - The review table was not doc/design_review.rst
     - low
     - documents in doc/, this table in reStructuredText
     - this file
     - done
   * - V7
     - make test failed on a fresh machine (no pytest): only .ci/run made the virtual environment
     - medium
     - the Makefile makes build/venv itself (python3 -m venv, pip install -e ".[test]") for every target that needs it; .ci/run runs make all and make test as the README gives them
     - make test in a fresh clone with an empty HOME and a bare environment
     - 110 passed in the fresh clone
   * - V8
     - The DAC's 100 x 100 um MIM cannot be drawn as one device (Magic stops at 30 x 30 um and silently draws that size)
     - medium
     - the schematic lists twelve 29 x 29 um units and the layout draws them; the T/H's hold capacitor is four 25 x 25 um units
     - ambsar_dac.toml: LVS of the drawn DAC against its schematic
     - LVS match; SIGNOFF PASS on ambsar_dac.toml
   * - W1
     - Stage 2 of bit 7 and of bits 0-3 is not common-centroid where the threshold sensitivity lies (the drain halves of the series units); a gradient across the rows moves the 127 to 128 step, estimated 0.1 LSB at 1 mV/mm
     - medium
     - stage 2 redrawn point-symmetric bit by bit, every diode split into two units (bit 7 in four rows, the others in two), so that each bit's output drain halves, output source halves, diode drain halves and diode source halves share one centroid
     - the layout script prints each bit's four centroids (`make layout`); gradient bench (ambsar_gradient.toml, row gradient_step, at most 0.05 LSB, in CI): dac_bits with each MOS threshold offset by 1 mV/mm along +x, -x, +y and -y at its drawn position, the 127 to 128 step against zero gradient
     - centroids equal to 0.01 um for every bit; gradient at tt, nominal, schematic with the positions of the drawing of 2c76713: at most 3.8e-05 LSB (before the redraw, drawing of 96a78cd: 0.0835 LSB); closed
   * - W2
     - Gain after trim leaves more than 1 LSB over temperature for 4 of 80 draws (the shared path's mismatch current follows gm/I over temperature)
     - medium
     - the shared path's current error cut at its sources: itr at 800 nA into four stage-1 reference units at the array's centre, unit-mirror units of three 1/20 um devices in series at 50 nA (gm/I 10.7 against 23.6), the split mirror at 50 nA; its spread over the draws halves, and the drift with it
     - make fullscale-draws, 40 draws at slow and fast (extracted DAC), against the draws row gain_all_draws of mismatch/draws.toml (1 LSB)
     - worst 0.77 LSB at slow (draws 19, 29) and 0.87 LSB at fast (draw 29), every one of the 80 draws within 1 LSB; trim words 14-18 at both corners (12-22 before; 1.52, 1.34, 1.05 LSB at slow and 1.10 LSB at fast before)
   * - W3
     - The pending list was wrong about the extracted DAC's loop, and the DAC's code-step settling on the layout (41-58 ns against 60) ran in no CI run
     - low
     - the entry is removed: loops runs dac_loop on the extracted DAC in every CI run; dac_settle, cut to its code steps (its trim step is trim_settle's), is the row code_settle of ambsar_dac.toml at tt, slow and fast
     - ambsar_dac.toml, row code_settle (extracted DAC)
     - CI run of 0d828f1: 41.1 ns at slow, 48.7 ns at tt, 58.3 ns at fast (limit 60)
   * - W4
     - The DNL statistic said more than it shows: the same 40 draws at three corners, threshold mismatch only, the word searched at the corner
     - low
     - documents say "40 draws at each of tt, slow and fast" and that the kit draws threshold mismatch only (no current-factor term); the word stays searched at the corner, because DNL is taken against the endpoint line, where the word's common scale of every bit cancels
     - README and datasheet wording
     - done in text; no run changes
   * - W5
     - Codes were never converted at sf or fs, where block-budget misses lie
     - medium
     - codes at fs/1.98 V/85 C and sf/1.62 V/-40 C as the row codes_crossings of ambsar_crossings.toml, on the extracted DAC, trimmed at the crossing's process, 1.8 V and 27 C
     - ambsar_crossings.toml, row codes_crossings
     - CI run of 0d828f1: 1 LSB at fs/1.98 V/85 C (code 18 for 17.5 LSB) and 0 LSB at sf/1.62 V/-40 C (limit 2)
   * - X1
     - The flow repaired and read the fast corner's hold slack on the kit's sky130_fd_sc_hd ff_100C_1v95 Liberty, at 100 C, outside the macro's -40 to 85 C; the cells of ff_n40C_1v95 are about 6.5 % faster (dfrtp_1 clock to Q 0.1763 against 0.1885 ns at the first table point), more than the 5 % early derate, so the derate was used up. The fast hold slack printed, 0.200 ns, was the repair margin met on the wrong library
     - medium
     - the flow repairs the fast corner (FAST_LIB_FILES) and reads its slack on ff_n40C_1v95; the slow corner stays ss_n40C_1v60
     - the flow rows (flow_route, setup and hold slack at slow and fast) on ff_n40C_1v95: signoff sim signoff/ambsar.toml flow on branch flow-x1 (routed register), a run of the flow bench alone and not a CI run
     - 0 routing violations; setup slack 22.889 ns at slow and 24.282 ns at fast; hold slack 1.140 ns at slow and 0.195 ns at fast; every flow row met. The hold repair after the clock tree reached its 0.200 ns margin on ff_n40C_1v95 with 27 hold buffers; the routed parasitics leave 0.195 ns. 1,987 um2 of cells. The CI run of a0f7ab4 gave the same figures
   * - X2
     - The model's SNDR was taken at a trim word that its DAC deck searched at the row's own supply and temperature, while the converter searches at 1.8 V and 27 C and holds the word at the row: slow draw 1 took word 24 against the converter's 22, and slow draw 40, the sndr row's worst, took 11, outside the converter's 12-22, so the model never saw the gain drift between the trim point and the corner
     - low
     - benches/dnl.sp, whose body is the model's DAC deck, searches its word at 1.8 V and 27 C (option temp=27; vdda, the trim and bit sources' high level and x's 0.9 V at 1.8 V), resets to the deck's temperature, returns every source to the row's supply and measures there with the same draw; it prints the word, the full-scale current and residual at the trim point and the full-scale error at the row. The model bench fails unless its DAC log's analyses ran at 27 C and then at the row's temperature (tests/test_parameters.py, a slow log in tests/cases/). The dnl row searches the same way, as ambsar architecture, Trim and gain error, gives it; W4 had kept its word at the corner, where it hardly moves the DNL
     - sndr row and sndr_nominal on the new deck: model bench at slow with 40 draws and at tt with the nominal draw; dnl at slow with 4 and with 40 draws; the log's analysis temperatures checked; make test
     - signoff sim runs on branch model-x2 (figures from the model, its DAC from the extracted layout): sndr at slow worst 46.01 dB (draw 7, 46.008; draw 40 46.010; best 46.72; 45.92 at draw 40 before), sndr_nominal 46.90 dB at tt and 46.59 at slow (word 16 at each, as before). Trim words at slow 12-22 over the 40 draws: draw 1 22, draw 40 12. Each DAC log: one analysis at the corner, four at 27 C, the rest at -40 C. dnl at slow (extracted DAC): words 22, 17, 15, 12 for draws 1-4, DNL 0.09-0.22 LSB; 40 draws worst 0.60 LSB at draw 26, as in the CI run; draw 1 0.2038 LSB at word 22 against 0.2032 at word 24. make test: 244 passed. Not run again: the model's 40 draws at fast and the fullscale bench's model transitions. The CI run of a0f7ab4, on the changed shared path of the DAC (W2), gave 46.29 dB worst of the 120 draws (slow, draw 22) and 48.10 dB on the nominal draw at tt; every fullscale run searched word 16
   * - Y1
     - vddd 1.62 V below vdda 1.98 V at ff, 85 C: the track-and-hold's PMOS switches conduct; codes 6 LSB off
     - high
     - phases level-shifted to vdda
     - ambsar_crossings.toml, row codes_split_supplies
     - CI run of 1e8b2d8: 1 LSB at ff, 0 at ss
