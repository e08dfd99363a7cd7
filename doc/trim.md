# Gain trim

The gain is trimmed once, on the production tester at 27 C and 1.8 V, with the static word trim[4:0]. Word t scales
the unit current by 1 + (t - 16)/256, so one step moves the 255th transition (T255) by about one LSB, and the 32
words span -6.25 to +5.86 %. Offset is not trimmed and stays in every figure below.

The search is a successive approximation on the word, with the input held at 51.0 uA, the ideal T255. Each trial
word is written, the register is held in reset for 7.5 us while the DAC settles (the trim_settle row bounds that
wait), and one conversion is made. Code 255 means that T255 lies at or below 51.0 uA, so the trial bit is kept. One
conversion a bit gives t_f, the largest word whose T255 is not above 51.0 uA. One more conversion at t_f + 1, with
the input raised by half a step (51.1 uA), tells which of the two words lies nearer, since code 255 there keeps t_f
+ 1. The procedure takes 6 conversions and at most as many waits, about 60 us at 4 MHz. The word found is then held
over supply and temperature.

## Results

The residual is |T255 - 51.0 uA| / LSB at the trimmed word at the trim point (the corner's process, 1.8 V and 27
C). The gain error before trim is the same figure at word 16, also at the trim point. The gain error after trim is
taken at the trimmed word at the corner's own supply and temperature. T255 is found by bisection on the input
current, 7 steps over +-3 LSB (a bracket of 0.05 LSB); before trim, 10 steps over +-16 LSB, the trim's reach (a
bracket of 0.03 LSB). LSB = 200 nA.

| corner | conditions | word | conversions | T255 at the trim point (uA) | residual (LSB) | gain error before trim, word 16 (LSB) | T255 at the corner (uA) | gain error after trim (LSB) | model T255 (uA) | model against transistors (LSB) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt, 1.8 V, 27 C | 17 | 6 | 51.089 | 0.45 | 0.52 | 51.089 | 0.45 | 51.108 | 0.09 |
| slow | ss, 1.62 V, -40 C | 17 | 6 | 51.098 | 0.49 | 0.48 | 51.042 | 0.21 | 51.023 | 0.09 |
| fast | ff, 1.98 V, 85 C | 17 | 6 | 51.089 | 0.45 | 0.55 | 51.127 | 0.63 | 51.183 | 0.28 |

Written by `make trim-report` (python/ambsar/trimreport.py) from the CI run of 1e8b2d8, the fullscale bench a
corner, one ngspice run each on the nominal draw. Run folders and views: build/signoff/ambsar (extracted
ambsar_dac; schematic ambsar_cmp, ambsar_drv, ambsar_iunit, ambsar_th).
