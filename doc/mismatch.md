# Mismatch draws of the whole converter

Runs of `make fullscale-draws` and `make codes-draws` (mismatch/draws.toml), one ngspice run a draw; the trim word is searched at the corner's process, 1.8 V and 27 C with that draw, then held at the corner. Written by `python3 -m ambsar.mismatch` (python/ambsar/mismatch.py) from the runs' printed figures; fullscale's figure is gain_err_lsb, codes' is err_lsb. A word of 0 or 31 means the search reached the end of the trim range.

Views simulated, from each run folder's netlists:

- build/draws_codes_slow: extracted ambsar_dac; schematic ambsar_cmp, ambsar_drv, ambsar_iunit, ambsar_th
- build/draws_codes_fast: extracted ambsar_dac; schematic ambsar_cmp, ambsar_drv, ambsar_iunit, ambsar_th
- build/draws_fullscale_slow: extracted ambsar_dac; schematic ambsar_cmp, ambsar_drv, ambsar_iunit, ambsar_th
- build/draws_fullscale_fast: extracted ambsar_dac; schematic ambsar_cmp, ambsar_drv, ambsar_iunit, ambsar_th

| bench | corner | draws | worst (LSB) | worst draw | trim words | at the end of the range | failed runs |
|---|---|---|---|---|---|---|---|
| codes | fast | 8 | 1 | 1 | 15-19 | none | none |
| codes | slow | 8 | 1 | 1 | 15-19 | none | none |
| fullscale | fast | 40 | 0.586 | 15 | 15-19 | none | none |
| fullscale | slow | 40 | 1.01 | 1 | 15-19 | none | none |
