# VIEL

VIEL is a capless linear regulator hard macro on SKY130. It makes a clean 1.2 V rail from the 1.8 V input rail for the clock and receiver analog of an optical-link transceiver, at 50 uA to 10 mA, and it rejects input-rail ripple by at least 30 dB at 1 MHz. An nfet_01v8_lvt source follower in a deep n-well passes the load current, and a two-stage error amplifier on the 3.3 V auxiliary rail drives its gate. The amplifier is compensated indirectly: the compensation capacitor returns the gate signal to the split node of a split-length PMOS input pair, which gives a left-half-plane zero and keeps the gate a low-impedance node near 1 MHz. A cascode between VIN and the follower's drain, its gate biased a tracking level above the pass device's gate and held still by 100 pF, keeps VIN's ripple off the follower above the loop's reach, to 100 MHz, where a digital neighbour switching on VIN puts it.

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

An enable input (EN) switches the regulator on and off. It starts only once VIN is present, ramps its reference over a few microseconds so that VOUT rises without overshoot in either supply order, and discharges VOUT while off. The macro is drawn whole: the eleven blocks, the wiring between them and the pins, 517.7 by 384.4 um (0.199 mm², against the 0.20 mm² row), most of it the output capacitor. It comes with a LEF abstract.

The lineage of this design used a charge pump above the input rail and a pre-regulator. Both are left out. A link chip already has a 3.3 V auxiliary rail, which lifts the gate drive about 0.9 V above the highest gate voltage the pass device needs, and a pump's clock ripple and current would spoil the rejection. The 1.8 V input stays within thin-oxide limits, so no pre-regulator is needed.

## Results

Every figure below comes from the run of `signoff run signoff/viel.toml` that `bash .ci/run` made in a fresh clone of commit a0998ea on 2026-12-25 with an empty HOME (the whole CI run took 3,533 s, 59 minutes, on 8 cores: 25 minutes for the benches of the regulator's configuration, 22 minutes for its four planted faults, which sign-off runs one after another, each with `make layout` and the benches of its row, and the rest for tests, the function run and the other twelve configurations). That is above the 35 minutes the project allows CI, and stays a miss: the extracted pass array with its cascode, about 600 fingers, makes every transient slow, and the model's block runs and the faults run in series. In that run every bench simulates the flat Magic extraction of the whole macro (`viel_core`: the eleven blocks with their devices, junctions and the wiring capacitance within and between them), and sign-off's own table reads "met" for every row, none "met on the schematic". The worst value is taken over the four locked corners and, for the output rows and the detector's threshold, over 30 fixed-seed mismatch samples at each corner named. The full table is written to `build/signoff/viel/spec/table.md` by each run. The Status column gives sign-off's own words. Every bench with EN in it ties EN to VIN, the always-on use, except the benches of the modes, which drive EN from its own source.

| Row | Limit | tt | Worst (where) | Status |
|---|---|---|---|---|
| Output, lowest (output_low) | ≥ 1.164 V | 1.1938 V | 1.1919 V (ff_hot, sample 30) | met |
| Output, highest (output_high) | ≤ 1.236 V | 1.2029 V | 1.2036 V (ss_cold, sample 10) | met |
| Phase margin at 50 uA and 10 mA | ≥ 45° | 67.9° | 62.8° (ff_hot, 50 uA) | met |
| Load step 50 uA to 10 mA, 1 us edges | ≤ 120 mV | 88.3 mV | 114.3 mV (ss_hot) | met |
| Rejection at 1 MHz (50 uA, 1 mA, 10 mA) | ≥ 30 dB | 51.6 dB | 47.2 dB (ss_hot, 10 mA) | met |
| Line step 200 mV in 2 us | ≤ 40 mV | 0.18 mV | 0.22 mV (ss_hot, 10 mA) | met |
| Quiescent current, both rails, no load, EN tied to VIN | ≤ 150 uA | 135.3 uA | (typical only) | met |
| Start-up settling, both orders, 50 uA and 10 mA | ≤ 20 us | 5.72 us | 11.80 us (ss_cold, VAUX first, 10 mA) | met |
| Rejection at 10 MHz (stretch) | ≥ 20 dB | 50.7 dB | 43.8 dB (ss_hot, 10 mA) | met (stretch) |
| Output noise, 10 Hz to 10 MHz (stretch, model) | ≤ 60 uVrms | 45.8 / 47.0 uV | 54.1 uV (ff_hot, 10 mA) | met (stretch) |
| Function at typical | ≤ 3 % | 0.100 % | | met |
| Function at every corner | ≤ 3 % | 0.100 % | 0.254 % (ff_hot) | met |
| Bias settling after a 10 us and a 1 ms VAUX ramp | ≤ 10 us | 0.11 us | 0.34 us (ss_cold, 10 us ramp) | met |
| Gate-source voltage during power-up | ≤ 1.8 V | 0.69 V | 0.71 V (ss_cold, VIN first, 10 mA) | met |
| Clamp current in operation | ≤ 1 uA | 0.012 uA | 0.102 uA (ff_hot) | met |
| Model against transistors, rejection at 1 MHz | ≤ 3 dB | 0.27 / 0.23 dB | 0.38 dB (ss_cold, 50 uA) | met |

Project rows of the regulator and its cascode, from the same run:

| Row | Limit | tt | Worst (where) | Status |
|---|---|---|---|---|
| Phase margin with no external load, 10 pF and 200 pF on VOUT | ≥ 40° | 56.3° / 46.0° | 41.7° (ff_hot, 200 pF) | met |
| Phase margin at 50 uA and 10 mA with 200 pF on VOUT | ≥ 45° | 57.3° | 51.4° (ff_hot, 50 uA) | met |
| Load step with 200 pF on VOUT | ≤ 120 mV | 86.9 mV | 117.6 mV (ss_hot) | met |
| Phase margin at ff, −40 °C, 50 uA and 10 mA, 10 pF and 200 pF | ≥ 45° | | 59.3° (200 pF, 50 uA) | met |
| Gain margin at 50 uA and 10 mA, 10 pF and 200 pF | ≥ 10 dB | 15.8 dB | 15.8 dB (tt, 200 pF, 10 mA) | met |
| Gain margin at ff, −40 °C, 50 uA and 10 mA, 10 pF and 200 pF | ≥ 10 dB | | 15.1 dB (200 pF, 10 mA) | met |
| Smallest return difference \|1 + T\|, 100 Hz to 1 GHz, 50 uA and 10 mA, 10 pF and 200 pF | ≥ 0.5 | 0.70 | 0.66 (ff_hot, 200 pF, 50 uA) | met |
| The same at ff, −40 °C | ≥ 0.5 | | 0.71 (200 pF, 50 uA) | met |
| Worst rejection from 1 kHz to 100 MHz, 50 uA, 1 mA and 10 mA (psrr_wideband) | ≥ 30 dB | 38.9 dB (10 mA) | 34.8 dB (ss_hot, 10 mA) | met |
| Rejection at 1 MHz, 50 uA, 1 mA and 10 mA (psrr_1mhz_target) | ≥ 45 dB | 51.6 dB (10 mA) | 47.2 dB (ss_hot, 10 mA) | met |
| Rejection at 10 MHz, 50 uA, 1 mA and 10 mA (psrr_10mhz_target) | ≥ 40 dB | 50.7 dB (10 mA) | 43.8 dB (ss_hot, 10 mA) | met |
| Output noise on transistors, 10 Hz to 10 MHz, 50 uA and 10 mA (stretch) | ≤ 60 uVrms | 46.2 / 49.2 uV | 56.2 uV (ff_hot, 10 mA) | met (stretch) |
| Cascode bias's noise at VOUT, upper bound, 50 uA and 10 mA (cbias_noise) | ≤ 10 uVrms | 0.57 / 1.36 uV | 1.76 uV (ss_cold, 10 mA) | met |
| Model's gain margin less the loop bench's, 50 uA and 10 mA (model_gain_margin) | −2 to 2 dB | −0.47 / −0.41 dB | −0.50 dB (ss_hot, 10 mA) | met |
| Bias from a zero-current operating point (ss_cold, ff_hot) | 2.2 to 7.5 uA | | 2.80 uA (ss_cold), 5.72 uA (ff_hot) | met |
| Gate-source voltage during power-down, either order, 50 uA | ≤ 1.8 V | 0.65 V | 0.75 V (ss_cold, VIN first) | met |
| Lowest output during power-down, either order, 50 uA | ≥ −0.2 V | −0.3 mV | −3.6 mV (ss_cold, VAUX first) | met |
| Clamp current at ff_hot, 30 mismatch samples | ≤ 1 uA | | 0.109 uA (sample 17) | met |
| Bias settling after a 1 ms VAUX ramp at ss_cold, 30 mismatch samples | ≤ 10 us | | 0 us in every sample | met |

Project rows of the modes, from the same run:

| Row | Limit | tt | Worst (where) | Status |
|---|---|---|---|---|
| Off current, VIN and VAUX, EN low (off_current) | ≤ 1 uA at tt | 0.047 uA | | met |
| The same at ff_hot (off_current_hot) | ≤ 5 uA | | 0.313 uA | met |
| VOUT peak after power-up, both orders, 50 uA and 10 mA (power_up_peak) | ≤ 1.236 V | 1.200 V | 1.2011 V (ss_hot, VIN first, 50 uA) | met |
| Settling within 2 % after EN rises, 50 uA and 10 mA, 200 pF (enable_settle) | ≤ 20 us | 6.90 / 7.04 us | 12.76 us (ss_cold, 10 mA) | met |
| VOUT peak over an EN cycle (enable_peak) | ≤ 1.236 V | 1.2007 V | 1.2173 V (ff_hot) | met |
| VOUT below 0.1 V after EN falls, 426 pF in all (discharge) | ≤ 50 us | 1.41 us | 2.02 us (ss_hot) | met |
| Gate − VOUT once EN falls (gate_below_output_enable) | ≥ −0.3 V | −19 mV | −66 mV (ss_hot) | met |
| Gate − VOUT during power-up, both orders (gate_below_output_startup) | ≥ −0.3 V | −3.2 mV | −5.1 mV (ss_cold, VAUX first, 10 mA) | met |
| Gate − VOUT during power-down, both orders, 50 uA (gate_below_output_power_down) | ≥ −0.3 V | −30 mV | −30 mV (tt, VIN first) | met |
| VOUT − VIN during power-up, both orders (output_above_input_startup) | ≤ 0.3 V | 27 mV | 34 mV (ss_hot, VAUX first, 50 uA) | met |
| VOUT − VIN during power-down, both orders, 50 uA (output_above_input_power_down) | ≤ 0.3 V | 22 mV | 33 mV (ff_hot, VIN first) | met |
| VIN at which run rises, ss_cold and ff_hot, 30 mismatch samples (vin_detect_rise) | ≤ 1.50 V | | 1.422 V (ss_cold, sample 5) | met |
| VIN at which run falls (vin_detect_fall) | 1.0 to 1.25 V | 1.185 V | 1.185 to 1.187 V | met |
| Output deviation, VIN dips to 1.3 V for 5 us at 10 mA (brownout_ride) | ≤ 24 mV | 15.1 mV | 23.7 mV (ff_hot) | met |
| Run falls during the dip (brownout_no_restart) | 0 | 0 | 0 at every corner | met |
| Largest voltage across a thin-oxide device over an EN cycle (thin_oxide) | ≤ 1.8 V | 1.359 V | 1.458 V (ff_hot) | met |
| The same over power-up, either order, cascode included (thin_oxide_startup) | ≤ 2.0 V | 1.771 V | 1.979 V (ff_hot, VIN first) | met |
| The same over power-down, either order, 50 uA (thin_oxide_power_down) | ≤ 2.0 V | 1.305 V | 1.657 V (ff_hot, VAUX first) | met |
| Cascode's gate over an EN cycle, 50 uA and 10 mA (cascode_gate_enable) | ≤ 1.98 V | 1.936 V | 1.960 V (ss_cold, 10 mA) | met |
| Cascode's gate over power-up, either order (cascode_gate_startup) | ≤ 1.98 V | 1.936 V | 1.960 V (ss_cold, 10 mA) | met |
| Cascode's gate over power-down, either order, 50 uA (cascode_gate_power_down) | ≤ 1.98 V | 1.755 V | 1.818 V (ss_cold, VIN first) | met at 50 uA; with 10 mA drawn and VIN falling first the gate rises above 1.98 V at every corner, so the row fails at that load |
| Gate-source voltage, EN at 100 kHz, 120 ohm (en_toggle_gate) | ≤ 1.8 V | 0.51 V | 0.66 V (ff_hot) | met |
| Lowest VOUT, EN at 100 kHz, 120 ohm (en_toggle_output) | ≥ −0.2 V | −0.02 mV | −0.02 mV (tt) | met |

The thin-oxide row of the EN cycle, out of reach before the cascode (three attempts recorded in `doc/records` and `doc/notes/thin_oxide_off_state.rst`), is met: while the regulator is off, the cascode bias holds the cascode's gate at about a threshold, so the pass device's drain sits about a threshold below it instead of at VIN. In power-up and power-down VAUX may be absent, and with it the cascode's gate, so the cascode's gate-drain oxide carries VIN; those rows read 2.0 V, VIN's 1.98 V, which the specification counts within the thin-oxide limits, plus 20 mV of transient.

The power-down rows are read on the `power_down` bench, whose only load is 24 kΩ (50 uA). At that load the cascode's gate stays under its 1.98 V, 1.818 V at most (ss_cold, VIN falling first). With 10 mA drawn and VIN falling first it rises above 1.98 V at every corner, 2.063 to 2.099 V, in the same deck with 120 Ω in place of 24 kΩ, run by `signoff sim` at each corner on the extracted macro of commit 65c79d1 with the deck changed in a copy outside the project. The datasheet's cascode section gives the cause. The 1.98 V is the project's own row, not a limit of the specification, and the miss stands in `signoff/pending`. The plan's ceiling at 1.95 V from a ratio of VREF is not built.

The gain margin and the output noise at each corner, from the same run:

| Corner | Gain margin, 50 uA (10 pF / 200 pF) | Gain margin, 10 mA (10 pF / 200 pF) | Noise, 50 uA | Noise, 10 mA |
|---|---|---|---|---|
| tt | 23.9 / 25.5 dB | 16.2 / 15.8 dB | 46.2 uV | 49.2 uV |
| ss_cold | 25.3 / 27.5 dB | 16.3 / 15.9 dB | 40.1 uV | 43.3 uV |
| ss_hot | 24.9 / 26.4 dB | 16.7 / 16.3 dB | 48.8 uV | 54.2 uV |
| ff_hot | 21.9 / 23.0 dB | 16.2 / 15.8 dB | 53.5 uV | 56.2 uV |

The rejection at each corner and load, from the same run (1 MHz / 10 MHz / worst from 1 kHz to 100 MHz):

| Corner | 50 uA | 1 mA | 10 mA |
|---|---|---|---|
| tt | 54.2 / 63.4 / 53.6 dB | 54.9 / 57.5 / 50.8 dB | 51.6 / 50.7 / 38.9 dB |
| ss_cold | 54.1 / 62.6 / 53.7 dB | 54.0 / 54.7 / 47.5 dB | 48.2 / 47.1 / 35.8 dB |
| ss_hot | 54.8 / 60.6 / 53.7 dB | 54.6 / 53.9 / 50.6 dB | 47.2 / 43.8 / 34.8 dB |
| ff_hot | 53.2 / 63.3 / 52.7 dB | 54.5 / 57.8 / 53.1 dB | 52.9 / 52.3 / 41.3 dB |

The loop bench measures by double injection: one voltage and one current injection at the cut between `fb_div` and `fb_amp`, combined (see `doc/notes/loop_injection.rst` and `doc/notes/wideband_rejection.rst`). The gain margin at 10 mA fell from 18.1 to 16.2 dB at tt when Cg was halved to 12 pF for the load step with the cascode (`doc/notes/load_step_margin.rst`).

Two design targets are missed and listed in `signoff/pending`. The load step is 114.3 mV at ss_hot (117.6 mV with 200 pF) against a design target of 105 mV, because the follower's and the cascode's weak-inversion gate-source change from their 100 uA standing current outruns the loop; the locked row (120 mV) holds. The cascode bias drives its gate from 12.1 to 19.1 kohm at 1 kHz, against the 10 kohm asked of it, with 100 pF on the gate instead of 40 pF. The notes give what was tried.

The noise figure is VIEL's own. The `noise` bench makes the 10 kΩ reference source noiseless, because the reference's noise belongs to the host, and that noise reaches VOUT with a gain of two. The stretch row of the specification on output noise is the model's figure, from the `model` bench, which fits the Python model in `model/` from block simulations at the same corner and load. The model takes the wiring between the blocks from the core's extraction.

Every regulator bench takes its operating point from 60 us of transient with all sources at their start values, because the DC solver does not converge on the modes' latches and its own fallback stops halfway up the soft start's ramp. Sign-off notes this for each bench. The benches with a current load draw it only once VOUT is above 0.9 V, as a powered circuit does. The dc bench steps its load through 21 settled levels in one transient instead of a dc sweep, whose every point under sign-off's compatibility mode took its own 60 us transient once the cascode's bias was in (see `doc/notes/operating_point.rst`).

Each drawn block and the delivered macro have a configuration of their own, which runs DRC (KLayout and Magic), LVS (Magic and Netgen), extraction and one bench of the block alone. All twelve ended SIGNOFF PASS in the same CI run. The cascode bias's cell is drawn under the output capacitor's plate, so its area overlaps the capacitor's:

| Configuration | Cell | Area | Extracted wiring | Own row | Worst |
|---|---|---|---|---|---|
| viel_erramp | viel_erramp | 32,527 um² | 2,092 fF | open-loop gain, gate held at 10 mA, ≥ 45 dB | 84.7 dB (ss_hot) |
| viel_clamp | viel_clamp | 115 um² | 19 fF | clamp voltage with 60 uA forced, VOUT at 0 V, ≤ 1.8 V | 1.55 V (ss_cold) |
| viel_pass | viel_pass | 9,590 um² | 3,490 fF | gm/gds with the cascode at 50 uA, 1 mA and 10 mA, ≥ 32 | 302 (ss_cold, 10 mA) |
| viel_bias | viel_bias | 3,584 um² | 325 fF | bias current from the zero-current state, 2.2 to 7.5 uA | 2.80 uA (ss_cold), 5.72 uA (ff_hot) |
| viel_divider | viel_divider | 9,490 um² | 550 fF | ratio error, 30 mismatch samples at every corner, ≤ 0.2 % | 0.144 % (ss_cold, sample 9) |
| viel_outcap | viel_outcap | 114,866 um² | 11,169 fF | output capacitance, ≥ 200 pF | 210.9 pF (ff_hot) |
| viel_enable | viel_enable | 881 um² | 54 fF | EN level at which run rises, 0.5 to 1.2 V | 0.647 V (ss_hot) to 0.726 V |
| viel_vinok | viel_vinok | 5,463 um² | 143 fF | VIN at which the detector reports VIN present, ≤ 1.50 V | 1.380 V (ff_hot) |
| viel_softstart | viel_softstart | 9,708 um² | 143 fF | reference input at 98 % of VREF after run rises, 2 to 15 us | 5.83 us (ff_hot) to 8.79 us |
| viel_discharge | viel_discharge | 19 um² | 2.4 fF | 400 pF from 1.2 V below 0.1 V, ≤ 50 us | 2.31 us (ss_hot) |
| viel_cbias | viel_cbias | 47,136 um² | 936 fF | level above a 1.75 V gate, 0.07 to 0.2 V | 0.175 V to 0.190 V (ss_cold) |
| viel_macro | viel | 198,974 um² | 19,134 fF | rejection at 1 MHz and 10 mA, ≥ 30 dB, and area, ≤ 200,000 um², with DRC, LVS and the LEF | 47.2 dB (ss_hot) |

Magic counts the coupling between metal 4 and metal 3 across the output capacitor's whole plate, although the MIM's top plate lies between them, so the extraction carries about 9.6 pF from VOUT to VSS that the capacitor does not have. The capacitor's own model gives 201.3 pF at the low-capacitance corner (ff_hot), so the output capacitance row holds without that excess, with 0.6 % of margin. The same rule adds about 0.69 pF from the split node to the gate beside Cc's 16 pF inside the amplifier. Both err on the side of more load and were not corrected. The deep n-wells' junctions to the substrate are simulated as capacitance only. Neither the schematic nor the layout's LVS netlist holds them as diodes, and the power-down and EN-toggle rows keep VOUT above −0.2 V so that the follower's never conducts.

The planted faults, all caught in the same run: the off state's gate hold returned to VSS instead of VOUT, in the discharge cell's schematic and layout script, fails gate_below_output_enable (−0.900 V at ss_cold, all four corners outside); Cc returned to the feedback-side split node, in both the schematic and the layout script, fails the phase-margin row (in 7 of 8 runs the loop gain never crosses unity, so no margin is printed); the output capacitor's bottom plate tied to VIN, in the core's schematic and layout script, fails model_agreement (53.5 dB at ss_hot, 50 uA, all eight cases outside); the cascode gate's capacitor left out of the cascode bias's schematic and layout script fails psrr_10mhz_target (18.9 dB at ss_hot, 10 mA, 8 of 12 cases outside); one unit of the common-centroid pair wired to the wrong input in the amplifier's layout script fails LVS in its configuration; the strap between `fb_div` and `fb_amp` left out of the macro fails the macro's LVS.

`signoff/pending`, which CI prints, holds the two missed design targets above, the cascode gate's power-down row at 10 mA, and the current limit, the EN deglitch, the power-good output and the chip-flow views, which are not built yet. The datasheet, with the cascode, the model's comparison, the modes and the curves, is `doc/datasheet.md`. The crossings of the corners (fast devices with both rails low and at −40 °C, each process corner with the opposite passives) were rerun with the cascode by the commands of `make crossings` on the circuits of commit 394dbd2, and their figures are in `doc/design_review.rst`.

## Ports

| Pin | Layer | Direction | Range | Function |
|---|---|---|---|---|
| VIN | metal 5, bottom edge, right | supply | 1.62 to 1.98 V | pass device drain, the rail whose ripple is rejected |
| VAUX | metal 4, left edge | supply | 2.97 to 3.63 V | bias and error amplifier |
| VREF | metal 3, bottom edge | input | 0.600 V from about 10 kΩ | reference from the host bandgap, a gate input at DC; each time the regulator starts (EN rising, or VIN returning past the detector) the amplifier's reference input, 9.8 pF, charges from this pin through the soft start's follower |
| EN | metal 1, left edge | input | 0 to 1.98 V, on at 1.2 V and above, off at 0.5 V and below | enable from the host's 1.8 V logic, weak pull-down (about 0.4 uA at 1.8 V), so that an open pin means off; tie it to VIN for a regulator that is always on |
| VOUT | metal 5, right edge | output | 1.2 V, 0 to 10 mA (specified 50 uA to 10 mA) | regulated output with 226 pF on chip |
| VSS | metal 5, bottom edge, left | ground | 0 V | |

The temperature range is −40 to 105 °C. You can add up to 200 pF of your own decoupling on VOUT. Beyond that the output pole at light load falls below the crossover and the phase margin at 50 uA drops under 45°. With EN high the regulator starts once VIN has passed about 1.38 V, whichever rail comes first, and VOUT ramps to 1.2 V within 13 us. With EN low it draws 47 nA at tt and 0.31 uA at ff_hot, and VOUT is pulled to VSS within about 2 us. The datasheet describes the modes.

## Use

Two commands do all set-up on a fresh machine:

```
make sim     # draws the layout, then runs the whole regulator at the typical corner: power-up, load and line steps
make test    # installs the Python packages and runs the measurement tests
```

`make layout` draws every cell with Magic from its script under `layout/` (one script a cell, the shared drawing steps in `layout/viel_draw.tcl`), then the core `viel_core` and the delivered macro `viel`, and writes their GDS and the macro's LEF under `build/layout/`. Every target that simulates builds the layout first. `make layout-png` redraws the layout plots in `doc/img/` from that GDS. `make signoff` runs the project's sign-off on every configuration in `signoff/`, and `bash .ci/run` is what CI runs. `make crossings` runs the corner crossings outside CI.

The circuits are hand-written ngspice subcircuits in `cir/`, one block a file, and the testbenches are plain ngspice decks in `bench/`. `cir/viel_core.spice` places the eleven blocks with the feedback net brought out as `fb_div` and `fb_amp`, which the loop bench cuts between; `cir/viel.spice` is the macro, with the two joined. The Python model of the loop, rejection, noise and offset is in `model/`, with its equations in `doc/notes/model.rst`. Notes on design failures met on the way are in `doc/notes/`, and the review of the plan, of the first cut, of the drawn core, of the modes and of the cascode is in `doc/design_review.rst`. The records of the attempts on the thin-oxide row before the cascode are in `doc/records/`. `make datasheet-plots` redraws the datasheet's curves, `python3 scripts/rejection_plot.py` the rejection before and after the cascode, and `python3 scripts/iq_parts.py` prints the quiescent current by block.

## Layout

The whole macro and its cells, from `scripts/layout_png.py` (`make layout-png`) on the layout of commit a0998ea:

![viel](doc/img/layout_viel.png)

| Error amplifier | Clamp | Pass device |
|---|---|---|
| ![viel_erramp](doc/img/layout_viel_erramp.png) | ![viel_clamp](doc/img/layout_viel_clamp.png) | ![viel_pass](doc/img/layout_viel_pass.png) |

| Bias generator | Divider | Output capacitor |
|---|---|---|
| ![viel_bias](doc/img/layout_viel_bias.png) | ![viel_divider](doc/img/layout_viel_divider.png) | ![viel_outcap](doc/img/layout_viel_outcap.png) |

| Enable | VIN detector | Soft start | Discharge |
|---|---|---|---|
| ![viel_enable](doc/img/layout_viel_enable.png) | ![viel_vinok](doc/img/layout_viel_vinok.png) | ![viel_softstart](doc/img/layout_viel_softstart.png) | ![viel_discharge](doc/img/layout_viel_discharge.png) |

| Cascode bias |
|---|
| ![viel_cbias](doc/img/layout_viel_cbias.png) |

The output capacitor, one 508 by 222.5 um MIM plate with its bottom plate on VSS, spans the top of the macro. Below it sit, from the left, the divider and the bias generator, six lanes for the reference input, VREF, the feedback pins, the bias line and VAUX, the error amplifier with the clamp and the discharge above its right end, and the pass device, which stands on the bottom edge under the input strap: the follower's five rows of 60 fingers and above them the cascode's seven, each in its own deep n-well, both in one guard ring. The enable cell, the VIN detector, the soft start and the cascode bias lie under the capacitor's plate, drawn on metal 1 and metal 2 only, with a band of metal 1 tracks beneath them that carries their nets, VIN from a metal 4 riser at the pass device's left edge, and a ground track to the left strap. The soft start's and the cascode bias's capacitors are thick PMOS in accumulation, so that no MIM lies under the plate. The gate leaves the amplifier's right edge on metal 2, beneath Cg, and climbs a metal 3 riser past the cascode to the pass device's gate trunk, with the cascode's gate on a riser of its own beside it. VIN, VOUT and VSS run on metal 5 straps 10 um wide, sized for 30 mA at 105 °C (see the datasheet). VREF, the feedback pins and the bias line stay at the left, away from VIN and the gate, with the amplifier between them, and the gate wire runs beneath Cg's bottom plate, which is on VSS.

The split-length pair sits in common centroid (ABBA over BAAB, both halves of a unit together, dummies at the ends), with the interdigitated NMOS mirror and the second stage below it. The beta multiplier's unit and four-unit devices share one common-centroid row with dummies, and its PMOS mirror is interdigitated. The divider's eight units lie in one row, halves interleaved U L U L L U L U, with a dummy at each end. The pass device is five rows of 60 fingers of 10 um that share their junctions, with the cascode's seven rows drawn the same way above it. The follower and the clamp sit in deep n-well with the p-well and deep n-well on VOUT, the cascode in its own on its source, inside substrate guard rings. The cascode bias's natives and mirror units stand in one row under its capacitor, the half units of the copy below the full units of the output sinks.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 | every simulation |
| Magic | the layout from the kit's device generators, DRC, extraction and the LEF |
| Netgen | LVS |
| KLayout | DRC with the kit's deck, and the layout plots (its Python module) |
| signoff | the project's sign-off: runs the benches at the locked corners and with mismatch, DRC, LVS and extraction of the drawn cells, and judges each figure against the specification |
| Python 3.11 with numpy, scipy, control, pytest and matplotlib | tests, the model and the plots (installed by `make deps`) |
| SKY130 (sky130A) under `$PDK_ROOT` | device models and layout rules |

Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. A run that ends `SIGNOFF OPEN`, while items stand in `signoff/pending`, is not. In the CI run of commit a0998ea all thirteen configurations ended `SIGNOFF PASS`, the regulator's `signoff/viel.toml` among them: every row of it was met on the whole extracted macro, and its four planted faults were caught. That signs off what the configuration holds. The current limit, the EN deglitch, the power-good output and the chip-flow views are not built and stand in `signoff/pending`, with the two missed design targets, so the macro as the specification describes it is not complete, and no release run was made.

## Release

No release run (`signoff run signoff/viel.toml --release`) was made on the whole macro. The last one was on commit b2dad00, before the bias generator, divider and output capacitor were drawn. The current limit, the EN deglitch, the power-good output and the chip-flow views are not built yet.
