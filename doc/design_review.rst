Design review table
===================

The plan was reviewed before design work and the first cut after it; each finding is named with the test or
run that shows it and what that run gave. Figures are from the schematic unless marked, and name their bench
and corner. The cases S1 and S2 come from a second reading of the plan and the specification, V1-V8 from the
review of the first cut.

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
     - dac_settle (0.04 % settle after a 3 % trim step); converter bench waits two frames
     - dac_settle: 8.9 us tt, 8.3 us slow, 8.8 us fast. The transient from a supply ramp and the 16-24-16 trim sequence at 51.0 uA are not run yet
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
     - fullscale, nominal draw: residual at the trim point 0.21 (tt), 0.30 (slow), 0.21 (fast) LSB; gain error at the row 0.21, 0.26, 0.12 LSB. make fullscale-draws has not been run yet
   * - R9
     - CI time 40-150 min as first planned
     - medium
     - DNL from bit currents (one op run a draw), trim in one transient, faults on short benches
     - docs/cpu.md, from the CI run's logs
     - 24 min of wall time, 148 min of CPU on 8 cores (docs/cpu.md)
   * - R10
     - The same 40 draws depend on instantiation order
     - medium
     - iunit and DAC first, identically, in dnl and model
     - bit currents of draw 1 in dnl and model
     - waits for the model bench (not built)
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
     - the DAC is not drawn yet: both rows stay pending, printed on the schematic
