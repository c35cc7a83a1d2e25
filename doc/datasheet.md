# VIEL datasheet

VIEL is a capless linear regulator hard macro on SKY130. It makes a clean 1.2 V rail from the 1.8 V input rail for the clock and receiver analog of an optical-link transceiver. It delivers 50 uA to 10 mA and rejects input-rail ripple by at least 30 dB at 1 MHz.

The load current flows through an nfet_01v8_lvt source follower that sits in a deep n-well tied to VOUT. A two-stage error amplifier on the 3.3 V auxiliary rail drives its gate. The amplifier is compensated indirectly. Its compensation capacitor Cc (16 pF) returns the gate signal to the split node of a split-length PMOS input pair instead of to the input pair's gates. That gives a left-half-plane zero and keeps the gate a low-impedance node near 1 MHz, where a plain Miller capacitor would leave the gate weak and let VIN ripple through the follower's drain-gate capacitance. A 24 kohm divider with a 9.8 pF feedforward capacitor closes the loop, and a 226 pF MIM capacitor on VOUT (at least 200 pF at every corner) is part of the macro. A cascode between VIN and the follower's drain, its gate biased a tracking level above the pass device's gate and held still by 100 pF, keeps VIN's ripple off the follower above the loop's reach, to 100 MHz. An enable input switches it on and off. It starts only with VIN present, ramps its reference so that VOUT rises without overshoot, and discharges VOUT while off. The macro is drawn whole, 517.7 by 384.4 um, and comes with a LEF abstract.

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
| viel_erramp | split-length PMOS pair in common centroid (W/L 72/4 a side, 3.5 um source-side and 0.5 um drain-side halves), NMOS mirror, second stage, Cc, and Cg (12 pF) with about 350 ohm in series on the gate, bias-line filter |
| viel_pass | nfet_01v8_lvt follower, W = 3 mm, L = 0.5 um, in deep n-well on VOUT, and above it the cascode, nfet_01v8_lvt, W = 4.2 mm, L = 0.5 um, in its own deep n-well on its source, both in one guard ring |
| viel_cbias | the cascode's gate: a matched pair of natives copies the pass device's gate, half a bias unit across 780 um of res_high_po lifts the copy, and two native followers drive about 100 pF of thick-oxide PMOS to VSS; a native floor from VIN, and a diode and switch that hold the gate near a threshold while off |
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
| VREF | metal 3, bottom edge | input | 0.600 V from about 10 kohm | reference from the host bandgap, a gate input at DC; each time the regulator starts (EN rising, or VIN returning past the detector) the amplifier's reference input, 9.8 pF, charges from this pin through the soft start's follower |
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

Minimum, typical and maximum are taken over the four corners below, and for the output voltage and the detector's rising threshold over 30 fixed-seed mismatch samples at each corner named. Every figure comes from the run of `signoff run signoff/viel.toml` that `bash .ci/run` made in a fresh clone of commit a0998ea on 2026-12-25, except the quiescent current by block, which comes from `scripts/iq_parts.py` on the same circuits, run on 2026-12-25. In that run every bench simulates the flat Magic extraction of the whole macro, with the eleven blocks and the wiring between them ("extracted macro"). Model figures come from the `model` bench in the same run, which fits the Python model in `model/` from block simulations at the same corner and load. EN is tied to VIN except in the benches of the modes.

| Corner | Process | VIN | VAUX | Temperature | Resistors and capacitors |
|---|---|---|---|---|---|
| tt | typical | 1.80 V | 3.30 V | 27 °C | typical |
| ss_cold | slow | 1.62 V | 2.97 V | −40 °C | high |
| ss_hot | slow | 1.62 V | 2.97 V | 105 °C | high |
| ff_hot | fast | 1.98 V | 3.63 V | 105 °C | low |

| Parameter | Conditions | Min | Typ | Max | Limit | Source |
|---|---|---|---|---|---|---|
| Output voltage | 50 uA to 10 mA, untrimmed | 1.1919 V | 1.1938 to 1.2029 V | 1.2036 V | 1.164 to 1.236 V | extracted macro |
| Output voltage at VIN = 1.62 V | ss_cold and ss_hot, 30 samples each | 1.1930 V | | 1.2036 V | 1.164 to 1.236 V | extracted macro |
| Phase margin | 50 uA and 10 mA, 10 pF | 62.8° | 67.9° (50 uA) | 92.8° | ≥ 45° | extracted macro |
| Phase margin | 50 uA and 10 mA, 200 pF | 51.4° | 57.3° (50 uA) | 92.5° | ≥ 45° | extracted macro |
| Phase margin | no load, 10 pF and 200 pF | 41.7° | 46.0° (200 pF) | 61.1° | ≥ 40° | extracted macro |
| Phase margin | ff, −40 °C, 50 uA and 10 mA, 10 and 200 pF | 59.3° | | 91.5° | ≥ 45° | extracted macro |
| Gain margin | 50 uA and 10 mA, 10 and 200 pF | 15.8 dB | 15.8 dB (10 mA, 200 pF) | 27.5 dB | ≥ 10 dB | extracted macro |
| Gain margin | ff, −40 °C, 50 uA and 10 mA, 10 and 200 pF | 15.1 dB | | 24.6 dB | ≥ 10 dB | extracted macro |
| Smallest return difference \|1 + T\| | 100 Hz to 1 GHz, 50 uA and 10 mA, 10 and 200 pF | 0.66 | 0.70 | 0.85 | ≥ 0.5 | extracted macro |
| Load-step deviation | 50 uA to 10 mA and back, 1 us edges, 10 pF | 82.1 mV | 88.3 mV | 114.3 mV | ≤ 120 mV | extracted macro |
| Load-step deviation | the same with 200 pF | 77.7 mV | 86.9 mV | 117.6 mV | ≤ 120 mV | extracted macro |
| Rejection at 1 MHz | 50 uA, 1 mA, 10 mA | 47.2 dB | 51.6 dB (10 mA) | 54.9 dB | ≥ 30 dB; target ≥ 45 dB | extracted macro |
| Rejection at 10 MHz | 50 uA, 1 mA, 10 mA | 43.8 dB | 50.7 dB (10 mA) | 63.4 dB | ≥ 20 dB (stretch); target ≥ 40 dB | extracted macro |
| Worst rejection, 1 kHz to 100 MHz | 50 uA | 52.7 dB | 53.6 dB | 53.7 dB | ≥ 30 dB | extracted macro |
| Worst rejection, 1 kHz to 100 MHz | 1 mA | 47.5 dB | 50.8 dB | 53.1 dB | ≥ 30 dB | extracted macro |
| Worst rejection, 1 kHz to 100 MHz | 10 mA | 34.8 dB | 38.9 dB | 41.3 dB | ≥ 30 dB | extracted macro |
| Line-step deviation | 200 mV in 2 us, 50 uA and 10 mA | 0.15 mV | 0.15 / 0.18 mV | 0.22 mV | ≤ 40 mV | extracted macro |
| Quiescent current | both rails, divider included, no load, EN tied to VIN | | 135.3 uA | | ≤ 150 uA at tt | extracted macro |
| Start-up settling to 2 % | 10 us ramps, either order, 50 uA and 10 mA | 1.01 us | 4.99 to 5.72 us | 11.80 us | ≤ 20 us | extracted macro |
| VOUT peak after power-up | either order, 50 uA and 10 mA | 1.197 V | 1.200 V | 1.2011 V | ≤ 1.236 V | extracted macro |
| Bias settling | after a 10 us and a 1 ms VAUX ramp | 0 us | 0.11 us | 0.34 us | ≤ 10 us | extracted macro |
| Bias settling | 1 ms ramp, ss_cold, 30 mismatch samples | 0 us | | 0 us | ≤ 10 us | extracted macro |
| Bias current | operating point from zero current, ss_cold and ff_hot | 2.80 uA | | 5.72 uA | 2.2 to 7.5 uA | extracted macro |
| Gate-source voltage | power-up, either order | 0.40 V | 0.46 to 0.69 V | 0.71 V | ≤ 1.8 V | extracted macro |
| Gate-source voltage | power-down, either order, 50 uA | 0.30 V | 0.65 V | 0.75 V | ≤ 1.8 V | extracted macro |
| Lowest VOUT | power-down, either order, 50 uA | −3.6 mV | −0.3 mV | 0 mV | ≥ −0.2 V | extracted macro |
| Clamp current | largest operating gate-source voltage | 0.0006 uA | 0.012 uA | 0.102 uA | ≤ 1 uA | extracted macro |
| Clamp current | ff_hot, 30 mismatch samples | 0.093 uA | | 0.109 uA | ≤ 1 uA | extracted macro |
| Output error in the whole-macro run | power-up, load and line steps | 0.048 % | 0.100 % | 0.254 % | ≤ 3 % | extracted macro |
| Output noise, 10 Hz to 10 MHz | 50 uA and 10 mA, transistors | 40.1 uV | 46.2 uV (50 uA) | 56.2 uV | ≤ 60 uV (stretch) | extracted macro |
| Output noise, 10 Hz to 10 MHz | 50 uA and 10 mA, model | 39.6 uV | 45.8 uV (50 uA) | 54.1 uV | ≤ 60 uV (stretch) | model |
| Cascode bias's noise at VOUT, 10 Hz to 10 MHz | 50 uA and 10 mA, upper bound | 0.57 uV | 0.57 / 1.36 uV | 1.76 uV | ≤ 10 uV | extracted macro |
| Model rejection at 1 MHz against the transistors | 50 uA and 10 mA | 0.23 dB | 0.27 dB (50 uA) | 0.38 dB | ≤ 3 dB | model |
| Model gain margin less the transistors' | 50 uA and 10 mA | −0.50 dB | −0.47 / −0.41 dB | −0.35 dB | −2 to 2 dB | model |
| Output error from offset, 3 sigma | pair and mirror threshold mismatch | 7.6 mV | 7.8 mV | 8.2 mV | | model |

The quiescent current of the whole macro, by block, on the schematic at tt (`scripts/iq_parts.py`, which reruns signoff's `iq` deck with each block fed from its own sources on VIN and VAUX; the same deck on the extracted macro reads 135.26 uA):

| Block | VIN | VAUX | Both |
|---|---|---|---|
| error amplifier (tail, second stage, bias-line copy) | | 77.17 uA | 77.17 uA |
| pass device, carrying the divider's 50 uA | 50.03 uA | | 50.03 uA |
| bias generator | | 3.00 uA | 3.00 uA |
| cascode bias | 0.00 uA | 3.05 uA | 3.05 uA |
| VIN detector | 1.11 uA | 0.25 uA | 1.36 uA |
| soft start | 0.24 uA | | 0.24 uA |
| enable | 0.00 uA | 0.00 uA | 0.00 uA |
| EN's pull-down, with EN tied to VIN | | | 0.42 uA |
| whole macro | | | 135.25 uA |
| budget for the current limit, not built | | | 9.7 uA to the design's 145 uA, from the extracted macro's 135.26 uA |

The locked limit is 150 uA at tt; the design holds 145 uA with the current limit, which leaves it 9.7 uA.

Two figures miss their design targets and stand in the project's pending list. The load step at ss_hot (114.3 mV, 117.6 mV with 200 pF, against a target of 105 mV; the locked limit of 120 mV met) is set by the follower's and the cascode's weak-inversion gate-source change from their 100 uA standing current. The cascode bias drives its gate from 12.1 to 19.1 kohm at 1 kHz against the 10 kohm asked, with 100 pF instead of 40 pF on it.

## Cascode

A neighbour's digital switching on VIN is what the regulator must keep off its output, at the loop's frequencies and far above them. Without a cascode the follower's drain sat on VIN, so above the loop's crossover (0.6 to 0.9 MHz) VIN's ripple reached the gate through the follower's 3 mm of gate-drain capacitance, and the follower copied the gate to VOUT: the worst rejection from 1 kHz to 100 MHz was 12.5 dB at ss_cold and 10 mA, near 45 MHz.

A cascode, nfet_01v8_lvt, W = 4.2 mm, L = 0.5 um, now stands between VIN and the follower's drain. Its body is on its own source in its own deep n-well, drawn as seven rows of 60 fingers above the follower's five, inside the pass array's guard ring. The follower's drain moves by VIN's ripple divided by the cascode's own gain, and its gate-drain capacitance sees that node instead of VIN.

The cascode's gate comes from `viel_cbias`. No fixed level serves the whole load range at VIN = 1.62 V: from 100 uA to 10 mA the cascode's gate-source voltage grows by about 0.2 V, while the window between its own saturation at light load and the follower's at 10 mA is about 0.08 V wide. So the bias tracks the pass device's gate. Two matched natives, each at half a bias unit, copy the gate; half a unit across 780 um of res_high_po (the bias resistor's kind) lifts the copy; and two native followers drive about 100 pF of thick-oxide PMOS capacitor to VSS, which holds the gate still against the ripple that the cascode's own gate-drain capacitance carries onto it. The lift is the follower's drain-source voltage to first order, since cascode and follower are the same device at the same current. It grows with temperature as the follower's saturation voltage does. The cell sits under the output capacitor's plate on metal 1 and 2 and draws 3.05 uA from VAUX at tt.

At VIN = 1.62 V and 10 mA the cascode keeps 0.24 to 0.26 V across itself at ss_hot and 0.29 to 0.31 V at ss_cold, and the follower 0.15 to 0.18 V at ss_hot and 0.10 to 0.12 V at ss_cold, the least over the load range in each of the 30 mismatch samples (`dc` bench, printed, no row reads them). At ss_cold the follower's 0.10 V is the least of any corner; the rejection rows hold there (48.2 dB at 1 MHz and 10 mA), and the output over mismatch at VIN = 1.62 V stays within 1.1931 to 1.2036 V. In the macro the cascode's gate stands 0.08 to 0.10 V above the pass device's gate at ss_cold, 0.13 to 0.16 V at ss_hot, 0.11 to 0.14 V at tt and 0.15 to 0.18 V at ff_hot, which is the temperature dependence the follower's saturation voltage asks for.

While EN is low a diode and a switch hold the cascode's gate at about a threshold (0.28 to 0.39 V), and a long native from VIN with its gate on VREF keeps it above about 0.3 V as EN rises. The pass device's drain then sits about a threshold below that level, and no thin-oxide device carries more than 1.575 V over an EN cycle (ff_hot). In power-up and power-down VAUX, and with it the cascode's gate, may be absent, and the cascode's gate-drain oxide then carries VIN: at most 1.979 V in power-up (ff_hot, VIN first) and 1.657 V in power-down at 50 uA, under the 2.0 V rows (1.98 V, which the specification counts within the thin-oxide limits, plus 20 mV of transient). The cascode's gate stays under 1.98 V in steady operation (1.960 V at most, ss_cold and 10 mA), over an EN cycle and in power-up. In power-down it stays under 1.98 V at 50 uA, the one load of the power-down bench (1.818 V at most, ss_cold with VIN falling first). With 10 mA drawn and VIN falling first it rises above 1.98 V at every corner, to 2.083 V at tt, 2.099 V at ss_cold, 2.086 V at ss_hot and 2.063 V at ff_hot (the power-down deck with 120 ohm in place of 24 kohm, `signoff sim` on the extracted macro of commit 65c79d1). At that load the regulator loses its output earlier as VIN falls, the loop drives the pass device's gate up before the VIN detector switches it off, and the bias follows the gate and holds the peak on its capacitor. In those runs the follower's and the cascode's oxide carry at most 1.70 V, because the cascode's source and drain fall with VIN, and the pass device's gate-source voltage reaches 1.00 to 1.06 V. The planned ceiling at 1.95 V from VREF is not built.

![Rejection before and after the cascode](img/rejection_cascode.png)

Rejection from VIN to VOUT at 50 uA and 10 mA, without the cascode (dashed, commit fe98bcd) and with it (solid), on the whole extracted macro at tt, at ss_cold, the worst corner without the cascode, and at ss_hot, the worst with it; drawn by `scripts/rejection_plot.py`, which reruns signoff's `psrr` decks of both commits with their curves written out, on the circuits of commit 394dbd2. At 10 mA the worst figure to 100 MHz rises from 13.8 to 38.9 dB at tt, from 12.5 to 35.8 dB at ss_cold and from 14.0 to 34.8 dB at ss_hot; at 50 uA the rise above the loop's crossover near 5 MHz is the loop's own peak, as before.

## Modes

EN is a static level from the host's logic, referred to VSS. Two inverters on VIN square it up and a level shifter carries it to VAUX, with no static current in either state. A weak pull-down (two long thick-oxide NMOS in series, gates on VIN) takes about 0.4 uA from EN at 1.8 V, so an open pin reads off. The regulator runs when EN is high and the VIN detector reports VIN present. The detector compares a divided VIN with VREF on VAUX. Its divider draws 1 uA at VIN = 1.8 V while EN is high and nothing while EN is low.

When run rises, the amplifier's reference input follows VREF up through a thin-oxide follower whose gate is charged from VIN by a quarter of the bias current, and VOUT ramps to 1.2 V with it, in either supply order and at EN. With EN tied to VIN and VAUX first, VOUT stays at 0 V until VIN passes the detector's threshold and then ramps. The 1.41 V overshoot of the design without the modes is gone. A brown-out of VIN to 1.3 V does not reach the falling threshold, so the regulator rides through it without restarting.

While off (EN low, or VIN below the falling threshold), the bias generator is held with pgate and its bias line at VAUX, ngate and the start-up kick at VSS and the start-up stack opened, so the amplifier draws nothing. The gate is tied to VOUT and VOUT is pulled to VSS, so both fall together and no junction on the gate or the pass device is forward-biased. Every device driven by the run signal or on the gate is thick oxide. The only thin-oxide device added is the soft start's follower, whose gate is driven from VIN.

| Parameter | Conditions | Min | Typ | Max | Limit | Source |
|---|---|---|---|---|---|---|
| EN threshold, rising | enable cell alone, VIN at the corner's rail | 0.65 V | 0.73 V | 0.73 V | 0.5 to 1.2 V | extracted cell |
| Off current, VIN and VAUX together | EN low, both rails up | | 0.047 uA | 0.31 uA (ff_hot) | ≤ 1 uA at tt, ≤ 5 uA at ff_hot | extracted macro |
| VIN detector, rising | 30 mismatch samples at ss_cold and at ff_hot | 1.357 V | | 1.422 V | ≤ 1.50 V | extracted macro |
| VIN detector, falling | every corner | 1.185 V | 1.185 V | 1.187 V | 1.0 to 1.25 V | extracted macro |
| Settling within 2 % after EN rises | 200 pF external, 50 uA and 10 mA | 4.20 us | 6.90 us (50 uA) | 12.76 us | ≤ 20 us | extracted macro |
| VOUT peak over an EN cycle | 200 pF external | 1.1999 V | 1.2007 V | 1.2173 V | ≤ 1.236 V | extracted macro |
| VOUT below 0.1 V after EN falls | 426 pF in all, 50 uA resistive load | 1.37 us | 1.41 us | 2.02 us | ≤ 50 us | extracted macro |
| Gate − VOUT, least | once EN falls | −66 mV | −19 mV | | ≥ −0.3 V | extracted macro |
| Gate − VOUT, least | power-up and power-down, both orders, power-down at 50 uA | −30 mV | | | ≥ −0.3 V | extracted macro |
| VOUT − VIN, largest | power-up and power-down, both orders, power-down at 50 uA | | | 34 mV | ≤ 0.3 V | extracted macro |
| Output deviation, VIN dips to 1.3 V for 5 us | 10 mA, EN tied to VIN, no restart at any corner | 9.4 mV | 15.1 mV | 23.7 mV | ≤ 24 mV | extracted macro |
| Gate-source voltage, EN toggled at 100 kHz | 120 ohm and 200 pF on VOUT | 0.05 V | 0.51 V | 0.66 V | ≤ 1.8 V | extracted macro |
| Lowest VOUT, EN toggled at 100 kHz | 120 ohm and 200 pF on VOUT | −0.02 mV | | | ≥ −0.2 V | extracted macro |
| Largest voltage across a thin-oxide device | EN cycle, pass device and cascode, no load, 50 uA and 10 mA | 1.125 V | 1.359 V (no load) | 1.575 V (ff_hot, 10 mA) | ≤ 1.8 V (row at no load: 1.458 V) | extracted macro |
| Largest voltage across a thin-oxide device | power-up and power-down, either order, power-down at 50 uA | 1.182 V | 1.771 V (power-up, VIN first) | 1.979 V | ≤ 2.0 V | extracted macro |
| Cascode's gate, highest | EN cycle and power-up, 50 uA and 10 mA | 1.667 V | 1.936 V (10 mA) | 1.960 V | ≤ 1.98 V | extracted macro |
| Cascode's gate, highest | power-down, either order, 50 uA (above 1.98 V at 10 mA with VIN first) | 1.667 V | 1.755 V (VIN first) | 1.818 V (ss_cold, VIN first) | ≤ 1.98 V | extracted macro |

The off current is mostly the pass device's leakage at zero gate-source voltage and the cascode bias's floor and hold (`doc/notes/off_current.rst` gives the budget by part, on the schematic). While off, the cascode bias holds the cascode's gate at about a threshold, so the pass device's drain sits about a threshold below it instead of at VIN, and every thin-oxide device stays under 1.8 V with both rails up. In power-up and power-down VAUX may be absent, and with it the cascode's gate, so the cascode's gate-drain oxide carries VIN: 1.979 V at ff_hot with VIN first, under the 2.0 V rows (1.98 V, which the specification counts within the thin-oxide limits, plus 20 mV of transient). The three off states tried before the cascode are recorded in `doc/notes/thin_oxide_off_state.rst`.

![Modes](img/curve_modes.png)

On the left, EN rises at 20 us with both rails up and 10 mA drawn: the bias starts, the detector reports VIN present within about 1 us, and VOUT follows the reference ramp to 1.2 V. When EN falls at 70 us, the gate and VOUT fall together within a microsecond. On the right, EN is tied to VIN and VAUX comes first: VOUT stays at 0 V through VIN's ramp until VIN passes about 1.38 V, and then ramps without overshoot.

## Curves

Each curve is at tt on the extracted macro, drawn by `scripts/datasheet_plots.py` (`make datasheet-plots`) on the circuits of commit b334d2c. Commit a0998ea then raised the VIN detector's falling threshold, which none of these curves passes through, and changed no other circuit. The script reruns signoff's generated decks with their waveforms written out and adds the model's curve where it has one.

![Rejection](img/curve_rejection.png)

Rejection from VIN to VOUT falls with the loop gain up to about 1 MHz and then rests on the follower's own gm/gds, multiplied by the cascode's gain, and on its gate's low impedance. At 50 uA it rises again near 5 MHz, where the loop's own peak sits. At 10 mA it falls between 20 and 80 MHz, above the loop's reach, where the ripple left on the follower's drain reaches the gate through its gate-drain capacitance and the 350 ohm gate resistor, and where the cascode's gate, behind its 100 pF, is no longer still: at tt the dip reaches 38.9 dB (13.8 dB without the cascode). The model follows the transistors from 10 kHz up; at 1 kHz it reads about 11 dB high, which was not traced, and no row reads it there.

![Loop gain](img/curve_loop.png)

The loop gain is measured by double injection at the cut between `fb_div` and `fb_amp`, so the divider's source impedance into the input pair's gate capacitance does not enter it. It crosses unity near 1 MHz at both loads. Above the crossover the split pair's zero holds the phase near −90° up to a few MHz. At 10 mA the local loop through Cc holds the gain between −10 and −20 dB from 2 to 20 MHz, and the gain margin is read where the lag first reaches 180° (16.2 dB at 15.5 MHz here). By 100 MHz the loop gain has fallen to about −60 dB at 10 mA and −75 dB at 50 uA.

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
| tt, 50 uA | 54.44 / 54.17 dB | 63.83 / 63.36 dB | 67.9 / 67.9° | 23.4 / 23.9 dB | 45.8 / 46.2 uV |
| tt, 10 mA | 51.84 / 51.61 dB | 51.00 / 50.73 dB | 91.7 / 91.6° | 15.8 / 16.2 dB | 47.0 / 49.2 uV |
| ss_cold, 50 uA | 54.51 / 54.12 dB | 63.11 / 62.64 dB | 73.2 / 73.2° | 24.9 / 25.3 dB | 39.6 / 40.1 uV |
| ss_cold, 10 mA | 48.48 / 48.24 dB | 47.35 / 47.09 dB | 93.1 / 92.8° | 16.0 / 16.3 dB | 40.9 / 43.3 uV |
| ss_hot, 50 uA | 55.17 / 54.83 dB | 61.03 / 60.61 dB | 65.1 / 64.9° | 24.4 / 24.9 dB | 48.2 / 48.8 uV |
| ss_hot, 10 mA | 47.43 / 47.18 dB | 44.41 / 43.76 dB | 91.9 / 91.7° | 16.2 / 16.7 dB | 51.2 / 54.2 uV |
| ff_hot, 50 uA | 53.41 / 53.18 dB | 63.87 / 63.33 dB | 62.8 / 62.8° | 21.5 / 21.9 dB | 53.1 / 53.5 uV |
| ff_hot, 10 mA | 53.17 / 52.94 dB | 52.77 / 52.30 dB | 90.1 / 90.1° | 15.7 / 16.2 dB | 54.1 / 56.2 uV |

| Corner | Load step, model / transistors | Output error, 3 sigma, model / 30 samples |
|---|---|---|
| tt | 85.9 / 88.3 mV | 7.8 / 7.5 mV |
| ss_cold | 80.0 / 82.1 mV | 8.2 / 7.6 mV |
| ss_hot | 112.2 / 114.3 mV | 7.6 / 7.4 mV |
| ff_hot | 94.8 / 97.8 mV | 7.6 / 7.5 mV |

The rejection at 1 MHz agrees within 0.4 dB everywhere, the model above the transistors by 0.2 to 0.4 dB; what remains is the error of the amplifier's fit, which misses its own block runs by about 1 % at 1 MHz. The model carries the cascode: its drain conductance enters the rejection through the pass device's drain node, and its gate sits on the cascode bias's fitted source impedance (13.6 to 18.4 kohm in these runs) and capacitor, with the cascode's own gate-drain capacitance, fitted per corner from the pass device and the cascode bias alone. It also takes the reference input's impedance, the soft start's follower with its 9.8 pF, so the gain margin now agrees with the loop bench within 0.5 dB at every corner and load (the `model_gain_margin` row, −2 to 2 dB); without it the model read 3.5 to 6 dB low. The phase margin agrees within 0.4°. The rejection at 10 MHz reads up to 0.7 dB high at 10 mA. The model's noise lies up to 3.0 uV below the noise bench at 10 mA and within 0.6 uV at 50 uA; the difference was not traced further. The model's load step reads 2.1 to 3.0 mV below the transistors.

The model's output error is 1.0 to 1.1 times the spread that the transistors show under mismatch (three times the standard deviation of the lowest output over the 30 samples of the output rows). The model holds only the pair's and the mirror's thresholds, while the samples also vary the bias generator, the second stage, the cascode bias and the divider's ratio, and a 3-sigma estimate from 30 points is uncertain by about 13 %. The samples' spread read 5.8 to 6.3 mV in the run before the cascode; the change was not traced.

The planted fault `outcap_on_vin` ties the output capacitor's bottom plate to VIN, in the core's schematic and its layout script. The model still takes the capacitor from its own cell, so it disagrees with the transistors. In the same run the fault was caught: at 50 uA the model's error is 30.2 to 32.7 dB at the four corners. At 10 mA the pass device's gm holds VOUT against the capacitor and the error is 3.7 to 4.9 dB.

## Layout

The whole macro and its cells, from `scripts/layout_png.py` (`make layout-png`) on the layout of commit a0998ea:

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

| Cascode bias (449.5 × 104.9 um) |
|---|
| ![viel_cbias](img/layout_viel_cbias.png) |

The macro is 517.7 by 384.4 um (198,974 um² against the 200,000 um² row). The output capacitor spans its top. Below it sit, from the left, the divider and the bias generator, six lanes for the reference input, VREF, the two feedback nets, the bias line and VAUX, the error amplifier with the clamp and the discharge above its right end, and the pass device, which stands on the bottom edge under the input strap: the follower's five rows and, above them, the cascode's seven, in one guard ring. The enable cell, the VIN detector, the soft start and the cascode bias lie under the capacitor's plate, on metal 2 and below, with their nets on a band of metal 1 tracks beneath them; the cascode bias, 449.5 by 104.9 um, is nearly all its 100 pF of thick PMOS capacitor. The gate leaves the amplifier's right edge on metal 2, beneath Cg, and climbs a metal 3 riser past the cascode to the pass device's gate trunk; the cascode's gate has a riser of its own beside it. The quiet nets stay at the left, with the amplifier between them and VIN and the gate. Each cell and the macro are clean in DRC (the kit's KLayout deck and Magic's full rules) and match their schematics in LVS, in the same CI run.

The split-length pair sits in common centroid with dummies at its ends, with the interdigitated NMOS mirror and the second stage in the row below. Cc, the gate resistor and Cg lie to the right, and the bias-line filter with its 5 pF capacitor above. The beta multiplier's unit and four-unit devices share a common-centroid row with dummies, its PMOS mirror is interdigitated, and its 55 kohm resistor is folded with a dummy strip at each side. The divider's eight units lie in one row, halves interleaved U L U L L U L U, with a dummy at each end. The pass device is five rows of 60 fingers of 10 um that share their junctions. It and the clamp sit in deep n-well with the p-well and deep n-well on VOUT, inside substrate guard rings.
