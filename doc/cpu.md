# CPU table

CPU per bench of the sign-off run of signoff/ambsar.toml in `.ci/run` on a clean clone with 8 cores (the DAC's
capacitance extraction, the other blocks' schematics), written by `make cpu-table` (python/ambsar/cputable.py)
from that run's folders (build/signoff/ambsar/spec). Each ngspice run is one thread; the flow runs on two cores, so
its CPU is about twice the span shown.

| bench | runs | CPU (min) | longest run (min) |
|---|---|---|---|
| cmp | 1 | 3.0 | 3.0 |
| codes | 8 | 36.0 | 6.2 |
| dnl | 120 | 24.8 | 0.3 |
| flow | 1 | 1.7 | 1.7 |
| fullscale | 3 | 20.3 | 6.8 |
| logic | 1 | 0.0 | 0.0 |
| logic_reset | 1 | 0.0 | 0.0 |
| loops | 3 | 1.0 | 0.3 |
| model | 121 | 38.3 | 0.4 |
| trim_settle | 3 | 2.7 | 0.9 |
| all | 262 | 127.8 | |
