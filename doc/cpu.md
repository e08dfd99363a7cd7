# CPU table

CPU per bench of the sign-off run of signoff/ambsar.toml in `.ci/run` on a clean clone with 8 cores (the DAC's
capacitance extraction, the other blocks' schematics), written by `make cpu-table` (python/ambsar/cputable.py)
from that run's folders (build/signoff/ambsar/spec). Each ngspice run is one thread; the flow runs on two cores, so
its CPU is about twice the span shown.

| bench | runs | CPU (min) | longest run (min) |
|---|---|---|---|
| cmp | 1 | 4.1 | 4.1 |
| codes | 8 | 53.3 | 9.7 |
| dnl | 120 | 26.3 | 0.4 |
| flow | 1 | 1.5 | 1.5 |
| fullscale | 3 | 21.0 | 8.2 |
| logic | 1 | 0.0 | 0.0 |
| logic_reset | 1 | 0.0 | 0.0 |
| loops | 3 | 0.9 | 0.3 |
| model | 121 | 42.0 | 0.6 |
| trim_settle | 3 | 2.3 | 0.8 |
| all | 262 | 151.4 | |
