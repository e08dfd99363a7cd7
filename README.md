# ambsar

ambsar is an 8-bit current-mode successive-approximation ADC hard macro for SKY130. It converts 0 to 51.2 uA
(200 nA per LSB) at 400 kS/s from a 4 MHz clock, in ten clocks a conversion (two of track, eight decisions), and
sits once per channel behind the charge-to-current converter of a direct-conversion X-ray readout ASIC. Its DAC is
a two-stage cascaded current-mirror array in which bit x's gain is k1x * k2x = 2^x, so the spread of device sizes
is 32 rather than 128 and every unit can be long enough to match. Gain is trimmed once with a 5-bit word at 27 C and
1.8 V; offset is never trimmed. It holds 1.62 to 1.98 V and -40 to 85 C.

```
 iref 2.0 uA ──►┌──────────────┐ itr: 200 nA·(1 + (t-16)/256)  ┌─────────────────────────────────┐
                │ ambsar_iunit │──────────────────────────────►│ ambsar_dac                      │
 trim[4:0] ────►│ trim mirror, │ vbn, vcasn (bias to all)      │ stage 1: PMOS units, gate line  │
                │ bias lines   │                               │   driven by an NMOS follower    │
                └──────────────┘                               │ stage 2: NMOS mirror a bit      │
 iin ◄── drawn out by the                                      │ each bit steered to x or dump   │
         C/I converter          held Iin        x              └──────────────┬──────────────────┘
   ┌────────────────┐ ─────────────────────────●◄──────────── I_dac ─────────┘
   │ ambsar_th      │                          │
   │ lvt memory,    │                  ┌───────┴───────┐ cmp  ┌────────────────────┐ dout[7:0], valid
   │ regulated      │                  │ ambsar_cmp    │─────►│ ambsar_ctrl (SV)   │──►
   │ cascode, C_H,  │                  │ inverter chain│      │ sequencer and SAR  │◄── clk, rst_n
   │ dummy switch   │                  │ reset switch, │      │ register, d_cosim  │
   └───────▲────────┘                  │ bounded x     │      └─────────┬──────────┘
           │                           └───────▲───────┘                │ trk, rst, b[7:0]
           └──── ambsar_drv: non-overlapped T/H phases, rst/rstn, make-before-break b/bn ◄┘
```

## Results

Figures are from the schematic unless marked extracted; each names its run. CI is `.ci/run` on a clean clone with an
empty HOME (25 min on 8 cores; SIGNOFF OPEN on ambsar with only the pending list failing, SIGNOFF PASS on
ambsar_dac and ambsar_crossings). The drawn DAC (718 x 374 um,
268,480 um2 from the CI run's lvs figure, doc/ambsar_dac_layout.png) passes DRC in KLayout and Magic, LVS and its own MSB-ratio row on its
extraction in signoff/ambsar_dac.toml; signoff/ambsar.toml still simulates the DAC's schematic (see the pending
list). The trim word is searched at the row's process, 1.8 V and 27 C, then held at the row's supply and temperature.

| row | limit | figure | where, run | view | status |
|---|---|---|---|---|---|
| dnl: worst of 40 draws at each corner | <= 0.9 LSB | 0.52 LSB (slow, draw 24); 0.09-0.37 LSB over 4 draws at tt | CI; `signoff sim ... dnl --samples 4` | schematic; extracted | met on the schematic; the 40-draw run on the extraction is pending |
| codes_tt | <= 1 LSB | 0 LSB | tt, CI | schematic | met |
| codes_all | <= 2 LSB | 1 LSB | tt at -40 C, CI | schematic | met |
| supply | <= 400 uA | 185 uA | tt, CI | schematic | met |
| comparator | <= 200 ns | 35.3 ns; 23.5 ns with the extracted DAC | slow, CI; `signoff sim ... cmp` with the extraction | schematic; extracted | met on the schematic; the CI run with the extraction is pending |
| gain_fast | <= 2 LSB | 0.02 LSB | fast, CI | schematic | met |
| loops: worst phase margin | >= 45 deg | 47.4 deg, every loop's DC gain above its minimum | fast, CI | schematic | met |
| trim_settle (project row) | <= 20 us | 10.3 us | tt, CI | schematic | met |
| sndr, model_t255 | | | | model | pending: the model is not built |
| logic_bench, logic_reset, flow rows | | | | | pending: not built |
| codes_800k (stretch) | <= 1 LSB | 1 LSB | tt, 8 MHz, CI | schematic | met |
| gain_all (stretch) | <= 1 LSB | 0.63 LSB at slow (nominal, CI); 1.1 LSB worst of 20 draws at slow | CI; make fullscale-draws | schematic | met nominally; draw 8 at slow misses |

Crossings (doc/crossings.md, `make crossings`): every block's shortest bench at 13 crossings of process, supply,
temperature and passives; the unit mirror, drivers, comparator loops, DAC loop and T/H meet their budgets there but
for the T/H's noise, the comparator's peak excursion, and the DAC's supply and MSB ratio (schematic, make crossings),
and signoff/ambsar_crossings.toml holds the cases that once failed (SIGNOFF PASS in the CI run). Mismatch over the whole
converter: doc/mismatch.md. Block budgets still missed are on the pending list, the failures met while designing
in doc/design-notes.md, the review findings with their runs in doc/design_review.rst.

## Getting started

The machine needs ngspice (with d_cosim), Verilator, Magic, Netgen, KLayout, Python 3 and the SKY130 kit under
`PDK_ROOT`, and the
project's sign-off command `signoff`, a tool the project needs but does not contain. Only a run whose last line
reads SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on the list in signoff/pending.

    make typical      # builds the logic and the layout, and runs the converter at typical: trim, then 16 codes
    make test         # builds, makes build/venv, then the measurement code's tests (pytest)

`make signoff` runs every check of the configuration, and `.ci/run` is what CI runs: it builds, runs `make test`,
then `signoff run` on each configuration in signoff/ (ambsar, ambsar_dac, ambsar_crossings), and prints the open
items. Longer runs are make targets whose results are in doc/: `make crossings`, `make fullscale-draws`,
`make codes-draws` with `make mismatch-report`, and `make layout-png`.

## Ports

| port | direction | meaning |
|---|---|---|
| vdda | supply | analog, 1.62-1.98 V |
| vddd | supply | drivers and logic, same range |
| vss | ground | |
| iin | input | the input current, drawn out of the pin (0-51.2 uA) |
| iref | input | 2.0 uA reference, sourced into the pin |
| clk | input | 4 MHz clock (8 MHz stretch) |
| rst_n | input | asynchronous reset, low active |
| trim0..trim4 | input | static trim word, 16 nominal |
| dout0..dout7 | output | code, loaded at the rising edge that ends a conversion |
| valid | output | high for the clock that follows that edge |

## Repository

| folder | contents |
|---|---|
| spice/ | one block a file (ambsar_iunit, ambsar_dac, ambsar_th, ambsar_cmp, ambsar_drv) and the macro (ambsar.spice) |
| rtl/ | the sequencer and SAR register, and the wrapper that ngspice's d_cosim loads through Verilator |
| benches/ | ngspice decks of each block and of the rows |
| python/ambsar/ | DNL, gain, trim and code measurements, the converter and comparator benches, the ngspice driver |
| tests/ | pytest cases; inputs the project writes are in tests/cases/ |
| signoff/ | the locked limits, the configurations (ambsar, ambsar_dac, ambsar_crossings) and the pending list |
| layout/ | the DAC's Magic script (make layout writes build/layout) and its plot script |
| crossings/, mismatch/ | configurations of the sweeps outside CI |
| doc/ | design notes, the review table (design_review.rst), the crossings and mismatch tables, the CPU table, the layout plot |
