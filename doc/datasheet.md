# VIEL datasheet

VIEL is a capless linear regulator hard macro on SKY130. It makes a clean 1.2 V rail from the 1.8 V input rail for the clock and receiver analog of an optical-link transceiver. It delivers 50 uA to 10 mA and rejects input-rail ripple by at least 30 dB at 1 MHz.

The load current flows through an nfet_01v8_lvt source follower that sits in a deep n-well tied to VOUT. A two-stage error amplifier on the 3.3 V auxiliary rail drives its gate. The amplifier is compensated indirectly. Its compensation capacitor Cc (16 pF) returns the gate signal to the split node of a split-length PMOS input pair instead of to the input pair's gates. That gives a left-half-plane zero and keeps the gate a low-impedance node near 1 MHz, where a plain Miller capacitor would leave the gate weak and let VIN ripple through the follower's drain-gate capacitance. A 24 kohm divider with a 9.8 pF feedforward capacitor closes the loop, and a 226 pF MIM capacitor on VOUT (at least 200 pF at every corner) is part of the macro. An enable input switches it on and off. It starts only with VIN present, ramps its reference so that VOUT rises without overshoot, and discharges VOUT while off. The macro is drawn whole, 517.7 by 381.1 um, and comes with a LEF abstract.

```
 VAUX ──┬───────────────┬──────────────────────┐
        │               │                      │
   ┌────┴────┐  ibn ┌───┴────────────┐   ┌─────┴──────┐ cgate ┌──────────┐
   │  bias   ├─────►│ error amplifier│   │ cascode    ├──────►│ cascode  │◄── VIN
   │ beta    │      │ split-length   │   │ bias, copy │       │ lvt NMOS │
   │ mult.   │      │ PMOS pair, Cc  │   │ and lift,  │       ├──────────┤
   └─────────┘      └──▲───────▲───┬─┘   │ 100 pF     │       │   pass   │
                       │       │   │     └─────▲──────┘       │ lvt NMOS │
           VREF 0.6 V ─┘    fb │   │ gate      │              │ in DNW   │
                               │   └───────────┴─────────────►│  clamp   │
                               │                              └────┬─────┘
                               │                                   │ VOUT ──┬── 200 pF MIM
                               │                              ┌────┴────┐   │
                               └──────────────────────────────┤ divider ├───┘
                                                              └─────────┘       VSS
```

| Block | Contents |
|---|---|
| viel_bias | beta multiplier on VAUX with its start-up circuit, 4 uA out at tt |
| viel_erramp | split-length PMOS pair in common centroid (W/L 72/4 a side, 3.5 um source-side and 0.5 um drain-side halves), NMOS mirror, second stage, Cc, and Cg (24 pF) with about 350 ohm in series on the gate, bias-line filter |
| viel_pass | nfet_01v8_lvt follower, W = 3 mm, L = 0.5 um, in deep n-well on VOUT |
| viel_clamp | two stacked lvt diodes from the gate to VOUT, which hold the gate-source voltage below 1.8 V while VOUT is low |
| viel_divider | eight 3 kohm res_high_po units of 5.73 by 51.6 um, interleaved, 9.8 pF with 20 kohm in series across the upper half |
| viel_outcap | one 508 by 222.5 um MIM plate on VOUT, 226 pF typical and 201 pF at the low-capacitance corner |
| viel_enable | EN's weak pull-down, two inverters on VIN, a level shifter to VAUX with no static current, and the gate that makes run from EN and the VIN detector |
| viel_vinok | a 1.8 Mohm divider of VIN, switched off with EN, and a comparator on VAUX against VREF with hysteresis from a shorted part of the divider |
| viel_softstart | a thin-oxide NMOS follower from VREF to the amplifier's reference input, its gate ramped by a quarter of the bias current into 1.5 pF, and 9.8 pF on the reference input |
| viel_discharge | two thick-oxide NMOS switches that, while off, tie the gate to VOUT and pull VOUT to VSS |

The lineage of this design used a charge pump above the input rail and a pre-regulator. Both are left out. A link chip already has a 3.3 V auxiliary rail, which lifts the gate drive about 0.9 V above the highest gate voltage the pass device needs, and a pump's clock ripple and current would spoil the rejection. The 1.8 V input stays within thin-oxide limits, so no pre-regulator is needed.

## Ports

| Pin | Layer and edge | Direction | Range | Function |
|---|---|---|---|---|
| VIN | metal 5, bottom edge at the right | supply | 1.62 to 1.98 V | pass device drain, the rail whose ripple is rejected |
| VAUX | metal 4, left edge | supply | 2.97 to 3.63 V | bias and error amplifier |
| VREF | metal 3, bottom edge | input | 0.600 V from about 10 kohm | reference from the host bandgap, a gate input only |
| EN | metal 1, left edge | input | 0 to 1.98 V | enable from the host's 1.8 V logic: on at 1.2 V and above, off at 0.5 V and below, weak pull-down |
| VOUT | metal 5, right edge | output | 1.2 V, 0 to 10 mA (specified 50 uA to 10 mA) | regulated output with 226 pF on chip |
| VSS | metal 5, bottom edge at the left | ground | 0 V | |

The LEF abstract (`build/layout/viel.lef`, written by `make layout`) gives each pin's shape and covers the rest of the macro with obstructions on every layer. VIN, VOUT and VSS run on metal 5 straps 10 um wide, which carry 30 mA at 105 °C. The kit's technology LEF gives metal 5 an average current of 10.17 mA/um at a junction temperature of 90 °C. Derated to 105 °C by Black's law with an activation energy of 0.9 eV (a factor of 0.32) that is 3.3 mA/um, so 30 mA needs 9.2 um. The via arrays onto the pass device's buses are sized by the same derating of the kit's per-via figures.

## Operating conditions

| Condition | Range |
|---|---|
| Junction temperature | −40 to 105 °C |
| VIN | 1.62 to 1.98 V |
| VAUX | 2.97 to 3.63 V |
| Load current | 50 uA to 10 mA specified, 0 allowed (the divider's 50 uA keeps the loop biased) |
| External capacitance on VOUT | 0 to 200 pF |

You can add up to 200 pF of your own decoupling on VOUT. Beyond that, the output pole at light load falls below the loop's crossover and the phase margin at 50 uA drops under 45°. With no external load the phase margin stays above 40° at every corner up to 200 pF.

The regulator runs while EN is high and VIN is present, in either supply order. Tie EN to VIN for a regulator that is always on. The section on the modes below gives the sequence and the off state.

The noise figures are VIEL's own, with the reference source taken as noiseless. The reference's own noise reaches VOUT with a gain of two, so you add twice your reference's noise density to the output noise.

## Electrical characteristics

Minimum, typical and maximum are taken over the four corners below, and for the output voltage and the detector's rising threshold over 30 fixed-seed mismatch samples at each corner named. Every figure comes from the run of `signoff run signoff/viel.toml` that `bash .ci/run` made in a fresh clone of commit 3910afb on 2026-12-24. In that run every bench simulates the flat Magic extraction of the whole macro, with the ten blocks and the wiring between them ("extracted macro"). Model figures come from the `model` bench in the same run, which fits the Python model in `model/` from block simulations at the same corner and load. EN is tied to VIN except in the benches of the modes.

| Corner | Process | VIN | VAUX | Temperature | Resistors and capacitors |
|---|---|---|---|---|---|
| tt | typical | 1.80 V | 3.30 V | 27 °C | typical |
| ss_cold | slow | 1.62 V | 2.97 V | −40 °C | high |
| ss_hot | slow | 1.62 V | 2.97 V | 105 °C | high |
| ff_hot | fast | 1.98 V | 3.63 V | 105 °C | low |

| Parameter | Conditions | Min | Typ | Max | Limit | Source |
|---|---|---|---|---|---|---|
| Output voltage | 50 uA to 10 mA, untrimmed | 1.1933 V | 1.1950 to 1.2024 V | 1.2032 V | 1.164 to 1.236 V | extracted macro |
| Phase margin | 50 uA and 10 mA, 10 pF | 62.2° | 67.4° (50 uA) | 92.6° | ≥ 45° | extracted macro |
| Phase margin | 50 uA and 10 mA, 200 pF | 51.0° | 57.0° (50 uA) | 92.3° | ≥ 45° | extracted macro |
| Phase margin | no load, 10 pF and 200 pF | 41.7° | 46.0° (200 pF) | 60.9° | ≥ 40° | extracted macro |
| Phase margin | ff, −40 °C, 50 uA and 10 mA, 10 and 200 pF | 59.0° | | 90.8° | ≥ 45° | extracted macro |
| Gain margin | 50 uA and 10 mA, 10 and 200 pF | 17.9 dB | 18.1 dB (10 mA, 200 pF) | 25.8 dB | ≥ 10 dB | extracted macro |
| Gain margin | ff, −40 °C, 50 uA and 10 mA, 10 and 200 pF | 17.5 dB | | 23.0 dB | ≥ 10 dB | extracted macro |
| Smallest return difference \|1 + T\| | 100 Hz to 1 GHz, 50 uA and 10 mA, 10 and 200 pF | 0.65 | 0.70 | 0.88 | ≥ 0.5 | extracted macro |
| Load-step deviation | 50 uA to 10 mA and back, 1 us edges, 10 pF | 80.5 mV | 87.2 mV | 113.1 mV | ≤ 120 mV | extracted macro |
| Load-step deviation | the same with 200 pF | 76.2 mV | 86.6 mV | 117.1 mV | ≤ 120 mV | extracted macro |
| Rejection at 1 MHz | 50 uA, 1 mA, 10 mA | 34.5 dB | 36.6 dB (50 uA) | 40.4 dB | ≥ 30 dB | extracted macro |
| Rejection at 10 MHz | 50 uA, 1 mA, 10 mA | 28.3 dB | 30.7 dB (1 mA) | 40.8 dB | ≥ 20 dB (stretch) | extracted macro |
| Worst rejection, 1 kHz to 100 MHz | 50 uA | 34.5 dB | 36.0 dB | 36.0 dB | ≥ 20 dB (stretch) | extracted macro |
| Worst rejection, 1 kHz to 100 MHz | 1 mA | 25.4 dB | 26.7 dB | 28.0 dB | ≥ 20 dB (stretch) | extracted macro |
| Worst rejection, 1 kHz to 100 MHz | 10 mA | 12.5 dB | 13.8 dB | 15.0 dB | ≥ 20 dB (stretch), missed | extracted macro |
| Line-step deviation | 200 mV in 2 us, 50 uA and 10 mA | 0.40 mV | 0.46 mV | 0.59 mV | ≤ 40 mV | extracted macro |
| Quiescent current | both rails, divider included, no load, EN tied to VIN | | 132.3 uA | | ≤ 150 uA at tt | extracted macro |
| Start-up settling to 2 % | 10 us ramps, either order, 50 uA and 10 mA | 1.27 us | 5.95 us | 12.09 us | ≤ 20 us | extracted macro |
| VOUT peak after power-up | either order, 50 uA and 10 mA | 1.197 V | 1.200 V | 1.2003 V | ≤ 1.236 V | extracted macro |
| Bias settling | after a 10 us and a 1 ms VAUX ramp | 0 us | 0.11 us | 0.34 us | ≤ 10 us | extracted macro |
| Bias settling | 1 ms ramp, ss_cold, 30 mismatch samples | 0 us | | 0 us | ≤ 10 us | extracted macro |
| Bias current | operating point from zero current, ss_cold and ff_hot | 2.80 uA | | 5.72 uA | 2.2 to 7.5 uA | extracted macro |
| Gate-source voltage | power-up, either order | 0.32 V | 0.60 V | 0.66 V | ≤ 1.8 V | extracted macro |
| Gate-source voltage | power-down, either order | 0.29 V | 0.97 V | 0.97 V | ≤ 1.8 V | extracted macro |
| Lowest VOUT | power-down, either order | −0.02 mV | −0.01 mV | 0 mV | ≥ −0.2 V | extracted macro |
| Clamp current | largest operating gate-source voltage | 0.0005 uA | 0.010 uA | 0.092 uA | ≤ 1 uA | extracted macro |
| Clamp current | ff_hot, 30 mismatch samples | 0.088 uA | | 0.102 uA | ≤ 1 uA | extracted macro |
| Output error in the whole-macro run | power-up, load and line steps | 0.042 % | 0.095 % | 0.253 % | ≤ 3 % | extracted macro |
| Output noise, 10 Hz to 10 MHz | 50 uA and 10 mA, transistors | 40.5 uV | 46.7 uV (50 uA) | 57.1 uV | ≤ 60 uV (stretch) | extracted macro |
| Output noise, 10 Hz to 10 MHz | 50 uA and 10 mA, model | 40.8 uV | 47.2 uV (50 uA) | 59.0 uV | ≤ 60 uV (stretch) | model |
| Model rejection at 1 MHz against the transistors | 50 uA and 10 mA | 0.04 dB | 0.14 dB (50 uA) | 0.25 dB | ≤ 3 dB | model |
| Output error from offset, 3 sigma | pair and mirror threshold mismatch | 7.6 mV | 7.8 mV | 8.2 mV | | model |

Two figures miss their design targets and stand in the project's pending list: the worst rejection above 20 MHz at 10 mA (12.5 dB against the 20 dB stretch row), where the gate follows VIN through the pass device's gate-drain capacitance above the loop's reach, and the load step at ss_hot (113.1 mV against a target of 105 mV, the locked limit of 120 mV met), which the follower's weak-inversion gate-source change from its 100 uA standing current sets.

## Modes

EN is a static level from the host's logic, referred to VSS. Two inverters on VIN square it up and a level shifter carries it to VAUX, with no static current in either state. A weak pull-down (two long thick-oxide NMOS in series, gates on VIN) takes about 0.4 uA from EN at 1.8 V, so an open pin reads off. The regulator runs when EN is high and the VIN detector reports VIN present. The detector compares a divided VIN with VREF on VAUX. Its divider draws 1 uA at VIN = 1.8 V while EN is high and nothing while EN is low.

When run rises, the amplifier's reference input follows VREF up through a thin-oxide follower whose gate is charged from VIN by a quarter of the bias current, and VOUT ramps to 1.2 V with it, in either supply order and at EN. With EN tied to VIN and VAUX first, VOUT stays at 0 V until VIN passes the detector's threshold and then ramps. The 1.41 V overshoot of the design without the modes is gone. A brown-out of VIN to 1.3 V does not reach the falling threshold, so the regulator rides through it without restarting.

While off (EN low, or VIN below the falling threshold), the bias generator is held with pgate and its bias line at VAUX, ngate and the start-up kick at VSS and the start-up stack opened, so the amplifier draws nothing. The gate is tied to VOUT and VOUT is pulled to VSS, so both fall together and no junction on the gate or the pass device is forward-biased. Every device driven by the run signal or on the gate is thick oxide. The only thin-oxide device added is the soft start's follower, whose gate is driven from VIN.

| Parameter | Conditions | Min | Typ | Max | Limit | Source |
|---|---|---|---|---|---|---|
| EN threshold, rising | enable cell alone, VIN at the corner's rail | 0.65 V | 0.73 V | 0.73 V | 0.5 to 1.2 V | extracted cell |
| Off current, VIN and VAUX together | EN low, both rails up | | 0.0038 uA | 0.27 uA (ff_hot) | ≤ 1 uA at tt, ≤ 5 uA at ff_hot | extracted macro |
| VIN detector, rising | 30 mismatch samples at ss_cold and at ff_hot | 1.338 V | | 1.420 V | ≤ 1.50 V | extracted macro |
| VIN detector, falling | every corner | 1.100 V | 1.100 V | 1.102 V | 1.0 to 1.25 V | extracted macro |
| Settling within 2 % after EN rises | 200 pF external, 50 uA and 10 mA | 4.9 us | 7.4 us (50 uA) | 12.7 us | ≤ 20 us | extracted macro |
| VOUT peak over an EN cycle | 200 pF external | 1.1998 V | 1.2003 V | 1.2005 V | ≤ 1.236 V | extracted macro |
| VOUT below 0.1 V after EN falls | 426 pF in all, 50 uA resistive load | 1.40 us | 1.45 us | 2.08 us | ≤ 50 us | extracted macro |
| Gate − VOUT, least | once EN falls | −46 mV | −4.3 mV | | ≥ −0.3 V | extracted macro |
| Gate − VOUT, least | power-up and power-down, both orders | −26 mV | | | ≥ −0.3 V | extracted macro |
| VOUT − VIN, largest | power-up and power-down, both orders | | | 33 mV | ≤ 0.3 V | extracted macro |
| Output deviation, VIN dips to 1.3 V for 5 us | 10 mA, EN tied to VIN, no restart at any corner | 5.7 mV | 9.3 mV | 13.8 mV | ≤ 24 mV | extracted macro |
| Gate-source voltage, EN toggled at 100 kHz | 120 ohm and 200 pF on VOUT | 0.02 V | 0.37 V | 0.54 V | ≤ 1.8 V | extracted macro |
| Lowest VOUT, EN toggled at 100 kHz | 120 ohm and 200 pF on VOUT | −0.03 mV | | | ≥ −0.2 V | extracted macro |
| Thin-oxide gate voltage, largest | EN cycle, read on the pass device | 1.620 V | 1.8005 V | 1.980 V | ≤ 1.8 V, missed | extracted macro |

The off current is nearly all the pass device's leakage at zero gate-source voltage: on the schematic, 2.95 nA of 3.19 nA at tt and 261.5 nA of 264.1 nA at ff_hot, with the detector, the start-up stack and the level shifter each below 2 nA (`doc/notes/off_current.rst` gives the budget by part). The thin-oxide row misses because, while off, the pass device's gate-drain oxide carries the whole of VIN. The specification counts VIN up to 1.98 V as inside the thin-oxide limits of nfet_01v8_lvt, and the same voltage stands there whenever VIN is up before VAUX. `doc/notes/thin_oxide_off_state.rst` records what was tried.

![Modes](img/curve_modes.png)

On the left, EN rises at 20 us with both rails up and 10 mA drawn: the bias starts, the detector reports VIN present within about 1 us, and VOUT follows the reference ramp to 1.2 V. When EN falls at 70 us, the gate and VOUT fall together within a microsecond. On the right, EN is tied to VIN and VAUX comes first: VOUT stays at 0 V through VIN's ramp until VIN passes about 1.38 V, and then ramps without overshoot.

## Curves

Each curve is at tt on the extracted macro, drawn by `scripts/datasheet_plots.py` (`make datasheet-plots`) on the circuits of commit 3910afb. The script reruns signoff's generated decks with their waveforms written out and adds the model's curve where it has one.

![Rejection](img/curve_rejection.png)

Rejection from VIN to VOUT falls with the loop gain up to about 1 MHz and then rests on the follower's own gm/gds and its gate's low impedance. At 1 mA and 10 mA it dips between 20 and 80 MHz, above the loop's reach, where the gate follows VIN through the pass device's gate-drain capacitance and the 350 ohm gate resistor. At 10 mA the dip reaches 13.8 dB at tt.

![Loop gain](img/curve_loop.png)

The loop gain is measured by double injection at the cut between `fb_div` and `fb_amp`, so the divider's source impedance into the input pair's gate capacitance does not enter it. It crosses unity near 1 MHz at both loads. Above the crossover the split pair's zero holds the phase near −90° up to a few MHz. At 10 mA the local loop through Cc holds the gain between −10 and −20 dB from 2 to 50 MHz, and the gain margin is read where the lag first reaches 180° (18.6 dB at 18 MHz here). By 100 MHz the loop gain has fallen to about −40 dB at 10 mA and below −60 dB at 50 uA.

![Load step](img/curve_load_step.png)

![Line step](img/curve_line_step.png)

![Start-up](img/curve_startup.png)

In either order VOUT waits at 0 V until both rails are up and VIN has passed the detector's threshold, and then follows the soft start's ramp to 1.2 V without overshoot.

![Output noise](img/curve_noise.png)

## Model

The model in `model/` writes the regulator as the small-signal node equations of its split-length loop: the split node, the first-stage output and the gate of the amplifier, with the tail node carried inside the split node's conductance and the fraction k of the Cc current that reaches the first-stage output. The pass device, the divider with its feedforward branch and the output capacitance close the loop. Every parameter is fitted at the row's corner and load from simulations of the blocks alone, with the drawn blocks read from their extraction. `doc/notes/model.rst` gives the equations and how each parameter is obtained.

The model predicts the rejection against frequency, the margins, the output noise from the blocks' `.noise` densities, the 3-sigma output error from the pair's and mirror's threshold mismatch (from the kit's mismatch coefficients), and the 50 uA to 10 mA load step. The table puts each prediction beside its transistor figure from the same run. The load step's transistor figure is the `load_step` row's, and the offset's is three times the standard deviation of the output over the 30 mismatch samples of the output rows.

| Corner, load | Rejection 1 MHz, model / transistors | Rejection 10 MHz | Phase margin | Gain margin | Noise |
|---|---|---|---|---|---|
| tt, 50 uA | 36.46 / 36.61 dB | 40.16 / 40.26 dB | 66.4 / 67.4° | 16.8 / 22.6 dB | 47.2 / 46.7 uV |
| tt, 10 mA | 39.46 / 39.27 dB | 29.45 / 30.64 dB | 90.0 / 91.0° | 14.5 / 18.6 dB | 52.0 / 50.4 uV |
| ss_cold, 50 uA | 35.87 / 35.92 dB | 39.74 / 39.79 dB | 72.1 / 72.8° | 18.1 / 24.1 dB | 40.8 / 40.5 uV |
| ss_cold, 10 mA | 37.76 / 37.55 dB | 29.30 / 30.30 dB | 92.0 / 92.6° | 15.0 / 18.9 dB | 46.0 / 44.9 uV |
| ss_hot, 50 uA | 34.39 / 34.53 dB | 40.87 / 40.83 dB | 64.1 / 64.6° | 17.8 / 23.5 dB | 49.2 / 49.2 uV |
| ss_hot, 10 mA | 36.15 / 36.03 dB | 27.75 / 28.33 dB | 90.5 / 91.1° | 15.6 / 19.1 dB | 56.1 / 55.0 uV |
| ff_hot, 50 uA | 36.59 / 36.83 dB | 40.31 / 40.39 dB | 61.0 / 62.2° | 15.5 / 20.7 dB | 54.8 / 54.0 uV |
| ff_hot, 10 mA | 40.53 / 40.37 dB | 28.94 / 30.03 dB | 87.7 / 89.1° | 14.1 / 18.5 dB | 59.0 / 57.1 uV |

| Corner | Load step, model / transistors | Output error, 3 sigma, model / 30 samples |
|---|---|---|
| tt | 87.1 / 87.2 mV | 7.8 / 6.1 mV |
| ss_cold | 80.7 / 80.5 mV | 8.2 / 6.3 mV |
| ss_hot | 113.4 / 113.1 mV | 7.6 / 5.8 mV |
| ff_hot | 96.6 / 98.2 mV | 7.6 / 5.9 mV |

The rejection at 1 MHz agrees within 0.25 dB everywhere. What remains is the error of the amplifier's fit, which misses its own block runs by a few percent at 1 MHz. The phase margin reads 0.5 to 1.4° low. The gain margin reads 5.2 to 6.0 dB low at 50 uA and 3.5 to 4.4 dB low at 10 mA. At 50 uA the transistors' lag reaches 180° between 4 and 6 MHz, where the loop bench reads the loop gain by double injection and the model's fitted tail no longer follows it. At 10 mA the margin is set by the local loop through Cc near 15 to 20 MHz. The model fits the amplifier with its reference input on an ideal source, while on the macro that input sits on the soft start's 9.8 pF, which holds the reference side of the pair still there and raised the transistors' gain margin at 10 mA by about 5 dB. The rejection at 10 MHz reads up to 1.2 dB low at 10 mA. The model's noise lies within 1.9 uV of the noise bench, above it at 10 mA, and the difference was not traced further.

The model's output error is about 1.3 times the spread that the transistors show under mismatch. It holds only the pair's and the mirror's thresholds, while the 30 samples also vary the bias generator, the second stage and the divider's ratio, and the samples' own 3-sigma estimate from 30 points is uncertain by about 13 %. The samples' spread was 8.3 to 8.5 mV before the modes were added and is 5.8 to 6.3 mV with them. The change was not traced further.

The planted fault `outcap_on_vin` ties the output capacitor's bottom plate to VIN, in the core's schematic and its layout script. The model still takes the capacitor from its own cell, so it disagrees with the transistors. In the same run the fault was caught: at 50 uA the model's error is 30.2 to 32.7 dB at the four corners. At 10 mA the pass device's gm holds VOUT against the capacitor and the error is 3.7 to 4.9 dB.

## Layout

The whole macro and its cells, from `scripts/layout_png.py` (`make layout-png`) on the layout of commit 3910afb:

![viel](img/layout_viel.png)

| Error amplifier (278 × 117 um) | Clamp | Pass device |
|---|---|---|
| ![viel_erramp](img/layout_viel_erramp.png) | ![viel_clamp](img/layout_viel_clamp.png) | ![viel_pass](img/layout_viel_pass.png) |

| Bias generator (71 × 50 um) | Divider (72 × 132 um) | Output capacitor (510 × 225 um) |
|---|---|---|
| ![viel_bias](img/layout_viel_bias.png) | ![viel_divider](img/layout_viel_divider.png) | ![viel_outcap](img/layout_viel_outcap.png) |

| Enable (73 × 12 um) | VIN detector (84 × 65 um) | Soft start (213 × 46 um) | Discharge (4 × 5 um) |
|---|---|---|---|
| ![viel_enable](img/layout_viel_enable.png) | ![viel_vinok](img/layout_viel_vinok.png) | ![viel_softstart](img/layout_viel_softstart.png) | ![viel_discharge](img/layout_viel_discharge.png) |

The macro is 517.7 by 381.1 um (197,300 um²). The output capacitor spans its top. Below it sit, from the left, the divider and the bias generator, six lanes for the reference input, VREF, the two feedback nets, the bias line and VAUX, the error amplifier, and the pass device with the clamp and the discharge above it. The enable cell, the VIN detector and the soft start lie under the capacitor's plate, on metal 2 and below, with their nets on a band of metal 1 tracks beneath them. The gate leaves the amplifier's right edge on metal 2, beneath Cg, and runs straight onto the pass device's gate trunk, 17 um in all. The quiet nets stay at the left, with the amplifier between them and VIN and the gate. Each cell and the macro are clean in DRC (the kit's KLayout deck and Magic's full rules) and match their schematics in LVS, in the same CI run.

The split-length pair sits in common centroid with dummies at its ends, with the interdigitated NMOS mirror and the second stage in the row below. Cc, the gate resistor and Cg lie to the right, and the bias-line filter with its 5 pF capacitor above. The beta multiplier's unit and four-unit devices share a common-centroid row with dummies, its PMOS mirror is interdigitated, and its 55 kohm resistor is folded with a dummy strip at each side. The divider's eight units lie in one row, halves interleaved U L U L L U L U, with a dummy at each end. The pass device is five rows of 60 fingers of 10 um that share their junctions. It and the clamp sit in deep n-well with the p-well and deep n-well on VOUT, inside substrate guard rings.
