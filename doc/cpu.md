# CPU table

CPU per bench of the sign-off run of signoff/ambsar.toml in `.ci/run` on a clean clone with 8 cores (the DAC's
capacitance extraction, the other blocks' schematics), written by `make cpu-table` (python/ambsar/cputable.py)
from that run's folders (build/signoff/ambsar/spec). Each run is one ngspice thread.

| bench | runs | CPU (min) | longest run (min) |
|---|---|---|---|
| cmp | 1 | 13.1 | 13.1 |
| codes | 8 | 80.4 | 11.0 |
| dnl | 120 | 27.4 | 0.4 |
| fullscale | 3 | 30.6 | 10.3 |
| loops | 3 | 1.0 | 0.4 |
| trim_settle | 3 | 2.2 | 0.9 |
| all | 138 | 154.7 | |
