# CPU table

CPU per bench of the sign-off run of signoff/ambsar.toml in `.ci/run` on a clean clone with 8 cores (schematic
view), written by `make cpu-table` (python/ambsar/cputable.py) from that run's folders. Each run is one ngspice
thread. The whole CI run took 1489 s of wall time.

| bench | runs | CPU (min) | longest run (min) |
|---|---|---|---|
| cmp | 1 | 12.8 | 12.8 |
| codes | 8 | 72.8 | 10.2 |
| dnl | 120 | 26.7 | 0.5 |
| fullscale | 3 | 28.5 | 9.6 |
| loops | 3 | 0.6 | 0.2 |
| trim_settle | 3 | 1.9 | 0.8 |
| all | 138 | 143.3 | |
