# CPU table

CPU per bench of the sign-off run of signoff/ambsar.toml in `.ci/run` on a clean clone with 8 cores (the DAC's
capacitance extraction, the other blocks' schematics), written by `make cpu-table` (python/ambsar/cputable.py)
from that run's folders (build/signoff/ambsar/spec). Each ngspice run is one thread; the flow runs on two cores, so
its CPU is about twice the span shown.

| bench | runs | CPU (min) | longest run (min) |
|---|---|---|---|
| cmp | 1 | 6.1 | 6.1 |
| codes | 8 | 64.1 | 13.7 |
| dnl | 120 | 25.9 | 0.3 |
| flow | 1 | 1.5 | 1.5 |
| fullscale | 3 | 25.5 | 8.9 |
| logic | 1 | 0.0 | 0.0 |
| logic_reset | 1 | 0.0 | 0.0 |
| loops | 3 | 1.5 | 0.5 |
| model | 121 | 42.5 | 0.5 |
| trim_settle | 3 | 1.8 | 0.7 |
| all | 262 | 168.8 | |

## Where the time goes

Scratch profiles by hand, one thread, on a machine shared with other work; every run simulates the DAC's capacitance
extraction and the other blocks' schematics, as the sign-off run does.

- dnl at tt, draw 1: 6.3 to 7.3 s of ngspice, of which 1.5 s reads and expands the netlist (the kit's models and the
  extracted DAC; the model bench's second deck, which has no DAC, reads the same models in 0.35 s), 0.4 s is the
  reset and the rest is 17 operating points. Each operating point fails its direct iteration and converges by gmin
  stepping: about 130 Newton iterations at the twelve code levels and about 360 in the trim search. Reading the
  netlist is thus about a fifth of a run, not the third once estimated for the kit's models alone (Design notes, The
  DAC's shared path).
- model at tt, nominal draw: 12.6 s of CPU, of which 6.8 to 7.7 s is the DAC deck (the dnl deck's body with 20
  analyses, its admittance and its noise), 3.4 s the transient of the track-and-hold and comparator deck, 0.5 s the
  Icarus record and 0.5 s the 188 alters of that deck's PWL sources.
- codes at tt: 237 s, of which 92 s is the trim transient (six conversions and fifteen frames of settling in reset)
  and 130 s the seventeen conversions at the corner, 7 to 8 s a frame. A converting clock takes about 75 time points
  and a clock in reset 32: each edge of the clock and of the logic is a breakpoint, after which ngspice restarts its
  step at a tenth and doubles it back, so the step cap sets few of them. The run repeats no work but the clock's
  edges while a trim word settles.
- fullscale at tt: 338 s, 35 conversion frames in three bisections of nine conversions, the trim search and two
  starts.
- cmp at slow: 42 trials of 4.3 s, each an operating point of 760 iterations (1.6 s) and a transient of 380 time
  points (2.7 s).
- trim_settle at tt: 41 s, a transient of 161 us with its step capped at 20 ns.

The table's spans include the time a run waits after signoff has written its deck: with `-j 1`, the second draw of
dnl at tt spanned 14.8 s against 7.5 s of its own ngspice.

## Changes measured

Each change was run before and after on the same corner, draw and run folder, with the DAC's extraction. CPU is the
user time of the bench's whole process tree; the machine was shared with other work, so a time varies by about a
tenth between repeats, and the before and after runs of model, fullscale and codes ran at once to share the load.

**dnl: no operating point twice, and one neighbour of the trim guess.** The deck took the row's supply from an
operating point whose only use it was; it now reads the source's value (`@vdda[dc]`). The trim search simulated word
16, the guess and both its neighbours; since the current rises with the word, it now simulates the guess and only
the neighbour on the side of 51.0 uA, which always holds the nearest of the three, and a word already simulated is
not simulated again. The deck runs 14 or 15 operating points where it ran 17. dnl at tt draw 1 and at slow and fast
draws 1 and 2 (signoff sim with `--samples 2`; the former deck run by hand on the same run folders) printed every
figure identical to eleven digits (dnl_lsb 0.243541, 0.285006, 0.255065, 0.217459 and 0.192595 LSB at tt 1, slow 1,
slow 2, fast 1 and fast 2), in 5.6 s against 6.3 s at tt, 11.2 and 9.5 s against 12.0 and 11.1 s at slow, and 9.6
and 8.6 s against 10.3 and 9.6 s at fast: about a tenth.

**model: the DAC deck's bias from the dnl deck's own operating point; the DAC waveform in one alter.** The DAC deck
took itr from an operating point of its own at code 255; the dnl deck now keeps itr from its operating point at code
255, the same state. The track-and-hold and comparator deck sends the DAC's waveform once before each run instead of
once per decision (96 alters where there were 188). With the dnl change the DAC deck runs 16 analyses where it ran
20, in 5.3 s. model at tt, nominal draw, and at slow, draw 1, printed every figure identical (sndr_db 48.1003 and
47.117 dB), in 10.4 s against 12.6 s at tt and 18.2 s against 20.0 s at slow.

**fullscale: a bisection tries an end of its bracket only when every step went the other way.** A step that answered
one way already shows that the bracket's end on that side is right, so the two end conversions of each bisection are
needed only when the transition lies in an end cell. Each bisection converts 7 inputs where it converted 9, the
255th transition at the same grid point. fullscale at tt printed every figure identical (t255_ua 50.9672,
gain_err_lsb 0.164063, t255_diff_lsb 0.28125), in 286 s against 339 s, and at fast (signoff's header for fast, run
by hand) too (t255_ua 51.0047, gain_err_lsb 0.0234375, t255_diff_lsb 0.140625), in 299 s against 331 s.

**cmp: the same end rule for the flip points, and no direct iteration.** The flip-point bisection tries an end of
its span only when every trial went the other way (36 trials where there were 42; each trial is a transient of its
own, so the order moves no answer), and the decision deck goes to gmin stepping at once (`.option noopiter`), which
takes each trial's operating point in 640 iterations where it took 740, through the same transient. cmp at slow
(signoff sim, one run each) printed every figure identical (resolve_ns 46.9705 ns; flip points -0.578125, -0.515625
and -0.921875 LSB at codes 1, 127 and 254), its bench taking 154 s against 205 s (the run's span, the DAC's
extraction left out; 174 s with the end rule alone).

**codes and fullscale: the clock stops while a trim word settles.** The trim search holds the register in reset for
three frames while each new word settles (six at 8 MHz). In reset the logic's outputs hold, so the analog part sees
the same inputs whether the clock runs or not, but each clock edge is a breakpoint that restarts ngspice's step:
such a frame took 32 time points a clock. The bench now delays the clock's pulse (`alter @vclk[pulse]`) from its
first falling edge in reset to two rising edges before reset rises, on the same grid of edges, and a clock of the
wait takes 4 points. codes at tt and at slow (-40 C; signoff's header for slow, run by hand) printed every figure
identical (err_lsb 0 and 1, idd_ua 206.138 and 174.738), in 209 s against 222 s at tt and 186 s against 209 s at
slow; fullscale at fast printed every figure identical, in 288 s against 295 s.

**trim_settle: the step capped at 50 ns instead of 20 ns.** The settling is smooth and slow, and the figure comes
from where the current last crosses a 10 nA band, so its own error is set by the step near that crossing. Against a
run capped at 5 ns, the slowest write's settling time (the figure) came out 0.8 ns short under 20 ns and 4.7 ns over
under 50 ns at tt (5.33573 us), 0.2 ns over and 0.8 ns short at slow (4.70903 us), and 8.1 ns over and 7.5 ns short
at fast (5.87471 us); every write came within 15 ns under 50 ns. A 100 ns cap put the figure 21 ns short at fast.
The figure is 5.34045, 4.70827 and 5.86718 us at tt, slow and fast where it was 5.33495, 4.70919 and 5.88282 us, in
18.9, 20.7 and 24.1 s against 41.4, 37.6 and 40.9 s.

## Candidates measured and left out

- `.option bypass=1` on the converter deck cut codes at tt from 237 s to 148 s but gave wrong codes (code_0 = 31,
  err_lsb 206), and fullscale failed its first bisection.
- The model's track-and-hold and comparator transient with its step capped at a twentieth or a twenty-fifth of a
  clock instead of a fiftieth (tt, nominal draw) moved th_droop from -1.2e-4 to +6.3e-5 and -1.9e-4 and the decision
  times by up to 8 ns, for 0.6 s; a tenth stopped the transient without convergence.
- The dnl deck's code levels as one DC sweep, each level from the one before: every point fell back to gmin
  stepping, as it does even a fiftieth of a switch away; the direct iteration did not converge in 3,000 iterations
  from the junctions' voltages either. `.option gminsteps=5` halved the iterations at tt draw 1, but 4, 6, 7 and 8
  steps failed and fell back to slower methods, so no fixed ladder is safe over 240 runs; `gminfactor=20` saved 4 %
  of the iterations, KLU added iterations, and operating point by transient gave wrong levels.
- `itl4=30` on the converter deck left the time points and iterations of four frames unchanged: the rejected points
  come from the truncation error, not from Newton's limit.

## Effect on the table

The table above is from the CI run of 1e8b2d8 (`.ci/run` on a clean clone, empty HOME, 8 cores, 2640 s), the first
with the track-and-hold's phases level-shifted to vdda, the two codes runs with vdda and vddd apart in
ambsar_crossings.toml, and every bench deck on one thread: 168.8 CPU-min for ambsar.toml, and by the same code
27.7 for ambsar_crossings.toml, 7.5 for ambsar_dac.toml and 2.1 for ambsar_gradient.toml, 206.1 in all. time(1)
around the whole `.ci/run` of that run gave 212.0 CPU-min of user time and 4.2 of system time (216.1), which also
counts the builds, the tests, DRC, LVS, extraction and the planted faults. The budget of 200 CPU-min for the whole
run is missed (pending: cpu_120).

The spans follow the machine's speed, which moved by more than any change here:

- The CI run of 774809e, whose decks and circuits differ from 1e8b2d8's only in a netlist value that no analysis
  simulates, gave every figure to the same digits in 3289 s, and 270.1 CPU-min of user and 4.5 of system time by
  time(1) around `.ci/run` (274.6).
- Another CI run of 1e8b2d8, an hour earlier, spanned 204.4 for ambsar.toml (dnl 48.6, codes 71.1, model 47.0,
  fullscale 26.0) and 27.6 for ambsar_crossings.toml: the same decks and the same figures, with dnl taking nearly
  twice the time.
- The CI run of b74e904, the same circuits with thirteen decks on ngspice's default of two threads, spanned 149.1
  (dnl 27.3, codes 53.5, model 38.0, fullscale 21.0, cmp 5.1) and 21.5 for ambsar_crossings.toml; a run on two
  threads takes more CPU than its span, so that table undercounts.
- On an otherwise idle machine the dnl deck of draw 1 at tt (extracted DAC) took 25.9 and 18.6 s of CPU in two runs of 1e8b2d8's
  deck and 17.9 and 22.0 s in two of a31349c's, each on one thread, with the same 3,549 Newton iterations on both;
  the netlist's subcircuit and parameter expansion took 4.1 to 4.2 s in two runs and 10.1 to 10.4 s in two others.

The level shift itself costs the converter deck little: codes at tt (extracted DAC) replayed from its command log on a31349c and on
b74e904, side by side, took 15,590 and 16,082 time points (3 % more) and 65,075 and 70,634 Newton iterations
(8.5 % more) by ngspice's rusage; the first 12.5 us of that deck with the shifts replaced by plain inverters on vdda
took 9,008 iterations against 9,112 with them.
