# VIEL datasheet

VIEL is a capless linear regulator hard macro on SKY130. It makes a clean 1.2 V rail from the 1.8 V input rail for the clock and receiver analog of an optical-link transceiver. It delivers 50 uA to 10 mA and rejects input-rail ripple by at least 30 dB at 1 MHz.

The load current flows through an nfet_01v8_lvt source follower that sits in a deep n-well tied to VOUT. A two-stage error amplifier on the 3.3 V auxiliary rail drives its gate. The amplifier is compensated indirectly. Its compensation capacitor Cc (16 pF) returns the gate signal to the split node of a split-length PMOS input pair instead of to the input pair's gates. That gives a left-half-plane zero and keeps the gate a low-impedance node near 1 MHz, where a plain Miller capacitor would leave the gate weak and let VIN ripple through the follower's drain-gate capacitance. A 24 kohm divider with a 9.8 pF feedforward capacitor closes the loop, and a 200 pF MIM capacitor on VOUT is part of the macro.

```
 VAUX ──┬───────────────┐
        │               │
   ┌────┴────┐  ibn ┌───┴────────────┐ gate  ┌──────────┐
   │  bias   ├─────►│ error amplifier├──┬───►│   pass   │◄── VIN
   │ beta    │      │ split-length   │  │    │ lvt NMOS │
   │ mult.   │      │ PMOS pair, Cc  │  │    │ in DNW   │
   └─────────┘      └──▲───────▲─────┘  └────┤  clamp   │
           VREF 0.6 V ─┘       │ fb          └────┬─────┘
                               │                  │ VOUT ──┬── 200 pF MIM
                               │             ┌────┴────┐   │
                               └─────────────┤ divider ├───┘
                                             └─────────┘       VSS
```

| Block | Contents |
|---|---|
| viel_bias | beta multiplier on VAUX with its start-up circuit, 4 uA out at tt |
| viel_erramp | split-length PMOS pair in common centroid (W/L 72/4 a side, 3.5 um source-side and 0.5 um drain-side halves), NMOS mirror, second stage, Cc, and Cg (12 pF) with about 700 ohm in series on the gate, bias-line filter |
| viel_pass | nfet_01v8_lvt follower, W = 3 mm, L = 0.5 um, in deep n-well on VOUT |
| viel_clamp | two stacked lvt diodes from the gate to VOUT, which hold the gate-source voltage below 1.8 V while VOUT is low |
| viel_divider | eight 3 kohm res_high_po units, 9.8 pF with 20 kohm in series across the upper half |
| viel_outcap | 200 pF MIM capacitor on VOUT |

The lineage of this design used a charge pump above the input rail and a pre-regulator. Both are left out. A link chip already has a 3.3 V auxiliary rail, which lifts the gate drive about 0.9 V above the highest gate voltage the pass device needs, and a pump's clock ripple and current would spoil the rejection. The 1.8 V input stays within thin-oxide limits, so no pre-regulator is needed.

## Ports

| Pin | Direction | Range | Function |
|---|---|---|---|
| VIN | supply | 1.62 to 1.98 V | pass device drain, the rail whose ripple is rejected |
| VAUX | supply | 2.97 to 3.63 V | bias and error amplifier |
| VREF | input | 0.600 V from about 10 kohm | reference from the host bandgap, a gate input only |
| VOUT | output | 1.2 V, 0 to 10 mA (specified 50 uA to 10 mA) | regulated output with 200 pF on chip |
| VSS | ground | 0 V | |

## Operating conditions

| Condition | Range |
|---|---|
| Junction temperature | −40 to 105 °C |
| VIN | 1.62 to 1.98 V |
| VAUX | 2.97 to 3.63 V |
| Load current | 50 uA to 10 mA specified, 0 allowed (the divider's 50 uA keeps the loop biased) |
| External capacitance on VOUT | 0 to 200 pF |

You can add up to 200 pF of your own decoupling on VOUT. Beyond that, the output pole at light load falls below the loop's crossover and the phase margin at 50 uA drops under 45°. With no external load the phase margin stays above 40° at every corner up to 200 pF.

There is no enable. The regulator runs whenever both rails are up, in either order. With VIN first, VOUT stays near 0 V until VAUX has come up, and then rises to 1.2 V within the start-up time below. With VAUX first, the amplifier drives the gate up before VIN arrives, and the clamp holds the gate about 1.3 V above VOUT. When VIN then ramps, VOUT follows it above 1.2 V until the loop takes over, up to 1.41 V at the locked corners and 1.415 V at the corner crossings (50 uA). Your 1.8 V loads must tolerate that short overshoot, or you bring VIN up first. Power-down in either order never takes VOUT more than 2.1 mV below ground, so the deep n-well junction never conducts.

The noise figures are VIEL's own, with the reference source taken as noiseless. The reference's own noise reaches VOUT with a gain of two, so you add twice your reference's noise density to the output noise.

## Electrical characteristics

Minimum, typical and maximum are taken over the four corners below, and for the output voltage over 30 fixed-seed mismatch samples at each corner. Every figure comes from the run of `signoff run signoff/viel.toml` that `bash .ci/run` made in a fresh clone of commit b2dad00 on 2026-12-24. In that run the error amplifier, the clamp and the pass device are simulated from their Magic extraction and the bias generator, divider and output capacitor from their schematics ("extracted core"). Model figures come from the `model` bench in the same run, which fits the Python model in `model/` from block simulations at the same corner and load.

| Corner | Process | VIN | VAUX | Temperature | Resistors and capacitors |
|---|---|---|---|---|---|
| tt | typical | 1.80 V | 3.30 V | 27 °C | typical |
| ss_cold | slow | 1.62 V | 2.97 V | −40 °C | high |
| ss_hot | slow | 1.62 V | 2.97 V | 105 °C | high |
| ff_hot | fast | 1.98 V | 3.63 V | 105 °C | low |

| Parameter | Conditions | Min | Typ | Max | Limit | Source |
|---|---|---|---|---|---|---|
| Output voltage | 50 uA to 10 mA, untrimmed | 1.1917 V | 1.1942 to 1.2076 V | 1.2083 V | 1.164 to 1.236 V | extracted core |
| Phase margin | 50 uA and 10 mA, 10 pF | 66.2° | 71.1° (50 uA) | 94.6° | ≥ 45° | extracted core |
| Phase margin | 50 uA and 10 mA, 200 pF | 53.4° | 59.4° (50 uA) | 94.3° | ≥ 45° | extracted core |
| Phase margin | no load, 10 pF and 200 pF | 43.3° | 47.7° (200 pF) | 64.0° | ≥ 40° | extracted core |
| Phase margin | ff, −40 °C, 50 uA and 10 mA, 10 and 200 pF | 61.3° | | 93.0° | ≥ 45° | extracted core |
| Gain margin | 50 uA and 10 mA, 10 and 200 pF | 12.5 dB | 12.5 dB (10 mA) | 20.4 dB | ≥ 10 dB | extracted core |
| Gain margin | ff, −40 °C, 50 uA and 10 mA, 10 and 200 pF | 11.0 dB | | 18.5 dB | ≥ 10 dB | extracted core |
| Load-step deviation | 50 uA to 10 mA and back, 1 us edges, 10 pF | 81.2 mV | 88.2 mV | 113.8 mV | ≤ 120 mV | extracted core |
| Load-step deviation | the same with 200 pF | 76.6 mV | 84.8 mV | 113.8 mV | ≤ 120 mV | extracted core |
| Rejection at 1 MHz | 50 uA, 1 mA, 10 mA | 34.7 dB | 37.0 dB (50 uA) | 40.9 dB | ≥ 30 dB | extracted core |
| Rejection at 10 MHz | 50 uA, 1 mA, 10 mA | 26.9 dB | 28.9 dB (1 mA) | 38.9 dB | ≥ 20 dB (stretch) | extracted core |
| Line-step deviation | 200 mV in 2 us, 50 uA and 10 mA | 0.27 mV | 0.33 mV | 0.47 mV | ≤ 40 mV | extracted core |
| Quiescent current | both rails, divider included, no load | | 127.6 uA | | ≤ 150 uA at tt | extracted core |
| Start-up settling to 2 % | 10 us ramps, either order, 50 uA and 10 mA | 0 us | 3.79 us | 7.86 us | ≤ 20 us | extracted core |
| Bias settling | after a 10 us and a 1 ms VAUX ramp | 0 us | 0 us | 0.068 us | ≤ 10 us | extracted core |
| Bias settling | 1 ms ramp, ss_cold, 30 mismatch samples | 0 us | | 0 us | ≤ 10 us | extracted core |
| Bias current | operating point from zero current, ss_cold and ff_hot | 2.80 uA | | 5.72 uA | 2.2 to 7.5 uA | extracted core |
| Gate-source voltage | power-up, either order | 0.35 V | 1.34 V | 1.39 V | ≤ 1.8 V | extracted core |
| Gate-source voltage | power-down, either order | 0.29 V | 1.36 V | 1.42 V | ≤ 1.8 V | extracted core |
| Lowest VOUT | power-down, either order | −2.0 mV | −2.0 mV | −0.4 mV | ≥ −0.2 V | extracted core |
| Clamp current | largest operating gate-source voltage | 0.0005 uA | 0.010 uA | 0.092 uA | ≤ 1 uA | extracted core |
| Clamp current | ff_hot, 30 mismatch samples | 0.088 uA | | 0.102 uA | ≤ 1 uA | extracted core |
| Output error in the whole-macro run | power-up, load and line steps | 0.042 % | 0.095 % | 0.253 % | ≤ 3 % | extracted core |
| Output noise, 10 Hz to 10 MHz | 50 uA and 10 mA, transistors | 40.6 uV | 46.8 uV (50 uA) | 58.0 uV | ≤ 60 uV (stretch) | extracted core |
| Output noise, 10 Hz to 10 MHz | 50 uA and 10 mA, model | 40.9 uV | 47.3 uV (50 uA) | 59.0 uV | ≤ 60 uV (stretch) | model |
| Model rejection at 1 MHz against the transistors | 50 uA and 10 mA | 0.05 dB | 0.20 dB (50 uA) | 0.25 dB | ≤ 3 dB | model |
| Output error from offset, 3 sigma | pair and mirror threshold mismatch | 7.6 mV | 7.8 mV | 8.2 mV | | model |

## Curves

Each curve is at tt on the extracted core, drawn by `scripts/datasheet_plots.py` (`make datasheet-plots`) on commit b2dad00. The script reruns signoff's generated decks with their waveforms written out and adds the model's curve where it has one.

![Rejection](img/curve_rejection.png)

Rejection from VIN to VOUT falls with the loop gain up to about 1 MHz and then rests on the follower's own gm/gds and its gate's low impedance. At 1 mA and 10 mA it dips between 20 and 50 MHz, above the loop's reach.

![Loop gain](img/curve_loop.png)

The loop gain crosses unity near 1 MHz at both loads. Above the crossover the split pair's zero holds the phase near −90° up to a few MHz. The plot stops at 100 MHz. Above that the broken-loop bench's gain rises again through the capacitive paths around the break, with its phase near −280°. A 2 mA, 1 ns current pulse into VOUT at tt and 10 mA, run once outside CI on the same decks, is below 0.1 mV peak to peak 30 ns after the pulse and keeps falling, with no ringing at those frequencies.

![Load step](img/curve_load_step.png)

![Line step](img/curve_line_step.png)

![Start-up](img/curve_startup.png)

With VAUX first (right), the clamp holds the gate about 1.3 V above VOUT until VIN arrives, and VOUT then follows VIN up to about 1.35 V before the loop pulls it back to 1.2 V.

![Output noise](img/curve_noise.png)

## Model

The model in `model/` writes the regulator as the small-signal node equations of its split-length loop: the split node, the first-stage output and the gate of the amplifier, with the tail node carried inside the split node's conductance and the fraction k of the Cc current that reaches the first-stage output. The pass device, the divider with its feedforward branch and the output capacitance close the loop. Every parameter is fitted at the row's corner and load from simulations of the blocks alone, with the drawn blocks read from their extraction. `doc/notes/model.rst` gives the equations and how each parameter is obtained.

The model predicts the rejection against frequency, the margins, the output noise from the blocks' `.noise` densities, the 3-sigma output error from the pair's and mirror's threshold mismatch (from the kit's mismatch coefficients), and the 50 uA to 10 mA load step. The table puts each prediction beside its transistor figure from the same run. The load step's transistor figure is the `load_step` row's, and the offset's is three times the standard deviation of the output over the 30 mismatch samples of the output rows.

| Corner, load | Rejection 1 MHz, model / transistors | Rejection 10 MHz | Phase margin | Gain margin | Noise |
|---|---|---|---|---|---|
| tt, 50 uA | 36.85 / 37.05 dB | 38.80 / 38.44 dB | 69.7 / 71.1° | 17.4 / 18.6 dB | 47.3 / 46.8 uV |
| tt, 10 mA | 39.64 / 39.74 dB | 29.85 / 29.74 dB | 91.6 / 93.2° | 13.6 / 12.8 dB | 51.8 / 51.2 uV |
| ss_cold, 50 uA | 36.17 / 36.33 dB | 38.45 / 37.95 dB | 75.1 / 76.2° | 18.7 / 19.7 dB | 40.9 / 40.6 uV |
| ss_cold, 10 mA | 37.92 / 37.97 dB | 29.88 / 29.47 dB | 93.4 / 94.6° | 13.9 / 13.2 dB | 45.9 / 45.6 uV |
| ss_hot, 50 uA | 34.52 / 34.70 dB | 39.43 / 38.92 dB | 67.4 / 68.3° | 18.5 / 19.4 dB | 49.3 / 49.0 uV |
| ss_hot, 10 mA | 36.36 / 36.44 dB | 27.72 / 26.86 dB | 92.2 / 93.4° | 14.7 / 14.3 dB | 56.4 / 56.3 uV |
| ff_hot, 50 uA | 37.07 / 37.32 dB | 38.81 / 38.45 dB | 64.6 / 66.2° | 16.2 / 17.5 dB | 54.9 / 54.1 uV |
| ff_hot, 10 mA | 40.73 / 40.87 dB | 29.07 / 29.00 dB | 89.6 / 91.6° | 13.4 / 12.8 dB | 59.0 / 58.0 uV |

| Corner | Load step, model / transistors | Output error, 3 sigma, model / 30 samples |
|---|---|---|
| tt | 87.8 / 88.2 mV | 7.8 / 10.1 mV |
| ss_cold | 81.2 / 81.2 mV | 8.2 / 10.3 mV |
| ss_hot | 114.1 / 113.8 mV | 7.6 / 9.9 mV |
| ff_hot | 97.5 / 98.1 mV | 7.6 / 10.0 mV |

The rejection at 1 MHz agrees within 0.25 dB everywhere. What remains is the error of the amplifier's fit, which misses its own block runs by a few percent at 1 MHz. The phase margin reads 0.9 to 2.0° low. The gain margin reads about 1 dB low at 50 uA and up to 0.8 dB high at 10 mA, where it is set by the local loop through Cc near 15 to 20 MHz, above the band in which the tail is fitted. The rejection at 10 MHz follows the same band and reads up to 0.9 dB high at ss_hot and 10 mA. The model's noise lies 0.1 to 0.9 uV above the noise bench, and the excess was not traced further.

The model's output error is about three quarters of the spread that the transistors show under mismatch. It holds only the pair's and the mirror's thresholds, while the 30 samples also vary the bias generator, the second stage and the divider's ratio, and the samples' own 3-sigma estimate from 30 points is uncertain by about 13 %.

The planted fault `outcap_on_vin` ties the output capacitor's bottom plate to VIN. The model still takes the capacitor from its own cell, so it disagrees with the transistors. In the same run the fault was caught: at 50 uA the transistors' rejection at 1 MHz falls to a few dB and the model's error is about 30 dB. At 10 mA the pass device's gm holds VOUT against the capacitor and the error stays under 2 dB.

## Layout

The drawn core, from `make layout-png` on commit dcc9d45:

| Error amplifier (246 × 117 um) | Clamp | Pass device |
|---|---|---|
| ![viel_erramp](img/layout_viel_erramp.png) | ![viel_clamp](img/layout_viel_clamp.png) | ![viel_pass](img/layout_viel_pass.png) |

Each cell is clean in DRC (the kit's KLayout deck and Magic's full rules) and matches its schematic in LVS, in the same CI run. The split-length pair sits in common centroid with dummies at its ends, with the interdigitated NMOS mirror and the second stage in the row below. Cc, the gate resistor and Cg lie to the right, and the bias-line filter with its 5 pF capacitor above. The pass device is five rows of 60 fingers of 10 um that share their junctions. It and the clamp sit in deep n-well with the p-well and deep n-well on VOUT, inside substrate guard rings.
