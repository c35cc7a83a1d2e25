# VIEL

VIEL is a capless linear regulator hard macro on SKY130. It makes a clean 1.2 V rail from the 1.8 V input rail for the clock and receiver analog of an optical-link transceiver, at 50 uA to 10 mA, and it rejects input-rail ripple by at least 30 dB at 1 MHz. An nfet_01v8_lvt source follower in a deep n-well passes the load current, and a two-stage error amplifier on the 3.3 V auxiliary rail drives its gate. The amplifier is compensated indirectly: the compensation capacitor returns the gate signal to the split node of a split-length PMOS input pair, which gives a left-half-plane zero and keeps the gate a low-impedance node near 1 MHz.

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

An enable input (EN) switches the regulator on and off. It starts only once VIN is present, ramps its reference over a few microseconds so that VOUT rises without overshoot in either supply order, and discharges VOUT while off. The macro is drawn whole: the ten blocks, the wiring between them and the pins, 517.7 by 381.1 um (0.197 mm²), most of it the output capacitor. It comes with a LEF abstract.

The lineage of this design used a charge pump above the input rail and a pre-regulator. Both are left out. A link chip already has a 3.3 V auxiliary rail, which lifts the gate drive about 0.9 V above the highest gate voltage the pass device needs, and a pump's clock ripple and current would spoil the rejection. The 1.8 V input stays within thin-oxide limits, so no pre-regulator is needed.

## Results

Every figure below comes from the run of `signoff run signoff/viel.toml` that `bash .ci/run` made in a fresh clone of commit 3910afb on 2026-12-24 with an empty HOME (the whole CI run took 1,772 s on 8 cores). In that run every bench simulates the flat Magic extraction of the whole macro (`viel_core`: the ten blocks with their devices, junctions and the wiring capacitance within and between them), and sign-off's own table reads "met" for every row but one, none "met on the schematic". The worst value is taken over the four locked corners and, for the output rows and the detector's threshold, over 30 fixed-seed mismatch samples at each corner named. The full table is written to `build/signoff/viel/spec/table.md` by each run. The Status column gives sign-off's own words. Every bench with EN in it ties EN to VIN, the always-on use, except the benches of the modes, which drive EN from its own source.

| Row | Limit | tt | Worst (where) | Status |
|---|---|---|---|---|
| Output, lowest (output_low) | ≥ 1.164 V | 1.1950 V | 1.1933 V (ff_hot, sample 25) | met |
| Output, highest (output_high) | ≤ 1.236 V | 1.2024 V | 1.2032 V (ss_cold, sample 8) | met |
| Phase margin at 50 uA and 10 mA | ≥ 45° | 67.4° | 62.2° (ff_hot, 50 uA) | met |
| Load step 50 uA to 10 mA, 1 us edges | ≤ 120 mV | 87.2 mV | 113.1 mV (ss_hot) | met |
| Rejection at 1 MHz (50 uA, 1 mA, 10 mA) | ≥ 30 dB | 36.6 dB | 34.5 dB (ss_hot, 50 uA) | met |
| Line step 200 mV in 2 us | ≤ 40 mV | 0.46 mV | 0.59 mV (ss_hot, 10 mA) | met |
| Quiescent current, both rails, no load, EN tied to VIN | ≤ 150 uA | 132.3 uA | (typical only) | met |
| Start-up settling, both orders, 50 uA and 10 mA | ≤ 20 us | 5.95 us | 12.09 us (ss_cold, VAUX first, 10 mA) | met |
| Rejection at 10 MHz (stretch) | ≥ 20 dB | 30.6 dB | 28.3 dB (ss_hot, 10 mA) | met (stretch) |
| Output noise, 10 Hz to 10 MHz (stretch, model) | ≤ 60 uVrms | 47.2 / 52.0 uV | 59.0 uV (ff_hot, 10 mA) | met (stretch) |
| Function at typical | ≤ 3 % | 0.095 % | | met |
| Function at every corner | ≤ 3 % | 0.095 % | 0.253 % (ff_hot) | met |
| Bias settling after a 10 us and a 1 ms VAUX ramp | ≤ 10 us | 0.11 us | 0.34 us (ss_cold, 10 us ramp) | met |
| Gate-source voltage during power-up | ≤ 1.8 V | 0.60 V | 0.66 V (ss_cold, VIN first, 10 mA) | met |
| Clamp current in operation | ≤ 1 uA | 0.010 uA | 0.092 uA (ff_hot) | met |
| Model against transistors, rejection at 1 MHz | ≤ 3 dB | 0.14 / 0.19 dB | 0.25 dB (ff_hot, 50 uA) | met |

Project rows of the regulator, from the same run:

| Row | Limit | tt | Worst (where) | Status |
|---|---|---|---|---|
| Phase margin with no external load, 10 pF and 200 pF on VOUT | ≥ 40° | 56.1° / 46.0° | 41.7° (ff_hot, 200 pF) | met |
| Phase margin at 50 uA and 10 mA with 200 pF on VOUT | ≥ 45° | 57.0° | 51.0° (ff_hot, 50 uA) | met |
| Load step with 200 pF on VOUT | ≤ 120 mV | 86.6 mV | 117.1 mV (ss_hot) | met |
| Phase margin at ff, −40 °C, 50 uA and 10 mA, 10 pF and 200 pF | ≥ 45° | | 59.0° (200 pF, 50 uA) | met |
| Gain margin at 50 uA and 10 mA, 10 pF and 200 pF | ≥ 10 dB | 18.1 dB | 17.9 dB (ff_hot, 200 pF, 10 mA) | met |
| Gain margin at ff, −40 °C, 50 uA and 10 mA, 10 pF and 200 pF | ≥ 10 dB | | 17.5 dB (200 pF, 10 mA) | met |
| Smallest return difference \|1 + T\|, 100 Hz to 1 GHz, 50 uA and 10 mA, 10 pF and 200 pF | ≥ 0.5 | 0.70 | 0.65 (ff_hot, 200 pF, 50 uA) | met |
| The same at ff, −40 °C | ≥ 0.5 | | 0.71 (200 pF, 50 uA) | met |
| Worst rejection from 1 kHz to 100 MHz, 50 uA, 1 mA and 10 mA (stretch) | ≥ 20 dB | 13.8 dB (10 mA) | 12.5 dB (ss_cold, 10 mA) | missed (stretch), pending |
| Output noise on transistors, 10 Hz to 10 MHz, 50 uA and 10 mA (stretch) | ≤ 60 uVrms | 46.7 / 50.4 uV | 57.1 uV (ff_hot, 10 mA) | met (stretch) |
| Bias from a zero-current operating point (ss_cold, ff_hot) | 2.2 to 7.5 uA | | 2.80 uA (ss_cold), 5.72 uA (ff_hot) | met |
| Gate-source voltage during power-down, either order | ≤ 1.8 V | 0.97 V | 0.97 V (ss_cold, VIN first) | met |
| Lowest output during power-down, either order | ≥ −0.2 V | −0.01 mV | −0.02 mV (ff_hot, VIN first) | met |
| Clamp current at ff_hot, 30 mismatch samples | ≤ 1 uA | | 0.102 uA (sample 13) | met |
| Bias settling after a 1 ms VAUX ramp at ss_cold, 30 mismatch samples | ≤ 10 us | | 0 us in every sample | met |

Project rows of the modes, from the same run:

| Row | Limit | tt | Worst (where) | Status |
|---|---|---|---|---|
| Off current, VIN and VAUX, EN low (off_current) | ≤ 1 uA at tt | 0.0038 uA | | met |
| The same at ff_hot (off_current_hot) | ≤ 5 uA | | 0.268 uA | met |
| VOUT peak after power-up, both orders, 50 uA and 10 mA (power_up_peak) | ≤ 1.236 V | 1.200 V | 1.2003 V (tt, VIN first, 50 uA) | met |
| Settling within 2 % after EN rises, 50 uA and 10 mA, 200 pF (enable_settle) | ≤ 20 us | 7.4 / 7.8 us | 12.7 us (ss_cold, 10 mA) | met |
| VOUT peak over an EN cycle (enable_peak) | ≤ 1.236 V | 1.2003 V | 1.2005 V (ff_hot) | met |
| VOUT below 0.1 V after EN falls, 426 pF in all (discharge) | ≤ 50 us | 1.45 us | 2.08 us (ss_hot) | met |
| Gate − VOUT once EN falls (gate_below_output_enable) | ≥ −0.3 V | −4.3 mV | −46 mV (ss_hot) | met |
| Gate − VOUT during power-up, both orders (gate_below_output_startup) | ≥ −0.3 V | −0.2 mV | −0.7 mV (ff_hot, VIN first, 50 uA) | met |
| Gate − VOUT during power-down, both orders (gate_below_output_power_down) | ≥ −0.3 V | −26 mV | −26 mV (tt, VIN first) | met |
| VOUT − VIN during power-up, both orders (output_above_input_startup) | ≤ 0.3 V | 26 mV | 33 mV (ss_hot, VAUX first, 50 uA) | met |
| VOUT − VIN during power-down, both orders (output_above_input_power_down) | ≤ 0.3 V | 22 mV | 33 mV (ff_hot, VIN first) | met |
| VIN at which run rises, ss_cold and ff_hot, 30 mismatch samples (vin_detect_rise) | ≤ 1.50 V | | 1.420 V (ss_cold, sample 3) | met |
| VIN at which run falls (vin_detect_fall) | 1.0 to 1.25 V | 1.100 V | 1.100 to 1.102 V | met |
| Output deviation, VIN dips to 1.3 V for 5 us at 10 mA (brownout_ride) | ≤ 24 mV | 9.3 mV | 13.8 mV (ff_hot) | met |
| Run falls during the dip (brownout_no_restart) | 0 | 0 | 0 at every corner | met |
| Largest thin-oxide gate voltage over an EN cycle (thin_oxide) | ≤ 1.8 V | 1.8005 V | 1.980 V (ff_hot) | missed, pending, out of reach |
| Gate-source voltage, EN at 100 kHz, 120 ohm (en_toggle_gate) | ≤ 1.8 V | 0.37 V | 0.54 V (ff_hot) | met |
| Lowest VOUT, EN at 100 kHz, 120 ohm (en_toggle_output) | ≥ −0.2 V | −0.03 mV | −0.03 mV (tt) | met |

Before the modes, VOUT rose to 1.41 V after power-up with VAUX first, because the gate waited at the clamp voltage above VOUT. With the VIN detector and the soft start, the worst power-up peak in either order is 1.2003 V.

The thin-oxide row misses, and stands in `signoff/pending` as out of reach with three recorded attempts (`doc/records`). While the regulator is off, its gate is tied to VOUT and VOUT is pulled to VSS, so the pass device's gate-drain oxide carries the whole of VIN, 1.98 V at ff_hot. The specification counts VIN up to 1.98 V as inside the thin-oxide limits of nfet_01v8_lvt, and the same voltage stood there before the modes whenever VIN came up first. An off state that kept it under 1.8 V either lets the pass device leak 22 uA or leaves VOUT above 0.1 V (see `doc/notes/thin_oxide_off_state.rst`).

The gain margin and the output noise at each corner, from the same run:

| Corner | Gain margin, 50 uA (10 pF / 200 pF) | Gain margin, 10 mA (10 pF / 200 pF) | Noise, 50 uA | Noise, 10 mA |
|---|---|---|---|---|
| tt | 22.6 / 23.8 dB | 18.6 / 18.1 dB | 46.7 uV | 50.4 uV |
| ss_cold | 24.1 / 25.8 dB | 18.9 / 18.4 dB | 40.5 uV | 44.9 uV |
| ss_hot | 23.5 / 24.6 dB | 19.1 / 18.6 dB | 49.2 uV | 55.0 uV |
| ff_hot | 20.7 / 21.5 dB | 18.5 / 17.9 dB | 54.0 uV | 57.1 uV |

The loop bench measures by double injection: one voltage and one current injection at the cut between `fb_div` and `fb_amp`, combined (see `doc/notes/loop_injection.rst` and `doc/notes/wideband_rejection.rst`). The gain margin at 10 mA rose from 13.1 to 18.1 dB at tt with the modes. The amplifier's reference input now sits on the soft start's 9.8 pF instead of the host's 10 kohm, which holds the reference side of the split pair still at the local loop's frequency. A schematic run at tt, 10 mA and 200 pF with that capacitor cut to 0.1 pF read 13.2 dB again.

Two design targets are missed and listed in `signoff/pending`. The worst rejection above 20 MHz at 10 mA is 12.5 to 15.0 dB against the 20 dB stretch row, because above the loop's reach the gate follows VIN through the pass device's gate-drain capacitance. The load step is 113.1 mV at ss_hot against a design target of 105 mV, because the follower's weak-inversion gate-source change from its 100 uA standing current outruns the loop. The locked row (120 mV) holds. The notes give what was tried.

The noise figure is VIEL's own. The `noise` bench makes the 10 kΩ reference source noiseless, because the reference's noise belongs to the host, and that noise reaches VOUT with a gain of two. The stretch row of the specification on output noise is the model's figure, from the `model` bench, which fits the Python model in `model/` from block simulations at the same corner and load. The model takes the wiring between the blocks from the core's extraction.

Every regulator bench takes its operating point from 60 us of transient with all sources at their start values, because the DC solver does not converge on the modes' latches and its own fallback stops halfway up the soft start's ramp. Sign-off notes this for each bench. The benches with a current load draw it only once VOUT is above 0.9 V, as a powered circuit does (see `doc/notes/operating_point.rst`).

Each drawn block and the delivered macro have a configuration of their own, which runs DRC (KLayout and Magic), LVS (Magic and Netgen), extraction and one bench of the block alone. All eleven ended SIGNOFF PASS in the same CI run:

| Configuration | Cell | Area | Extracted wiring | Own row | Worst |
|---|---|---|---|---|---|
| viel_erramp | viel_erramp | 32,527 um² | 2,600 fF | open-loop gain, gate held at 10 mA, ≥ 45 dB | 84.7 dB (ss_hot) |
| viel_clamp | viel_clamp | 115 um² | 19 fF | clamp voltage with 60 uA forced, VOUT at 0 V, ≤ 1.8 V | 1.55 V (ss_cold) |
| viel_pass | viel_pass | 4,048 um² | 1,464 fF | gm/gds at 50 uA, 1 mA and 10 mA, ≥ 32 | 52.1 (ss_hot, 10 mA) |
| viel_bias | viel_bias | 3,584 um² | 325 fF | bias current from the zero-current state, 2.2 to 7.5 uA | 2.80 uA (ss_cold), 5.72 uA (ff_hot) |
| viel_divider | viel_divider | 9,490 um² | 550 fF | ratio error, 30 mismatch samples at every corner, ≤ 0.2 % | 0.144 % (ss_cold, sample 9) |
| viel_outcap | viel_outcap | 114,866 um² | 11,169 fF | output capacitance, ≥ 200 pF | 210.9 pF (ff_hot) |
| viel_enable | viel_enable | 881 um² | 54 fF | EN level at which run rises, 0.5 to 1.2 V | 0.647 V (ss_hot) to 0.726 V (tt) |
| viel_vinok | viel_vinok | 5,463 um² | 143 fF | VIN at which the detector reports VIN present, ≤ 1.50 V | 1.380 V (ff_hot) |
| viel_softstart | viel_softstart | 9,708 um² | 143 fF | reference input at 98 % of VREF after run rises, 2 to 15 us | 5.83 us (ff_hot) to 8.79 us (ss_cold) |
| viel_discharge | viel_discharge | 19 um² | 2.4 fF | 400 pF from 1.2 V below 0.1 V, ≤ 50 us | 2.31 us (ss_hot) |
| viel_macro | viel | 197,301 um² | 15,621 fF | rejection at 1 MHz and 10 mA, ≥ 30 dB, with DRC, LVS and the LEF | 36.0 dB (ss_hot) |

Magic counts the coupling between metal 4 and metal 3 across the output capacitor's whole plate, although the MIM's top plate lies between them, so the extraction carries about 9.6 pF from VOUT to VSS that the capacitor does not have. The capacitor's own model gives 201.3 pF at the low-capacitance corner (ff_hot), so the output capacitance row holds without that excess, with 0.6 % of margin. The same rule adds about 0.69 pF from the split node to the gate beside Cc's 16 pF inside the amplifier. Both err on the side of more load and were not corrected. The deep n-well's junction to the substrate is simulated as capacitance only. Neither the schematic nor the layout's LVS netlist holds it as a diode, and the power-down and EN-toggle rows keep VOUT above −0.2 V so that it never conducts.

The planted faults, all caught in the same run: the off state's gate hold returned to VSS instead of VOUT, in the discharge cell's schematic and layout script, fails gate_below_output_enable (−0.855 V at ss_cold, all four corners outside); Cc returned to the feedback-side split node, in both the schematic and the layout script, fails the phase-margin row (in 7 of 8 runs the loop gain never crosses unity, so no margin is printed); the output capacitor's bottom plate tied to VIN, in the core's schematic and layout script, fails model_agreement (32.7 dB at ss_hot, 50 uA, all eight cases outside); one unit of the common-centroid pair wired to the wrong input in the amplifier's layout script fails LVS in its configuration; the strap between `fb_div` and `fb_amp` left out of the macro fails the macro's LVS.

`signoff/pending`, which CI prints, holds the two missed design targets above, the thin-oxide row, and the current limit, which is not built yet. The datasheet, with the model's comparison, the modes and the curves, is `doc/datasheet.md`. The crossings of the corners (fast devices with both rails low and at −40 °C, each process corner with the opposite passives) were last run by `make crossings` before the modes were added, and their figures are in `doc/design_review.rst`. They were not rerun with the modes.

## Ports

| Pin | Layer | Direction | Range | Function |
|---|---|---|---|---|
| VIN | metal 5, bottom edge, right | supply | 1.62 to 1.98 V | pass device drain, the rail whose ripple is rejected |
| VAUX | metal 4, left edge | supply | 2.97 to 3.63 V | bias and error amplifier |
| VREF | metal 3, bottom edge | input | 0.600 V from about 10 kΩ | reference from the host bandgap, a gate input only |
| EN | metal 1, left edge | input | 0 to 1.98 V, on at 1.2 V and above, off at 0.5 V and below | enable from the host's 1.8 V logic, weak pull-down (about 0.4 uA at 1.8 V), so that an open pin means off; tie it to VIN for a regulator that is always on |
| VOUT | metal 5, right edge | output | 1.2 V, 0 to 10 mA (specified 50 uA to 10 mA) | regulated output with 226 pF on chip |
| VSS | metal 5, bottom edge, left | ground | 0 V | |

The temperature range is −40 to 105 °C. You can add up to 200 pF of your own decoupling on VOUT. Beyond that the output pole at light load falls below the crossover and the phase margin at 50 uA drops under 45°. With EN high the regulator starts once VIN has passed about 1.38 V, whichever rail comes first, and VOUT ramps to 1.2 V within 13 us. With EN low it draws 4 nA at tt and 0.27 uA at ff_hot, and VOUT is pulled to VSS within about 2 us. The datasheet describes the modes.

## Use

Two commands do all set-up on a fresh machine:

```
make sim     # draws the layout, then runs the whole regulator at the typical corner: power-up, load and line steps
make test    # installs the Python packages and runs the measurement tests
```

`make layout` draws every cell with Magic from its script under `layout/` (one script a cell, the shared drawing steps in `layout/viel_draw.tcl`), then the core `viel_core` and the delivered macro `viel`, and writes their GDS and the macro's LEF under `build/layout/`. Every target that simulates builds the layout first. `make layout-png` redraws the layout plots in `doc/img/` from that GDS. `make signoff` runs the project's sign-off on every configuration in `signoff/`, and `bash .ci/run` is what CI runs. `make crossings` runs the corner crossings outside CI.

The circuits are hand-written ngspice subcircuits in `cir/`, one block a file, and the testbenches are plain ngspice decks in `bench/`. `cir/viel_core.spice` places the ten blocks with the feedback net brought out as `fb_div` and `fb_amp`, which the loop bench cuts between; `cir/viel.spice` is the macro, with the two joined. The Python model of the loop, rejection, noise and offset is in `model/`, with its equations in `doc/notes/model.rst`. Notes on design failures met on the way are in `doc/notes/`, and the review of the plan, of the first cut, of the drawn core and of the modes is in `doc/design_review.rst`. The records of the attempts on the thin-oxide row are in `doc/records/`. `make datasheet-plots` redraws the datasheet's curves.

## Layout

The whole macro and its cells, from `scripts/layout_png.py` (`make layout-png`) on the layout of commit 3910afb:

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

The output capacitor, one 508 by 222.5 um MIM plate with its bottom plate on VSS, spans the top of the macro. Below it sit, from the left, the divider and the bias generator, six lanes for the reference input, VREF, the feedback pins, the bias line and VAUX, the error amplifier, and the pass device with the clamp and the discharge above it. The enable cell, the VIN detector and the soft start lie under the capacitor's plate along its lower edge, drawn on metal 1 and metal 2 only, with a band of metal 1 tracks beneath them that carries their nets, VIN from a metal 4 riser at the pass device's left edge, and a ground track to the left strap. The soft start's capacitors are thick PMOS in accumulation, so that no MIM lies under the plate. The gate leaves the amplifier's right edge on metal 2, beneath Cg, and runs straight onto the pass device's gate trunk. VIN, VOUT and VSS run on metal 5 straps 10 um wide, sized for 30 mA at 105 °C (see the datasheet). VREF, the feedback pins and the bias line stay at the left, away from VIN and the gate, with the amplifier between them, and the gate wire runs beneath Cg's bottom plate, which is on VSS.

The split-length pair sits in common centroid (ABBA over BAAB, both halves of a unit together, dummies at the ends), with the interdigitated NMOS mirror and the second stage below it. The beta multiplier's unit and four-unit devices share one common-centroid row with dummies, and its PMOS mirror is interdigitated. The divider's eight units lie in one row, halves interleaved U L U L L U L U, with a dummy at each end. The pass device is five rows of 60 fingers of 10 um that share their junctions. It and the clamp sit in deep n-well with the p-well and deep n-well on VOUT, inside substrate guard rings.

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

Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. A run that ends `SIGNOFF OPEN`, while items stand in `signoff/pending`, is not. In the CI run of commit 3910afb the eleven configurations of the drawn cells and the macro ended `SIGNOFF PASS`, and the regulator's configuration `signoff/viel.toml` ended `SIGNOFF OPEN`, with only the thin-oxide row open, which stands in `signoff/pending`. The regulator is therefore not signed off. The next commit, c1fc911, adds documents and plots, records the thin-oxide attempts for the row's `out_of_reach` and moves two drawing procedures into the shared file (every cell's GDS compared shape by shape and unchanged). `bash .ci/run` in a fresh clone of c1fc911 with an empty HOME (1,764 s on 8 cores) ended the same way, with the same worst, least and greatest value in every row of the regulator's configuration as the run that the tables cite.

## Release

No release run (`signoff run signoff/viel.toml --release`) was made on the whole macro. The last one was on commit b2dad00, before the bias generator, divider and output capacitor were drawn. The current limit is not built yet.
