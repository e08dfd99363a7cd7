# ambsar

ambsar is an 8-bit current-mode successive-approximation ADC hard macro for SKY130. It converts 0 to 51.2 uA
(200 nA per LSB) at 400 kS/s from a 4 MHz clock, in ten clocks a conversion (two of track, eight decisions), and
sits once per channel behind the charge-to-current converter of a direct-conversion X-ray readout ASIC. Its DAC is
a two-stage cascaded current-mirror array in which bit x's gain is k1x * k2x = 2^x, so the spread of device sizes
is 32 rather than 128 and every unit can be long enough to match. Gain is trimmed once with a 5-bit word at 27 C and
1.8 V; offset is never trimmed. It holds 1.62 to 1.98 V and -40 to 85 C.

```
 iref 2.0 uA ──►┌──────────────┐ itr: 800 nA·(1 + (t-16)/256)  ┌─────────────────────────────────┐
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
           └──────── ambsar_drv: T/H phases and rst/rstn on vdda, make-before-break b/bn ◄┘
```

## Results

Figures are from the CI run: `.ci/run` on a clean clone of commit 1e8b2d8 with an empty HOME, 44.0 min (2640 s) on 8
cores, SIGNOFF PASS on all four configurations (ambsar, ambsar_dac, ambsar_crossings, ambsar_gradient) with every
planted fault caught.
Every bench that instantiates the DAC (dnl, codes, cmp, fullscale, loops, trim_settle, model) simulates the
capacitance extraction of the drawn DAC, made in the same run; the other blocks are not drawn and run from their
schematics, so signoff's report marks these rows "on the schematic". The model's parameters come from block
simulations in the same run at the same corner and draw. The trim word is searched at the row's process, 1.8 V and
27 C, then held at the row's supply and temperature, in the converter and in the dnl and model benches alike. The
kit draws threshold mismatch only (no current-factor term), so the draw figures leave that term out.

| row | limit | figure | where | view | status |
|---|---|---|---|---|---|
| dnl: worst of 40 draws at each of tt, slow and fast | <= 0.9 LSB | 0.53 LSB (slow, draw 21; 120 values 0.054-0.53; 0.45 at tt, 0.40 at fast) | dnl | extracted DAC | met |
| codes_tt | <= 1 LSB | 0 LSB | codes, tt | extracted DAC | met |
| codes_all | <= 2 LSB | 1 LSB (tt, slow and fast at 85 C); 0 elsewhere, 0 at tt at 8 MHz | codes | extracted DAC | met |
| supply | <= 400 uA | 203 uA | codes, tt | extracted DAC | met |
| comparator | <= 200 ns | 66.3 ns | cmp, slow | extracted DAC | met |
| gain_fast | <= 2 LSB | 0.63 LSB | fullscale, fast | extracted DAC | met |
| loops: worst phase margin | >= 45 deg | 55.1 deg (fast), every loop's DC gain above its minimum | loops | extracted DAC | met |
| sndr: worst of 40 draws at each of tt, slow and fast | >= 45 dB | 46.46 dB (slow, draw 9; 120 values 46.46-48.19) | model | model | met |
| model_t255 | <= 0.5 LSB | 0.28 LSB (fast; 0.09 at tt and at slow) | fullscale | model against extracted DAC | met |
| logic_bench | 0 failures | 0 | logic (Icarus) | model and RTL | met |
| logic_reset | 0 unknown outputs | 0 | logic_reset (Icarus) | RTL | met |
| flow_route | 0 violations | 0 | flow (ORFS, sky130hd) | routed register | met |
| flow setup and hold slack, slow and fast, 5 % derate | >= 0 ns | setup 22.89 / 24.28 ns, hold 1.140 / 0.195 ns (slow / fast) | flow | routed register | met |
| codes_800k (stretch) | <= 1 LSB | 0 LSB | codes, tt, 8 MHz | extracted DAC | met |
| gain_all (stretch) | <= 1 LSB | 0.63 LSB (fast; 0.21-0.63 over tt, slow, fast) | fullscale, nominal draw | extracted DAC | met; over 40 draws at slow and fast 1.008 LSB at worst (make fullscale-draws; pending: gain_all_draws) |
| trim_settle (project row) | <= 7.5 us | 5.93 us (fast; 4.76 at slow, 5.39 at tt) | trim_settle | extracted DAC | met; the aim of 5 us is missed at tt and fast (pending: trim_settle_5us) |
| sndr_nominal (project row) | >= 45 dB | 48.11 dB | model, tt | model | met |
| msb_ratio (ambsar_dac.toml) | <= 0.1 LSB | 0.011 LSB (slow) | dac_bits | extracted DAC | met |
| code_settle (ambsar_dac.toml) | <= 30 ns | 29.2 ns (fast; 26.0 at slow, 28.0 at tt) | dac_settle | extracted DAC | met |
| dac_area (ambsar_dac.toml) | <= 120,000 um2 | 102,996 um2 (519.5 x 198.3 um) | lvs | layout | met; the aim of 80,000 um2 is missed (pending: dac_area_aim) |
| gradient_step (ambsar_gradient.toml) | <= 0.05 LSB | 3.8e-05 LSB (1 mV/mm along +x) | gradient, tt | schematic with drawn positions | met |
| codes_crossings (ambsar_crossings.toml) | <= 2 LSB | 1 LSB at fs/1.98 V/85 C and at sf/1.62 V/-40 C | codes | extracted DAC | met |
| codes_split_supplies (ambsar_crossings.toml) | <= 2 LSB | 1 LSB at ff/85 C with vdda 1.98 V and vddd 1.62 V, 0 at ss/-40 C with vdda 1.62 V and vddd 1.98 V | codes | extracted DAC | met |

The noise sampled on the hold capacitor and the DAC's noise, rms at the input, is 0.198 LSB in the model at tt,
nominal draw, estimated from .noise (ngspice has no periodic noise analysis): 0.171 LSB sampled in track and
0.100 LSB of the DAC's current at full scale (model bench, the same CI run), within the plan's 0.2 LSB. The
track-and-hold's and the comparator's own noise while the input is held is not included in it, nor in the model's
noise. The DAC's share by group of devices is given by the dac_noise bench
(schematic; doc/design-notes.md, The DAC's shared path).

The drawn DAC is 519.5 x 198.3 um (102,996 um2 against the project's row of 120,000 and its aim of 80,000; 13.4 pF
of extracted wiring; doc/ambsar_dac_layout.png) and passes DRC in KLayout and Magic and LVS. Its stage-2 mirrors are
drawn point-symmetric bit by bit, so that a threshold gradient of 1 mV/mm moves the 127 to 128 step by at most
3.8e-05 LSB (gradient at tt, schematic with the drawn positions). The register routes on sky130hd in 1,987 um2, repaired and timed on the ss 1.60 V -40 C and
ff 1.95 V -40 C Liberty (ss_n40C_1v60 and ff_n40C_1v95, the slowest and fastest of the kit's within the macro's
-40 to 85 C). The datasheet (doc/datasheet.md) gives the
electrical characteristics with their runs, the trim report (doc/trim.md) the trim at each corner, and doc/model.md
the real-number model, its parameters and its long records (65,536-point ramp: DNL 0.12 LSB, INL 0.10 LSB; sine:
SNDR 46.8 dB, SFDR 79.7 dB at tt, model, on the circuits of 9c960e7; not run again since).

Crossings (doc/crossings.md, `make crossings`, schematic): every block's shortest bench at 13 crossings of
process, supply, temperature and passives, run on the circuits before the DAC's shared path changed (commit
9c960e7) and not run again whole since. Still missed there are the track-and-hold's noise and the headroom of its
memory and cascode in track, the comparator's peak excursion of x, the DAC's supply (now 81-82 uA against 70 with
the faster follower; dac_bits at tt, slow and fast, schematic) and its reference cascodes' headroom at fs and 85 C
(now 40 mV into triode at 1.98 V; `signoff sim crossings/sweep.toml dac_headroom` at five crossings, schematic). signoff/ambsar_crossings.toml holds the cases
that once failed, the whole converter's codes at two crossings and its codes with vdda and vddd apart at two more. Mismatch over the whole converter
(doc/mismatch.md, extracted DAC of the compact drawing): `make fullscale-draws` (on the circuits and benches of
649a39f) gives a worst gain error after trim of 1.008 LSB at slow (draw 1, trim word 19) and 0.586 LSB at fast over
40 draws each, within the 2 LSB row everywhere and within the stretch limit of 1 LSB on 79 draws of 80 (pending:
gain_all_draws; trim words 15-19); `make codes-draws` (on those of 72da6c3) gives a worst code error of 1 LSB at
slow and at fast over 8 draws each (limit 2). Everything not met is on the pending list
(signoff/pending), block budgets with their attempts in doc/design-notes.md, and the review findings with their runs
in doc/design_review.rst. The CI run took 168.8 CPU-min for ambsar.toml's benches (doc/cpu.md; aim 120), 27.7 for
ambsar_crossings.toml's, 7.5 for ambsar_dac.toml's and 2.1 for ambsar_gradient.toml's (the same table's code on
their run folders), and 216.1 CPU-min in all by time(1) around `.ci/run` (274.6 in the later CI run of 774809e, with the same
figures), over the budget of 200 (pending:
cpu_120); the same decks' spans move by up to 45 % with the machine's speed (doc/cpu.md, Effect on the table).

## Getting started

The machine needs ngspice (with d_cosim), Verilator, Icarus Verilog, Magic, Netgen, KLayout, Yosys, OpenROAD with
OpenROAD-flow-scripts under `FLOW_HOME`, Python 3 and the SKY130 kit under `PDK_ROOT`, and the project's sign-off
command `signoff`, a tool the project needs but does not contain. Only a run whose last line
reads SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on the list in signoff/pending.

    make typical      # builds the logic and the layout, and runs the converter at typical: trim, then 16 codes
    make test         # builds, makes build/venv, then the measurement code's tests (pytest)

`make signoff` runs every check of the configuration, and `.ci/run` is what CI runs: it builds, runs `make test`,
then `signoff run` on each configuration in signoff/ (ambsar, ambsar_dac, ambsar_crossings, ambsar_gradient), and
prints the open items. ambsar_gradient runs dac_bits on the DAC's schematic with each MOS threshold offset by 1 mV/mm
along x or y at its drawn position (`make gradient` runs it alone); its planted fault, bit 7's fourth row copied
instead of rotated, moves the step by 0.136 LSB against the row's 0.05. Longer runs are make targets whose results
are in doc/: `make crossings`, `make fullscale-draws`, `make codes-draws` with `make mismatch-report`,
`make model-histogram` and `make model-spectrum` (doc/model.md), and `make layout-png`. `make logic`,
`make logic-reset` and `make flow` run the register's benches and flow by hand. `make trim-report` (TRIM_RUNS) and
`make plots` (DNL_RUNS, SPECTRUM_CODES, PLOTS) write the trim report and the datasheet's plots
from sign-off run folders, by default build/signoff/ambsar.

## Ports

| port | direction | meaning |
|---|---|---|
| vdda | supply | analog blocks and the track-and-hold's and comparator's phases, 1.62-1.98 V |
| vddd | supply | logic, the DAC's bit drivers and the trim inputs, 1.62-1.98 V, independent of vdda |
| vss | ground | |
| iin | input | the input current, drawn out of the pin (0-51.2 uA) |
| iref | input | 2.0 uA reference, sourced into the pin |
| clk | input | 4 MHz clock (8 MHz stretch) |
| rst_n | input | asynchronous reset, low active |
| trim0..trim4 | input | static trim word at vddd's levels, 16 nominal |
| dout0..dout7 | output | code, loaded at the rising edge that ends a conversion |
| valid | output | high for the clock that follows that edge |

## Repository

| folder | contents |
|---|---|
| spice/ | one block a file (ambsar_iunit, ambsar_dac, ambsar_th, ambsar_cmp, ambsar_drv) and the macro (ambsar.spice) |
| rtl/ | the sequencer and SAR register, and the wrapper that ngspice's d_cosim loads through Verilator |
| model/ | the real-number model of the macro (Icarus) and its record testbench |
| tb/ | the register's self-checking bench around the model and its reset test (Icarus), and their run script |
| flow/ | the register's stock OpenROAD flow on sky130hd: configuration, constraints and the script that reads its slack |
| benches/ | ngspice decks of each block and of the rows |
| python/ambsar/ | DNL, gain, trim, code, SNDR and histogram measurements, the converter, comparator, model and gradient benches, the threshold-gradient netlist, the ngspice and Icarus drivers |
| tests/ | pytest cases; inputs the project writes are in tests/cases/ |
| signoff/ | the locked limits, the configurations (ambsar, ambsar_dac, ambsar_crossings, ambsar_gradient) and the pending list |
| layout/ | the DAC's Magic script (make layout writes build/layout) and its plot script |
| crossings/, mismatch/ | configurations of the sweeps outside CI |
| doc/ | the datasheet with its plots, the trim report, design notes, the review table (design_review.rst), the crossings and mismatch tables, the CPU table, the layout plot |
