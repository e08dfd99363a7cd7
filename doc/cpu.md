# CPU table

CPU per bench of the sign-off run of signoff/ambsar.toml in `.ci/run` on a clean clone with 8 cores (the DAC's
capacitance extraction, the other blocks' schematics), written by `make cpu-table` (python/ambsar/cputable.py)
from that run's folders (build/signoff/ambsar/spec). Each run is one ngspice thread.

| bench | runs | CPU (min) | longest run (min) |
|---|---|---|---|
| cmp | 1 | 12.4 | 12.4 |
| codes | 8 | 83.2 | 12.0 |
| dnl | 120 | 29.0 | 0.4 |
| fullscale | 3 | 24.3 | 8.8 |
| loops | 3 | 0.9 | 0.3 |
| trim_settle | 3 | 2.0 | 0.7 |
| all | 138 | 151.7 | |
