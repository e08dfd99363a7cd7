# ambsar: 8-bit current-mode SAR ADC

ambsar is an 8-bit successive-approximation ADC hard macro for SKY130 that converts an input current of 0 to
51.2 uA (200 nA per LSB) at 400 kS/s from a 4 MHz clock. A conversion takes ten clocks: two of track and eight
decisions. One macro serves each channel of an X-ray readout ASIC, behind the channel's charge-to-current
converter. The DAC is a two-stage cascaded current-mirror array in which bit x's gain is the product k1x * k2x =
2^x, so the spread of device sizes is 32 rather than 128 and every matched unit can be long. A 5-bit word trims the
gain once at 27 C and 1.8 V; offset is not trimmed.

## Block diagram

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
   │ dummy switch   │                  │ reset switch, │      │ register           │
   └───────▲────────┘                  │ bounded x     │      └─────────┬──────────┘
           │                           └───────▲───────┘                │ trk, rst, b[7:0]
           └──────── ambsar_drv: T/H phases and rst/rstn on vdda, make-before-break b/bn ◄┘
```

The track-and-hold (ambsar_th) samples the input current on a hold capacitor and, in hold, delivers it to the
summing node x, where the DAC sinks the trial current. The comparator (ambsar_cmp) is reset while the clock is high
and integrates the net current into x while it is low; cmp = 1 means that the input exceeds the trial, and the bit
is kept. The unit-current mirror (ambsar_iunit) derives the DAC's unit current itr and every bias line from the
2.0 uA reference, scaled by the trim word t.

## Pins

| pin | direction | function |
|---|---|---|
| vdda | supply | analog supply, also of the track-and-hold's and comparator's phases |
| vddd | supply | logic, the DAC's bit drivers and the trim inputs |
| vss | ground | |
| iin | input | input current, drawn out of the pin, 0 to 51.2 uA |
| iref | input | 2.0 uA reference, sourced into the pin |
| clk | input | conversion clock, 4 MHz |
| rst_n | input | asynchronous reset, active low |
| trim0..trim4 | input | static gain trim word at vddd's levels, 16 nominal |
| dout0..dout7 | output | output code, loaded at the rising clock edge that ends a conversion |
| valid | output | high for the clock cycle that follows that edge |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| vdda, vddd (independent of each other) | 1.62 | 1.8 | 1.98 | V |
| ambient temperature | -40 | 27 | 85 | C |
| input current | 0 | | 51.2 | uA |
| reference current into iref | | 2.0 | | uA |
| clock frequency | | 4 | 8 (stretch) | MHz |
| trim word | 0 | 16 | 31 | |

The characterisation source drives iin through 20 MOhm in parallel with 0.5 pF, with 5 ns edges, and the reference
has 1 GOhm and 1 pF beside it.

## Electrical characteristics

The corners are tt (typical process, 1.8 V, 27 C), slow (ss, 1.62 V, -40 C) and fast (ff, 1.98 V, 85 C). The trim
word is searched at the corner's process, 1.8 V and 27 C and then held at the corner's supply and temperature.
Mismatch figures cover the fixed-seed draws named; elsewhere the nominal draw is used. The view "extracted DAC" is
the DAC simulated from the capacitance extraction of its layout with the other blocks on their schematics. Runs
named "CI" are the sign-off run of the project's CI on a clean clone of commit 1e8b2d8. Runs named "BENCH, sim"
were made for this datasheet, as `signoff sim signoff/ambsar.toml BENCH` at the corners named, on the circuits of
that commit. The kit
draws threshold mismatch only, with no current-factor term, so the draw figures leave that term out.

| parameter | conditions | min | typ | max | unit | run | view |
|---|---|---|---|---|---|---|---|
| resolution | | | 8 | | bit | design | |
| conversion rate | fclk = 4 MHz, ten clocks a conversion | | 400 | | kS/s | design | |
| conversion rate, stretch | fclk = 8 MHz, codes within 1 LSB at tt | | 800 | | kS/s | codes_800k, CI | extracted DAC |
| full scale | | | 51.2 | | uA | design | |
| LSB | | | 200 | | nA | design | |
| DNL, worst step of a draw | after trim, 40 draws at each of tt, slow and fast | 0.054 | | 0.53 | LSB | dnl, CI | extracted DAC |
| INL, worst code of a draw | as DNL, endpoint line | 0.053 | | 0.38 | LSB | dnl, CI | extracted DAC |
| code error, 16 inputs at (k + 0.5) LSB | nominal draw; tt at 27 C, and tt, slow and fast each at -40 and 85 C | | 0 | 1 | LSB | codes, CI | extracted DAC |
| code error, 16 inputs, crossings | nominal draw; fs at 1.98 V and 85 C, sf at 1.62 V and -40 C; vdda and vddd apart: ff at 85 C with vdda 1.98 V and vddd 1.62 V, ss at -40 C with vdda 1.62 V and vddd 1.98 V | | | 1 | LSB | codes, CI (ambsar_crossings.toml) | extracted DAC |
| code error, 16 inputs | 8 draws at slow and 8 at fast | | | 1 | LSB | make codes-draws (72da6c3) | extracted DAC |
| offset, first transition | flip point with code 1 on trial, less 1 LSB; word 16, tt | | -0.42 | | LSB | cmp, sim (tt, b74e904) | extracted DAC |
| comparator flip-point offset | 13 crossings of process, supply and temperature | -0.093 | | 0.083 | LSB | cmp_resolve, make crossings | schematic |
| gain error before trim | nominal draw, word 16, at the trim point | 0.48 | 0.52 | 0.55 | LSB | fullscale, CI, tt, slow and fast | extracted DAC |
| trim residual | nominal draw, trimmed word (17), at the trim point | 0.45 | 0.45 | 0.49 | LSB | fullscale, CI, tt, slow and fast | extracted DAC |
| trim word found | 40 draws at slow and 40 at fast | 15 | | 19 | | make fullscale-draws (649a39f) | extracted DAC |
| gain error after trim | nominal draw, tt, slow and fast | 0.21 | 0.45 | 0.63 | LSB | fullscale, CI | extracted DAC |
| gain error after trim | 40 draws at slow and 40 at fast | | | 1.008 | LSB | make fullscale-draws (649a39f) | extracted DAC |
| SNDR | 4096-point coherent sine 0.26 dB below full scale, noise estimated from .noise (sampled and DAC noise; not the track-and-hold's and the comparator's own noise while the input is held); 40 draws at each of tt, slow and fast | 46.46 | 48.11 | 48.19 | dB | model, CI (typical: nominal draw at tt) | model |
| ENOB | (SNDR - 1.76 dB) / 6.02 dB, as SNDR | 7.42 | 7.70 | 7.71 | bit | model, CI | model |
| noise sampled on the hold capacitor and the DAC's noise, rms at the input | nominal draw at tt, estimated from .noise: sampled 0.171, DAC at full scale 0.100; the track-and-hold's and the comparator's own noise while the input is held is not included | | 0.198 | | LSB | model, CI | model parameters from the extracted DAC |
| 255th transition, model against transistors | nominal draw, same word, tt, slow and fast | 0.09 | 0.09 | 0.28 | LSB | fullscale, CI | model, extracted DAC |
| supply current, vdda + vddd | 400 kS/s, averaged over 16 conversions; slow at -40 C, tt at 27 C, fast at 85 C | 169 | 203 | 252 | uA | codes, CI | extracted DAC |
| comparator decision time | half-LSB difference about the flip point at codes 1, 127 and 254, with and without an overdriven cycle before; tt and slow | | 0 | 66.3 | ns | cmp, sim (tt, b74e904), cmp, CI (slow) | extracted DAC |
| feedback loops, least phase margin | every loop, tt, slow and fast | 55.1 | | | deg | loops, CI | extracted DAC |
| power-up time | 10 us supply ramp; full-scale current within 0.5 LSB (within 0.05 LSB: 32.6, 33.6 and 34.7 us at fast, tt and slow) | 27.0 | 28.7 | 30.6 | us | powerup, sim, tt, slow and fast (1e8b2d8) | extracted DAC |
| trim settling time | 8-word step; full-scale current within 0.05 LSB | 4.76 | 5.39 | 5.93 | us | trim_settle, CI | extracted DAC |
| area of the drawn DAC | 519.5 x 198.3 um; the project's row allows 0.12 | | 0.103 | | mm2 | make layout; dac_area, CI | layout |
| register timing | sky130hd, 4 MHz, 5 % derate; setup and hold slack at ss_n40C_1v60 and ff_n40C_1v95 | 0.195 | | 24.28 | ns | flow, CI | routed register |

The offset at slow and fast is not measured by any run of the CI; offset is also part of every code and gain-error figure
above. A decision time of 0 ns means that cmp had already passed its threshold when the reset was released. The
other blocks are not drawn, so the area of the macro is not known.

## Timing

A conversion is a frame of ten clock cycles, numbered by the value of the sequencer's cycle counter after each
rising edge. The track-and-hold tracks in cycles 9 and 0 and holds from the rising edge that starts cycle 1. In
cycles 1 to 8 the DAC presents a trial with one bit more than the bits already decided (t7 is bit 7 on trial); the
comparator is reset while clk is high and integrates while clk is low, and the next rising edge keeps or clears the
bit. The rising edge that ends cycle 8 loads dout with the code and sets valid for one cycle, and tracking of the
next input starts on the same edge. Every bit is steered to the dump while the input is tracked.

```
cycle     9     0     1     2     3    ...    7     8     9     0     1
clk     |‾‾|__|‾‾|__|‾‾|__|‾‾|__|‾‾|__ ...  |‾‾|__|‾‾|__|‾‾|__|‾‾|__|‾‾|__
trk     ‾‾‾‾‾‾‾‾‾‾‾‾|_________________ ...  ____________|‾‾‾‾‾‾‾‾‾‾‾|_____
rst     ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|__|‾‾|__|‾‾|__ ...  |‾‾|__|‾‾|__|‾‾‾‾‾‾‾‾‾‾‾‾‾‾|__
b[7:0]    00    00    t7    t6    t5   ...    t1    t0    00    00    t7
valid   |‾‾‾‾‾|_______________________ ...  ____________|‾‾‾‾‾|___________
dout    ══════════════ code n-1 ══════ ...  ════════════╪════ code n ═════
```

| parameter | at 4 MHz | at 8 MHz (stretch) |
|---|---|---|
| clock period | 250 ns | 125 ns |
| track time, cycles 9 and 0 | 500 ns | 250 ns |
| comparator integration, low half of a decision cycle | 125 ns | 62.5 ns |
| conversion time, ten cycles | 2.5 us | 1.25 us |
| latency, sample edge to dout | 8 cycles, 2.0 us | 1.0 us |

The comparator's decision must be complete within the low half of a decision cycle, less the logic's setup time.
Its worst decision time, 66.3 ns at slow (cmp, CI, extracted DAC), leaves 58 ns of the 125 ns at 4 MHz. At 8 MHz, a stretch held
at tt only, that decision would not fit the 62.5 ns at slow.

## Gain trim

The trim is made once on the production tester at 27 C and 1.8 V. Word t sets itr to 800 nA·(1 + (t-16)/256), the
current of the DAC's four reference units, so that each stage-1 unit carries 200 nA·(1 + (t-16)/256). A step of about
0.39 % moves the 255th transition (T255, ideally 51.0 uA) by about one LSB. The
word is found by a successive approximation with the input held at 51.0 uA. For each trial word the register is
held in reset for 7.5 us while the DAC settles, and one conversion is made; code 255 means that T255 lies at or
below 51.0 uA, so the trial bit is kept. The five conversions give t_f, the largest word whose T255 is not above
51.0 uA. One more conversion at t_f + 1, with the input raised by half a step, keeps whichever of t_f and t_f + 1
lies nearer. The procedure takes six conversions and about 60 us. The report "Gain trim" (made by
`make trim-report`) gives the word, the residual and the gain error before and after trim at each corner.

## Power-up and trim settling

After the supply ramps up, the full-scale current of the unit mirror and DAC needs 28.7 us at tt (27.0 us at fast,
30.6 us at slow) to come within 0.5 LSB of its final value, and 33.6 us (32.6, 34.7) to come within 0.05 LSB
(powerup, sim on 1e8b2d8: a 10 us ramp of vdda and vddd from zero with the reference current ramped with them, word
16, every bit steered to x, the time counted from the end of the ramp, gear integration).
Conversions and the trim search must not start before that time has passed. A new trim word settles to 0.05 LSB
within 5.93 us (trim_settle, CI, worst of tt, slow and fast); the trim search waits 7.5 us after each write.

## Curves

![Transfer of the worst DNL draw](ambsar_transfer.png)

Transfer of draw 21 at slow, the draw with the largest DNL (0.53 LSB) of the 120 draws of dnl in CI (40 at
each of tt, slow and fast). The curve is the code that an ideal comparator's
successive approximation gives on that draw's 256 DAC levels, against the ideal staircase, with the codes about the
major carry enlarged. The levels are the trimmed DAC's bit currents into x held at half the supply, so the
track-and-hold and the comparator are not part of this curve. Run: dnl, CI, `make plots`; view: extracted
DAC, unit mirror on its schematic.

![DNL and INL of the worst DNL draw](ambsar_dnl.png)

DNL and INL of the same draw, against the endpoint line (run and view as above).

![Output spectrum of the model](ambsar_spectrum.png)

Output spectrum of the model at tt on the nominal draw: a 4096-point coherent sine of 1021 cycles, 0.26 dB below
full scale, with noise estimated from .noise applied as one seeded sample a conversion; SNDR 48.1 dB, ENOB 7.70.
Run: model, CI (the sndr_nominal row's run), `make plots`; view: model, its parameters from the extracted DAC and
the other blocks' schematics.

![Layout of the DAC](ambsar_dac_layout.png)

Layout of ambsar_dac, 519.5 x 198.3 um, drawn in Magic from the kit's device generators (`make layout`,
`make layout-png`); it passes DRC in KLayout and Magic and LVS (CI). From the bottom: eight bands of stage-2
mirrors, each bit point-symmetric about its own centre, with their cascodes, the steering switches and the follower
at the bands' right ends; the stage-1 array of 13 x 11 sites with the MIM capacitors over it; the metal3 trunks at
the right.
