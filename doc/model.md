# Real-number model

The model (model/) is the macro's register, rtl/ambsar_ctrl.sv unchanged, around a real-valued analog core,
model/ambsar_core_model.sv. It runs in Icarus (`iverilog -g2012`) and has the macro's interface with a real input
current:

    module ambsar_model (input logic clk, input logic rst_n, input real iin, input logic [4:0] trim,
                         output logic [7:0] dout, output logic valid);

model/ambsar_record_tb.sv converts one input current a line from a file (`+inputs=`) and writes one code a line
(`+codes=`). Every figure in this document comes from the model, with parameters taken from block simulations
of the extracted DAC and the schematics of the other blocks, unless it is named as the transistors'.

## Equations

At the falling edge of trk the track-and-hold holds

    I_held = offset + gain * I_in + square * I_in^2 + noise_rms * n,   n ~ N(0, 1), one sample a conversion

and the held current then moves by droop * (t - t_hold). The DAC sinks

    I_dac(code) = i_zero + (1 + (trim - 16)/256) / (1 + (trim_word - 16)/256) * sum(b_x * i_bx)

where the bit currents were measured at trim_word and the trim mirror is taken at its nominal step. At each reset
release the comparator takes

    overdrive = I_held(t) - I_dac(b) - threshold

and sets cmp to overdrive > 0 after delay + charge / |overdrive| (delay and charge for each answer; a negative
time means the answer was ready in reset and is given at release). An answer that is not ready when reset rises
again is lost, and cmp stays where the last decision put it, as the logic's input bridge passes no level between
its thresholds and the register keeps its last input.

| plusarg | unit | default | meaning |
|---|---|---|---|
| i_b0 .. i_b7 | A | 2^x * 200 nA | bit currents into x |
| i_zero | A | 0 | current into x at code 0 |
| trim_word | | 16 | word at which the bit currents were taken |
| th_gain, th_offset, th_square | 1, A, 1/A | 1, 0, 0 | held transfer |
| th_droop | A/s | 0 | change of the held current after hold |
| noise_rms | A | 0 | noise sampled on the hold capacitor and the DAC's noise, one sample a conversion; not the track-and-hold's and the comparator's own noise while the input is held |
| noise_seed | | 1 | seed of $dist_normal |
| cmp_threshold | A | 0 | net current at which the answer turns |
| cmp_delay_one, cmp_charge_one | s, C | 0, 0 | decision time of a 1 |
| cmp_delay_zero, cmp_charge_zero | s, C | 0, 0 | decision time of a 0 |

## Parameters from the blocks

The model bench (python/ambsar/model.py, python/ambsar/parameters.py) runs once for each corner and mismatch
draw and takes every parameter from simulations made in the same run:

- The DAC deck is the body of benches/dnl.sp as it stands, the unit mirror and the DAC instantiated first, so a
  draw gives the dnl and model benches the same devices. It searches its trim word as the converter does, at the
  row's process, 1.8 V and 27 C with the run's draw (the supply, the trim and bit sources' high level and x at half
  the supply all at 1.8 V), then resets to the row's temperature, returns every source to the row's supply and
  prints the bit currents there at that word, as the dnl bench does. The run keeps its draw across the reset, and
  the bench fails unless the log's analyses ran at 27 C and then at the row's temperature to the end. With every
  bit on it then adds an AC point for the DAC's capacitance and conductance at x,
  and .noise of the DAC's current into x from 100 Hz (the record's length) to 4 MHz (the comparator integrates
  for half a clock).
- The track-and-hold and comparator deck holds a unit mirror of its own, which biases the track-and-hold, the
  track-and-hold with the bench's 20 MOhm || 0.5 pF source, and the comparator on x, loaded by the DAC's
  capacitance and conductance from the DAC deck and 100 fF of wire. The DAC's current is a source switched at
  each rising edge. Phases follow the converter's timing: two clocks of track, then eight decisions, each in reset
  while the clock is high. Five frames at 0.5, 85.5, 170.5, 255.5 and 128.5 LSB, each with the DAC stepping
  through an ideal register's trials for that input, give the transfer (held current late in the last
  decision's reset, where the LSB is settled, fitted by least squares) and the droop (second against eighth
  decision, since the first decision's reset still holds the hand-over from track). A frame
  at 128.5 LSB bisects the threshold, one decision a step, and a last one takes decision times at 2, 0.5, 0.1 and
  0.03 LSB about it, alternating in sign, fitted to delay + charge / |overdrive| for each answer.
- The held noise is the gate noise of the track-and-hold in track at full scale from .noise (1 kHz to 10 GHz),
  referred to the held current by the memory's gm, as benches/th_loop.sp does. ngspice has no periodic noise
  analysis and its devices are silent in transient, so this and the DAC's noise are estimates. Both are taken at
  full scale and added in power as one sample a conversion, which overstates the noise of a mid-scale input.
  The noise that the track-and-hold (memory, standing bias and cascode) and the comparator put into x while the
  input is held is not included.

The track-and-hold and comparator deck draws its mismatch after its unit mirror, from the run's seed, so those
two blocks get a draw of their own, not the one that the converter's decks give them. The SV model then converts a
4096-point coherent sine (1021 cycles, 0.26 dB below full scale, centred at 25.6 uA) with the noise seed of the
run's draw, and the bench prints sndr_db and enob with every parameter it used. The record's codes stay in the
run folder as codes.txt. SNDR is the signal bin against everything else except DC (python/ambsar/spectrum.py);
a record that is short, not coherent or garbled fails.

Parameters at tt, nominal draw (`signoff sim signoff/ambsar.toml model --corner tt --samples 0`, model bench):

| figure | value |
|---|---|
| trim word (dnl deck) | 16 |
| held minus input, last decision | 0.360 LSB at 0.5 LSB, 0.387 LSB at 255.5 LSB |
| th_gain, th_square | 1.00001, 2.02 / A (0.026 LSB at full scale) |
| droop over the eight decisions | 0.006 LSB |
| comparator threshold | 0.39 nA (0.002 LSB) |
| decision times | -99 to +23 ns from release at 2 to 0.03 LSB |
| DAC at x | 0.294 pF, 0.115 uS |
| held noise, DAC noise, total | 33.7, 43.2, 54.8 nA rms (0.17, 0.22, 0.27 LSB; estimated from .noise) |

## Figures

| figure | run | value |
|---|---|---|
| sndr_db, nominal draw | model bench, `--samples 0` at tt and fast, the nominal draw of `--samples 40` at slow | 46.90 dB at tt (ENOB 7.50), 46.59 at slow, 46.82 at fast (trim word 16 at each) |
| sndr_db, 40 draws | model bench, `--samples 40` at slow | 46.01-46.72 dB; the worst is draw 7 (46.008 dB), then draw 40 (46.010 dB); trim words 12-22, draw 1 at 22 and draw 40 at 12 |
| sndr_db, 40 draws, tt and fast | model bench, `--samples 40`, before the DAC deck searched its word at 1.8 V and 27 C | tt 46.28-47.05, fast 46.42-46.95 dB; the worst is draw 40 at each; tt is the trim point, so its draws are unchanged, and fast was not run again |
| sndr_db, tt, draws 1-3 | same runs | 46.78, 46.94, 46.82 dB |
| DAC bits, draw 1 at tt | dnl bench `--samples 2` against the model bench | every bit and the trim word (22) equal to 10 digits |
| T255, nominal draw | fullscale, `--samples 0`, at tt, slow and fast | transistors 51.0234, 50.9578, 51.0891 uA; model 50.9766, 50.8734, 51.0609 uA; 0.23, 0.42, 0.14 LSB apart |
| histogram, 65536-point ramp, tt | `make model-histogram` | DNL 0.118 LSB (code 79), INL 0.102 LSB (transition 229), no missing code |
| spectrum, 65536 points, 16319 cycles, tt | `make model-spectrum`, same run | SNDR 46.83 dB, ENOB 7.49, SFDR 79.7 dB |
| planted fault th_bias_in_track_only, tt | model bench on a patched copy | SNDR 15.3 dB, held 59 LSB above the input |

The model's T255 at slow sits 0.42 LSB below the transistors', close to the row's 0.5 LSB. Of that, 0.23 LSB
comes from the comparator's decision time at slow: 0-answers under about 0.24 LSB that follow a 1 are not ready at
the sampling edge (the timing frame lost one at 0.1 LSB and resolved one at 0.5 LSB in 20 ns), so the model
reaches code 255 early. Without that term the model reads 50.920 uA, 0.19 LSB low. The long records and the
histogram include the model's noise, which smooths the DNL of the bit currents.

`make model-histogram` and `make model-spectrum` run the model bench at MODEL_CORNER (default tt, nominal draw)
into build/model_CORNER, then the ramp or the sine with the parameters that the run printed
(python/ambsar/records.py).

One model bench run takes 20 s of one core at tt and fast and 26 s at slow on average (36 s at most), from the
40-draw runs above with three runs at a time; the DAC deck's dnl body is about 12 s of it. A fullscale run with the
model took 12.9 min at tt on the shared machine (the model part about 25 s).

The CI run on a clean clone of commit 0d828f1, whose DAC deck still searched the word at the row's supply and
temperature, gave 45.92 dB worst of the 120 draws (slow, draw 40, at word 11), 46.90 dB on the nominal draw at tt,
and the same three transitions of the model and the transistors. The slow figures in the table above come from
`signoff sim` runs of the model bench with the word searched at 1.8 V and 27 C (Design review table, X2); the
fullscale transitions were not run again with that deck.

The parameters and figures above come from the circuits of commit 9c960e7. The DAC's shared path was then changed
(itr at 800 nA into four reference units, a quieter unit mirror; doc/design-notes.md, The DAC's shared path). The
CI run on a clean clone of commit a0f7ab4 gave, from the model: DAC noise 20.3 nA and held noise 34.2 nA rms,
0.199 LSB together (tt, nominal draw); SNDR 48.10 dB on the nominal draw at tt, and 46.29-48.22 dB over the 120
draws, the worst being draw 22 at slow, whose DNL is also the largest (0.88 LSB); the model's 255th transition
0.28, 0.42 and 0.14 LSB from the transistors' at tt, slow and fast. The long records above were not run again.

The DAC was then redrawn compact (doc/design-notes.md, The compact DAC drawing). The CI run on a clean clone of
commit 72da6c3 gave, from the model with parameters from that drawing's extraction: DAC noise 20.0 nA and held noise
34.2 nA rms, 0.198 LSB together (tt, nominal draw); SNDR 48.11 dB on the nominal draw at tt, and 46.46-48.19 dB over
the 120 draws, the worst being draw 9 at slow; the model's 255th transition 0.09, 0.09 and 0.28 LSB from the
transistors' at tt, slow and fast, all on trim word 17. The long records were not run again.

The track-and-hold's phases and the comparator's reset were then level-shifted to vdda, and every bench deck set to
one thread (doc/design-notes.md, Supplies apart and Tools). The CI run on a clean clone of commit 1e8b2d8 gave the
same figures from the model to the digits above: noise 0.198 LSB, SNDR 48.11 dB on the nominal draw at tt and
46.46-48.19 dB over the 120 draws (worst draw 9 at slow), and the 255th transitions 0.09, 0.09 and 0.28 LSB apart.

## Not modelled

The held current does not depend on the previous sample (no track settling), the DAC's switching glitches and the comparator's memory of an overdriven cycle are
left out, the trim mirror's step is nominal, and the T/H's output resistance enters only through the held currents
measured with x at the comparator's balance.
