# CPU table

CPU per bench of one whole sign-off run on 8 cores (`signoff run signoff/ambsar.toml` in `.ci/run`, clean clone,
schematic view), written by `make cpu-table` (python/ambsar/cputable.py) from that run's folders and copied here.
Each run is one ngspice thread. The whole CI run took 24 minutes of wall time and 148 minutes of CPU.

| bench | runs | CPU (min) | longest run (min) |
|---|---|---|---|
| cmp | 1 | 10.7 | 10.7 |
| codes | 8 | 81.9 | 11.9 |
| dnl | 120 | 28.4 | 0.5 |
| fullscale | 3 | 28.6 | 9.9 |
| loops | 3 | 0.4 | 0.1 |
| all | 135 | 150.0 | |

The codes and fullscale runs are whole-macro transients with the logic in the loop: about 34 frames of 2.5 us each
(trim search with two settle frames after each write, then the row's conversions). About 270 of the macro's
devices are the static trim mirror of ambsar_iunit; every one of them is evaluated at each time step.
