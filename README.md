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

Every figure below comes from the schematic (every MOS with junction areas, estimated wire loads), from the run of `signoff run signoff/viel.toml` that `bash .ci/run` made in a fresh clone of commit aa76896 on 2026-12-24 (the configuration of kind models, whole). Later commits changed no circuit. The worst value is taken over the four locked corners and, for the output rows, over 30 fixed-seed mismatch samples at each corner. No block is drawn yet, so no figure is from an extracted layout. The full table is written to `build/signoff/viel/spec/table.md` by each run.

| Row | Limit | tt | Worst (where) | Status |
|---|---|---|---|---|
| Output, lowest (output_low) | ≥ 1.164 V | 1.1845 V | 1.1837 V (ss_cold, sample 18) | met, schematic |
| Output, highest (output_high) | ≤ 1.236 V | 1.2145 V | 1.2153 V (ss_cold, sample 4) | met, schematic |
| Phase margin at 50 uA and 10 mA | ≥ 45° | 69.5° | 63.9° (ff_hot, 50 uA) | met, schematic |
| Load step 50 uA to 10 mA, 1 us edges | ≤ 120 mV | 75.0 mV | 104.5 mV (ss_hot) | met, schematic |
| Rejection at 1 MHz (50 uA, 1 mA, 10 mA) | ≥ 30 dB | 40.6 dB | 37.6 dB (ss_hot, 50 uA) | met, schematic |
| Line step 200 mV in 2 us | ≤ 40 mV | 0.20 mV | 0.29 mV (ss_hot, 10 mA) | met, schematic |
| Quiescent current, both rails, no load | ≤ 150 uA | 118.8 uA | (typical only) | met, schematic |
| Start-up settling, both orders, 50 uA and 10 mA | ≤ 20 us | 0 us | 0.19 us (ss_cold, VIN first, 10 mA) | met, schematic |
| Rejection at 10 MHz (stretch) | ≥ 20 dB | 25.7 dB | 22.3 dB (ss_hot, 1 mA) | met, schematic |
| Output noise, 10 Hz to 10 MHz (stretch, model) | ≤ 60 uVrms | | | not built (model) |
| Function at typical | ≤ 3 % | 0.001 % | | met, schematic |
| Function at every corner | ≤ 3 % | 0.001 % | 0.003 % (ss_hot) | met, schematic |
| Bias settling after a 10 us and a 1 ms VAUX ramp | ≤ 10 us | 0 us | 0 us | met, schematic |
| Gate-source voltage during power-up | ≤ 1.8 V | 1.30 V | 1.38 V (ss_cold, VAUX first) | met, schematic |
| Clamp current in operation | ≤ 1 uA | 0.010 uA | 0.091 uA (ff_hot) | met, schematic |
| Model against transistors, rejection at 1 MHz | ≤ 3 dB | | | not built (model) |

Project rows, from the same run:

| Row | Limit | tt | Worst (where) | Status |
|---|---|---|---|---|
| Phase margin with no external load, 10 pF and 200 pF on VOUT | ≥ 40° | 57.5° / 45.8° | 40.7° (ff_hot, 200 pF) | met, schematic |
| Phase margin at 50 uA and 10 mA with 200 pF on VOUT | ≥ 45° | 57.6° | 51.0° (ff_hot, 50 uA) | met, schematic |
| Load step with 200 pF on VOUT | ≤ 120 mV | 74.1 mV | 102.9 mV (ss_hot) | met, schematic |
| Phase margin at ff, −40 °C, 50 uA and 10 mA, 10 pF and 200 pF | ≥ 45° | | 58.8° (200 pF, 50 uA) | met, schematic |
| Bias from a zero-current operating point (ss_cold, ff_hot) | 2.2 to 7.5 uA | | 2.76 uA (ss_cold), 5.73 uA (ff_hot) | met, schematic |
| Gate-source voltage during power-down, either order | ≤ 1.8 V | 1.31 V | 1.39 V (ss_cold, VIN first) | met, schematic |
| Lowest output during power-down, either order | ≥ −0.2 V | −13 uV | −0.96 mV (ff_hot, VAUX first) | met, schematic |

What is still open, with its reason, is listed in `signoff/pending`, which CI prints. The crossings of the corners (fast devices with both rails low and at −40 °C, each process corner with the opposite passives) were run once outside CI by `make crossings`, and their figures are in `doc/design_review.rst`.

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

`make signoff` runs the project's sign-off on every configuration in `signoff/`, and `bash .ci/run` is what CI runs.

The circuits are hand-written ngspice subcircuits in `cir/`, one block a file, and the testbenches are plain ngspice decks in `bench/`. `cir/viel.spice` holds `viel` and `viel_open`, the same regulator with its feedback net brought out as `fb_div` and `fb_amp` for the loop-gain bench. Notes on design failures met on the way are in `doc/notes/`, and the review of the plan is in `doc/design_review.rst`.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 | every simulation |
| signoff | the project's sign-off: runs the benches at the locked corners and with mismatch, and judges each figure against the specification |
| Python 3.11 with numpy, scipy, control, pytest and matplotlib | tests, and later the model (installed by `make deps`) |
| SKY130 (sky130A) under `$PDK_ROOT` | device models |

Magic and Netgen are needed once the core is drawn. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. The run ends `SIGNOFF OPEN` while items stand in `signoff/pending`, and that is not a sign-off.
