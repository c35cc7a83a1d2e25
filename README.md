# VIEL

VIEL is a capless linear regulator hard macro on SKY130. It makes a clean 1.2 V rail from the 1.8 V input rail for the clock and receiver analog of an optical-link transceiver, at 50 uA to 10 mA, and it rejects input-rail ripple by at least 30 dB at 1 MHz. An nfet_01v8_lvt source follower in a deep n-well passes the load current, and a two-stage error amplifier on the 3.3 V auxiliary rail drives its gate. The amplifier is compensated indirectly: the compensation capacitor returns the gate signal to the split node of a split-length PMOS input pair, which gives a left-half-plane zero and keeps the gate a low-impedance node near 1 MHz.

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

The lineage of this design used a charge pump above the input rail and a pre-regulator. Both are left out. A link chip already has a 3.3 V auxiliary rail, which lifts the gate drive about 0.9 V above the highest gate voltage the pass device needs, and a pump's clock ripple and current would spoil the rejection. The 1.8 V input stays within thin-oxide limits, so no pre-regulator is needed.

## Results

Every figure below comes from the run of `signoff run signoff/viel.toml` that `bash .ci/run` made in a fresh clone of commit b2dad00 on 2026-12-24 (the whole CI run took 677 s on 8 cores). The transistor figures are the same as in the CI run of commit dcc9d45, which the notes cite. In that run the error amplifier, the clamp and the pass device are simulated from their Magic extraction (devices, junctions and wiring capacitance), and the bias generator, divider and output capacitor from their schematics with estimated wire loads between the blocks. "Extracted core" in the tables means this mix. The worst value is taken over the four locked corners and, for the output rows, over 30 fixed-seed mismatch samples at each corner. The full table is written to `build/signoff/viel/spec/table.md` by each run.

| Row | Limit | tt | Worst (where) | Status |
|---|---|---|---|---|
| Output, lowest (output_low) | ≥ 1.164 V | 1.1942 V | 1.1917 V (ff_hot, sample 24) | met, extracted core |
| Output, highest (output_high) | ≤ 1.236 V | 1.2076 V | 1.2083 V (ss_cold, sample 19) | met, extracted core |
| Phase margin at 50 uA and 10 mA | ≥ 45° | 71.1° | 66.2° (ff_hot, 50 uA) | met, extracted core |
| Load step 50 uA to 10 mA, 1 us edges | ≤ 120 mV | 88.2 mV | 113.8 mV (ss_hot) | met, extracted core |
| Rejection at 1 MHz (50 uA, 1 mA, 10 mA) | ≥ 30 dB | 37.0 dB | 34.7 dB (ss_hot, 50 uA) | met, extracted core |
| Line step 200 mV in 2 us | ≤ 40 mV | 0.33 mV | 0.47 mV (ss_hot, 10 mA) | met, extracted core |
| Quiescent current, both rails, no load | ≤ 150 uA | 127.6 uA | (typical only) | met, extracted core |
| Start-up settling, both orders, 50 uA and 10 mA | ≤ 20 us | 3.79 us | 7.86 us (ss_cold, VIN first, 10 mA) | met, extracted core |
| Rejection at 10 MHz (stretch) | ≥ 20 dB | 28.9 dB | 26.9 dB (ss_hot, 10 mA) | met, extracted core |
| Output noise, 10 Hz to 10 MHz (stretch, model) | ≤ 60 uVrms | 47.3 / 51.8 uV | 59.0 uV (ff_hot, 10 mA) | met, model from the extracted core |
| Function at typical | ≤ 3 % | 0.095 % | | met, extracted core |
| Function at every corner | ≤ 3 % | 0.095 % | 0.253 % (ff_hot) | met, extracted core |
| Bias settling after a 10 us and a 1 ms VAUX ramp | ≤ 10 us | 0 us | 0.068 us (ss_cold, 10 us ramp) | met, extracted core |
| Gate-source voltage during power-up | ≤ 1.8 V | 1.34 V | 1.39 V (ss_cold, VAUX first) | met, extracted core |
| Clamp current in operation | ≤ 1 uA | 0.010 uA | 0.092 uA (ff_hot) | met, extracted core |
| Model against transistors, rejection at 1 MHz | ≤ 3 dB | 0.20 / 0.10 dB | 0.25 dB (ff_hot, 50 uA) | met, model against the extracted core |

Project rows, from the same run:

| Row | Limit | tt | Worst (where) | Status |
|---|---|---|---|---|
| Phase margin with no external load, 10 pF and 200 pF on VOUT | ≥ 40° | 59.3° / 47.7° | 43.3° (ff_hot, 200 pF) | met, extracted core |
| Phase margin at 50 uA and 10 mA with 200 pF on VOUT | ≥ 45° | 59.4° | 53.4° (ff_hot, 50 uA) | met, extracted core |
| Load step with 200 pF on VOUT | ≤ 120 mV | 84.8 mV | 113.8 mV (ss_hot) | met, extracted core |
| Phase margin at ff, −40 °C, 50 uA and 10 mA, 10 pF and 200 pF | ≥ 45° | | 61.3° (200 pF, 50 uA) | met, extracted core |
| Gain margin at 50 uA and 10 mA, 10 pF and 200 pF | ≥ 10 dB | 12.5 dB | 12.5 dB (ff_hot, 200 pF, 10 mA) | met, extracted core |
| Gain margin at ff, −40 °C, 50 uA and 10 mA, 10 pF and 200 pF | ≥ 10 dB | | 11.0 dB (200 pF, 10 mA) | met, extracted core |
| Output noise on transistors, 10 Hz to 10 MHz, 50 uA and 10 mA (stretch) | ≤ 60 uVrms | 46.8 / 51.2 uV | 58.0 uV (ff_hot, 10 mA) | met, extracted core |
| Bias from a zero-current operating point (ss_cold, ff_hot) | 2.2 to 7.5 uA | | 2.80 uA (ss_cold), 5.72 uA (ff_hot) | met, extracted core |
| Gate-source voltage during power-down, either order | ≤ 1.8 V | 1.36 V | 1.42 V (ss_cold, VIN first) | met, extracted core |
| Lowest output during power-down, either order | ≥ −0.2 V | −2.0 mV | −2.0 mV (tt, VAUX first) | met, extracted core |
| Clamp current at ff_hot, 30 mismatch samples | ≤ 1 uA | | 0.102 uA (sample 13) | met, extracted core |
| Bias settling after a 1 ms VAUX ramp at ss_cold, 30 mismatch samples | ≤ 10 us | | 0 us in every sample | met, extracted core |

The gain margin and the output noise at each corner, from the same run:

| Corner | Gain margin, 50 uA (10 pF / 200 pF) | Gain margin, 10 mA (10 pF / 200 pF) | Noise, 50 uA | Noise, 10 mA |
|---|---|---|---|---|
| tt | 18.6 / 19.3 dB | 12.8 / 12.5 dB | 46.8 uV | 51.2 uV |
| ss_cold | 19.7 / 20.4 dB | 13.2 / 12.8 dB | 40.6 uV | 45.6 uV |
| ss_hot | 19.4 / 19.9 dB | 14.3 / 14.0 dB | 49.0 uV | 56.3 uV |
| ff_hot | 17.5 / 18.1 dB | 12.8 / 12.5 dB | 54.1 uV | 58.0 uV |

The noise figure is VIEL's own. The `noise` bench makes the 10 kΩ reference source noiseless, because the reference's noise belongs to the host, and that noise reaches VOUT with a gain of two. The stretch row of the specification on output noise is the model's figure, from the `model` bench, which fits the Python model in `model/` from block simulations at the same corner and load and lies 0.1 to 0.9 uV above the noise bench.

During power-up with VAUX first, VOUT follows VIN above 1.2 V before the loop takes over, because the gate waits at the clamp voltage above VOUT. The startup bench prints the peak (`vout_peak_v`). In the same run it is 1.40 V at tt and 1.41 V at worst (ss_hot, 50 uA). At the crossings it reached 1.415 V (ff with high passives). No row holds it, since the loads are 1.8 V devices.

Each drawn block also has a configuration of its own, which runs DRC (KLayout and Magic), LVS (Magic and Netgen), extraction and one bench of the block alone. All three ended SIGNOFF PASS in the same CI run:

| Block | Area | Extracted wiring | Own row | Worst |
|---|---|---|---|---|
| viel_erramp | 28,781 um² | 2,064 fF | open-loop gain, gate held at 10 mA, ≥ 45 dB | 84.7 dB (ss_hot) |
| viel_clamp | 115 um² | 19 fF | clamp voltage with 60 uA forced, VOUT at 0 V, ≤ 1.8 V | 1.55 V (ss_cold) |
| viel_pass | 4,048 um² | 1,464 fF | gm/gds at 50 uA, 1 mA and 10 mA, ≥ 32 | 52.1 (ss_hot, 10 mA) |

Magic also extracts the coupling between metal 3 and metal 4 over the MIM plates in parallel with each MIM device (about 0.69 pF from the split node to the gate beside Cc's 16 pF). It may count part of the plate capacitance twice. That errs on the side of more load and was not corrected. The deep n-well's junction to the substrate is simulated as capacitance only (386 fF from VOUT to VSS with wiring). Neither the schematic nor the layout's LVS netlist holds it as a diode, and the power-down row keeps VOUT above −0.2 V so that it never conducts.

The planted faults: Cc returned to the feedback-side split node, in both the schematic and the layout script, fails the phase-margin row (−81.5° at ff_hot); the output capacitor's bottom plate tied to VIN fails model_agreement (31.7 dB at ss_hot, 50 uA, four of eight cases outside); one unit of the common-centroid pair wired to the wrong input in the layout script fails LVS in the amplifier's configuration. All three were caught in the same run.

`signoff/pending`, which CI prints, is empty: no row is open. The datasheet, with the model's comparison and the curves, is `doc/datasheet.md`. The crossings of the corners (fast devices with both rails low and at −40 °C, each process corner with the opposite passives) were run once outside CI by `make crossings`, and their figures are in `doc/design_review.rst`.

## Ports

| Pin | Direction | Range | Function |
|---|---|---|---|
| VIN | supply | 1.62 to 1.98 V | pass device drain, the rail whose ripple is rejected |
| VAUX | supply | 2.97 to 3.63 V | bias and error amplifier |
| VREF | input | 0.600 V from about 10 kΩ | reference from the host bandgap, a gate input only |
| VOUT | output | 1.2 V, 0 to 10 mA (specified 50 uA to 10 mA) | regulated output with 200 pF on chip |
| VSS | ground | 0 V | |

The temperature range is −40 to 105 °C. You can add up to 200 pF of your own decoupling on VOUT. Beyond that the output pole at light load falls below the crossover and the phase margin at 50 uA drops under 45°. There is no enable: the regulator runs whenever both rails are up, in either order.

## Use

Two commands do all set-up on a fresh machine:

```
make sim     # the whole regulator at the typical corner: power-up, load and line steps
make test    # installs the Python packages and runs the measurement tests
```

`make layout` draws the error amplifier, clamp and pass device with Magic from `layout/viel_core.tcl` and writes their GDS under `build/layout/`. `make layout-png` redraws the layout plots in `doc/img/` from that GDS. `make signoff` runs the project's sign-off on every configuration in `signoff/`, and `bash .ci/run` is what CI runs. `make crossings` runs the corner crossings outside CI.

The circuits are hand-written ngspice subcircuits in `cir/`, one block a file, and the testbenches are plain ngspice decks in `bench/`. `cir/viel.spice` holds `viel` and `viel_open`, the same regulator with its feedback net brought out as `fb_div` and `fb_amp` for the loop-gain bench. The Python model of the loop, rejection, noise and offset is in `model/`, with its equations in `doc/notes/model.rst`. Notes on design failures met on the way are in `doc/notes/`, and the review of the plan and of the first cut is in `doc/design_review.rst`. `make datasheet-plots` redraws the datasheet's curves.

## Layout

The three drawn cells, from `make layout-png` on commit dcc9d45:

| Error amplifier | Clamp | Pass device |
|---|---|---|
| ![viel_erramp](doc/img/layout_viel_erramp.png) | ![viel_clamp](doc/img/layout_viel_clamp.png) | ![viel_pass](doc/img/layout_viel_pass.png) |

The split-length pair sits in common centroid (ABBA over BAAB, both halves of a unit together, dummies at the ends), with the interdigitated NMOS mirror and the second stage below it and Cc, the gate resistor and Cg to the right. The pass device is five rows of 60 fingers of 10 um that share their junctions. It and the clamp sit in deep n-well with the p-well and deep n-well on VOUT, inside substrate guard rings.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 | every simulation |
| Magic | the core layout from the kit's device generators, DRC and extraction |
| Netgen | LVS |
| KLayout | DRC with the kit's deck, and the layout plots (its Python module) |
| signoff | the project's sign-off: runs the benches at the locked corners and with mismatch, DRC, LVS and extraction of the drawn cells, and judges each figure against the specification |
| Python 3.11 with numpy, scipy, control, pytest and matplotlib | tests, the model and the plots (installed by `make deps`) |
| SKY130 (sky130A) under `$PDK_ROOT` | device models and layout rules |

Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. A run that ends `SIGNOFF OPEN`, while items stand in `signoff/pending`, is not. In the CI run of commit b2dad00 all four configurations ended `SIGNOFF PASS`.

## Release

`signoff run signoff/viel.toml --release` was run once, in the clean clone of commit b2dad00 after its CI run, and its last line was `SIGNOFF PASS viel: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals`. It refused no item. At that commit `signoff/pending` still held the unwritten datasheet, a key that no check reads. The later commits add the datasheet and documents, share one fit routine of the model and one test helper, and change no circuit, bench or configuration. The CI run of commit e0576c8 in a fresh clone (552 s) ended `SIGNOFF PASS` for all four configurations with the same figures, `signoff/pending` empty.
