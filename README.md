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

All figures below come from the schematic (no layout is drawn yet), from the CI run `signoff run
signoff/ambsar.toml` on a clean clone (SIGNOFF OPEN: the rows not built yet are on the pending list). The trim word
is searched at the row's process, 1.8 V and 27 C, then held at the row's supply and temperature.

| row | limit | figure | where | view | status |
|---|---|---|---|---|---|
| dnl: DNL, worst of 40 draws at each corner | <= 0.9 LSB | 0.47 LSB (tt 0.41, slow 0.47, fast 0.37) | slow, draw 4 | schematic | met on the schematic; the extracted DAC is pending |
| codes_tt: 16 inputs, typical | <= 1 LSB | 0 LSB | tt | schematic | met |
| codes_all: 16 inputs, every corner at -40 and 85 C | <= 2 LSB | 1 LSB | fast, 85 C | schematic | met |
| supply: vdda + vddd, 400 kS/s | <= 400 uA | 165 uA | tt | schematic | met |
| comparator: half-LSB difference resolved | <= 200 ns | 23.5 ns | slow | schematic | met on the schematic; the extracted DAC is pending |
| gain_fast: gain error from the searched T255 | <= 2 LSB | 0.12 LSB | fast | schematic | met |
| loops: worst phase margin | >= 45 deg | 47.6 deg (DAC gate-line loop) | fast | schematic | met |
| sndr: model, 40 draws | >= 45 dB | | | model | pending: the model is not built |
| model_t255: model against transistors | <= 0.5 LSB | | | model | pending: the model is not built |
| logic_bench, logic_reset, flow rows | | | | | pending: not built |
| codes_800k (stretch) | <= 1 LSB | 1 LSB | tt, 8 MHz | schematic | met |
| gain_all (stretch) | <= 1 LSB | 0.26 LSB (tt 0.21, fast 0.12) | slow | schematic | met |

Supply current over the codes inputs: 143-200 uA over the corners. DNL is taken against the endpoint LSB, so the
trim's gain does not enter it. The untrimmed comparator flip points lie -0.58 to -0.89 LSB from (k + 0.5) LSB at
word 16 (cmp bench, slow). Block figures and the budgets still missed are in docs/design-notes.md and on the pending
list; the review findings and their runs are in docs/review.md, and the CPU each bench takes is in docs/cpu.md.

## Getting started

The machine needs ngspice (with d_cosim), Verilator, Python 3 and the SKY130 kit under `PDK_ROOT`, and the
project's sign-off command `signoff`, a tool the project needs but does not contain. Only a run whose last line
reads SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on the list in signoff/pending.

    make typical      # builds the logic and runs the converter at typical: trim, then 16 codes
    make test         # builds, then the measurement code's tests (pytest)

`make signoff` runs every check of the configuration, and `.ci/run` is what CI runs: it installs the Python
packages in build/venv, builds, runs `make test`, then `signoff run` on each configuration in signoff/, and prints
the open items.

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
| signoff/ | the locked limits, the configuration and the pending list |
| docs/ | design notes, the review table, the CPU table |
