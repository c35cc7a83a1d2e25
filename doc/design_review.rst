Design review
=============

The plan was reviewed before any circuit was designed, by reading the
specification, the plan and the locked limits and working cases by hand.
A second review of the plan added two cases (S1 and S2). The table keeps
each finding, the fix taken into the first cut, and the bench or run that
covers it. Figures are at tt on the schematic from the run
``signoff run signoff/viel.toml`` that ``bash .ci/run`` made in a fresh
clone of commit aa76896 on 2026-12-24, unless the entry says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 25 10 30 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, figure
   * - R1
     - Pass device at 10 mA, VIN = 1.62 V, 105 C: sized for -40 C, its
       saturation voltage grows to 310 to 330 mV and rejection at 1 MHz
       falls to 25 to 31 dB.
     - breaks psrr_1mhz, line_step
     - W = 3 mm, L = 0.5 um, sized at ss and 105 C: 0.14 V saturation
       voltage and gm*ro of 48 at 10 mA with 0.38 V of headroom. Locked
       corner ss_hot.
     - psrr, line_step and dc at ss_hot: rejection at 1 MHz 37.6 dB worst
       (ss_hot, 50 uA), 40.6 dB at tt.
   * - R2
     - Load step with 1 us edges: the weak-inversion part of the
       gate-source change outruns the loop, 125 to 142 mV at slow and hot.
     - breaks load_step
     - 50 uA divider, crossover 1.3 to 2.2 MHz, feedforward capacitor of
       9.8 pF across the upper divider half.
     - load_step at every corner: 75.0 mV at tt, 104.5 mV at ss_hot.
   * - R3
     - Zero external load: with a 25 uA divider the margin falls to 25 to
       35 degrees, and an averaged iq hides ringing.
     - hides an oscillation
     - 50 uA divider; project row phase_margin_no_load (at least 40
       degrees); iq prints the output ripple.
     - loop at iload = 0: 57.5 degrees at tt, 40.7 degrees worst (ff_hot,
       200 pF); iq ripple below 1 uV at tt.
   * - R4
     - The split-length equations assume a fixed tail node; only part of
       the Cc current reaches the first-stage output.
     - risks phase_margin, model_agreement
     - Source-side half seven times longer than the drain-side half (3.5
       and 0.5 um) instead of three, which also raises the split node's
       conductance for the local loop (see the notes). The model carries
       the tail node and fits the fraction k per corner (see the note on
       the model).
     - loop at every corner: 69.5 degrees at tt (50 uA), 63.9 degrees worst.
       model bench: k from 0.943 to 0.958, rejection at 1 MHz within
       0.25 dB of the extracted core at every corner, 50 uA and 10 mA.
   * - R5
     - Clamp window under 2x in W/L when tested 100 mV above the
       operating point.
     - risks clamp_current, gate stress
     - Clamp tested at the operating gate voltage for 10 mA. Two lvt diodes
       of W = 8 um, L = 0.5 um. The pull-up stays a bounded current source.
     - clamp: 0.010 uA at tt, 0.091 uA at ff_hot; startup vgs_max_v 1.30 V
       at tt, 1.38 V worst. Clamp alone with 60 uA forced at ss, -40 C with
       passives low, outside CI: 1.528 V.
   * - R6
     - Power-down with VAUX first: a deep n-well on VAUX forward-biases the
       p-well junction and the parasitic PNP injects into the substrate.
     - latch-up risk
     - The deep n-well and the body of the pass device and clamp are tied to
       VOUT in viel_pass.
     - power_down at every corner in both orders (project rows
       power_down_gate_source and power_down_output): VOUT never falls
       more than 2 mV below ground, and the gate-source voltage stays at or
       below 1.39 V (1.31 V at tt).
   * - R7
     - Slow VAUX ramp or DC operating point leaves the bias at zero current.
     - hides a dead bias
     - Start-up circuit in viel_bias. bias_start runs at 10 us and 1 ms
       ramps, dc prints the bias current, and bias_op starts from the
       zero-current state (project row bias_dc_start).
     - bias_start: 0 us at both ramps at every corner; bias_op 2.76 uA
       (ss_cold) and 5.73 uA (ff_hot); dc bias_ua 3.99 uA at tt. A removed
       start-up device still passes bias_op through gmin stepping, so the
       1 ms ramp is what proves start-up.
   * - R8
     - Output noise from 10 Hz to 10 MHz reaches 63 to 75 uV with a 10 kohm
       reference source and 20 nV/rtHz.
     - breaks output_noise (stretch)
     - 50 uA divider, 40 uA first stage, the reference source noiseless in
       VIEL's own figure.
     - model bench (stretch row output_noise): 40.9 to 59.0 uV over the four
       corners at 50 uA and 10 mA, within 0.9 uV of the noise bench on the
       extracted core.
   * - R9
     - Rejection margin at 50 uA and 1 mA not budgeted.
     - risks psrr_1mhz margin
     - Rejection run at 50 uA, 1 mA and 10 mA at every corner.
     - psrr: 40.6 to 42.8 dB at tt over the three loads, 37.6 dB worst
       (ss_hot, 50 uA).
   * - R10
     - A 200 mV step from 1.80 V leaves the input range.
     - measures outside the specification
     - Steps per corner: 1.70 to 1.90 V at tt, 1.62 to 1.82 V at ss, 1.98 to
       1.78 V at ff, derived from the corner's VIN in the deck.
     - line_step: 0.20 mV at tt, 0.29 mV worst.
   * - S1
     - Start-up rows pass when the bias never starts or VOUT sticks at a
       wrong level, because settle_us is measured against the circuit's own
       final value.
     - hides a dead macro
     - bias_start prints a failing settle_us unless the final bias current is
       in 2.2 to 7.5 uA and VOUT within 3 % of 1.2 V; startup unless VOUT is
       within 3 % of 1.2 V; iq unless the mean VOUT is.
     - Known-answer tests with an output that follows VIN and one stuck at
       0 V both read 999. startup at tt: 0 us in all four cases, 0.19 us
       worst (ss_cold).
   * - S2
     - No limit on the load capacitance on VOUT; 200 pF more moves the
       light-load output pole to the crossover.
     - hides a margin loss
     - The port table allows up to 200 pF external. loop and load_step run
       at 200 pF too (project rows phase_margin_cext, load_step_cext and the
       200 pF case of phase_margin_no_load).
     - 57.6 degrees at tt (50 uA), 51.0 degrees worst (ff_hot); load step
       74.1 mV at tt, 102.9 mV worst.

Review of the first cut
-----------------------

A review of the first cut read its netlists and reran the loop, rejection,
load-step, start-up and noise decks that CI generated, at tt, ss_cold,
ss_hot and ff_hot, and found faults that no row saw. Each has a test or run
below. The "before" figures are from the first cut on the schematic (the CI
run of commit aa76896 and its generated decks); the "after" figures are
from the run of ``signoff run signoff/viel.toml`` that ``bash .ci/run`` made in a fresh clone of commit dcc9d45 on 2026-12-24, with the error amplifier, clamp and pass device simulated
from their Magic extraction and the bias generator, divider and output
capacitor as schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 25 10 30 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, figure
   * - F1
     - 10 mA: the loop gain stays at -3 to -6 dB from 2 MHz up to the local
       resonance of the Cc loop near 17 MHz, where its lag passes 180
       degrees. Gain margin 4.5 dB at tt, 2.8 dB at ff, -40 C, 200 pF. The
       phase margin read about 100 degrees and saw none of it.
     - hides ringing at 20 MHz after a load step
     - About 700 ohm in series with the 12 pF gate capacitor (its zero near
       20 MHz gives the local loop its phase back), 20 kohm in series with
       the divider's 9.8 pF feedforward capacitor (the feedback factor stops
       at 0.62 above 5 MHz), and Cc from 8 to 16 pF with the wider pair of
       F2. See the note on the gain margin.
     - The loop bench prints ``gm_db``, with known-answer tests for a known
       margin, a lag that never reaches 180 degrees and a second unity
       crossing. Project rows gain_margin and gain_margin_fast_cold (at
       least 10 dB): at least 12.5 dB at every corner (ff_hot, 200 pF, 10 mA), 12.5 dB at tt, and 11.0 dB at ff, -40 C, 200 pF, 10 mA, against 4.5 dB at tt and 2.8 dB at that crossing before.
   * - F2
     - Output noise from 10 Hz to 10 MHz, reference source noiseless: 157
       uV at tt and 50 uA, 194 uV at tt and 10 mA, up to about 232 uV at
       ss_hot, against the 60 uV stretch row. The bias generator's current
       noise, copied into the tail and the second-stage load, led, then the
       NMOS mirror's flicker noise.
     - breaks output_noise (stretch)
     - A 320 kohm and 5 pF filter on the tail's and load's gate line, the
       mirror from L = 4 to 8 um, the pair from W = 12 to 36 um a unit, the
       second stage and load from six to eight units. See the note on the
       output noise.
     - Bench ``noise`` (``.noise`` at VOUT, the reference source made
       noiseless), known-answer tests on a resistor divider, project stretch
       row noise_transistors at 50 uA and 10 mA, every corner: 46.8 and 51.2 uV at tt (50 uA and 10 mA), 58.0 uV at worst (ff_hot, 10 mA), against 157 to 232 uV before.
   * - F3
     - Power-up with VAUX first: VOUT follows VIN up to 1.35 V (ff_hot, 50 uA)
       and 1.32 V (ss_cold, 10 mA) before the loop takes over, because the
       gate waits at the clamp voltage above VOUT.
     - no row; the loads are 1.8 V devices
     - None in the circuit: the overshoot stays below the 1.8 V loads' rating
       and ends within the start-up row's settling time. The README gives it.
     - The startup bench prints ``vout_peak_v``: 1.40 V at tt and 1.41 V at worst (ss_hot, 50 uA, VAUX first); 1.415 V at the crossings (ff with high passives).
   * - F4
     - The compensation fault's patch carried a stale context line (the
       gate capacitor's old 8 pF); the bench tests named the kit by an
       absolute path.
     - fault applied with fuzz; tests tied to one machine
     - The patch is regenerated against the present files and now also
       carries the slip into the layout script (the amplifier is simulated
       from its extraction, so a schematic-only patch no longer reached the
       simulation). The tests take the kit from ``$PDK_ROOT`` and fail when
       it is unset.
     - Fault cc_feedback_side with ``build = "make layout"``: phase margin -81.5 degrees at ff_hot, caught.
   * - M1
     - Matching beyond the output rows: the clamp's two diode thresholds at
       ff_hot, and the kick of the bias start-up against leakage after a
       1 ms ramp at ss_cold.
     - hides a leaky clamp or a dead bias in one part in thirty
     - The bias generator's matched devices at four times the area, each
       unit its own instance (see the note on the bias under mismatch).
     - Project rows clamp_current_mismatch and bias_startup_mismatch, 30
       fixed-seed samples each: clamp 0.088 to 0.102 uA (limit 1 uA), bias settled in 0 us in every sample (limit 10 us).
   * - L1
     - The drawn core: the split-length pair's matching, the pass device's
       and clamp's wells, and the wiring capacitance that the schematic only
       estimated.
     - every row, on the extracted core
     - ``layout/viel_core.tcl`` draws the three cells from the kit's device
       generators: the pair in common centroid with both halves of a unit
       together and dummies at the ends, the NMOS mirror interdigitated,
       the second stage on the mirror's density, the pass device's 300
       fingers sharing their junctions, pass device and clamp in deep n-well
       with p-well and deep n-well on VOUT inside guard rings. The wire
       estimates that extraction now covers were removed; those between the
       blocks stay in ``cir/viel.spice``.
     - Configurations viel_erramp, viel_clamp and viel_pass (DRC, LVS,
       extraction and one bench of the block alone); fault
       pair_unit_swapped fails lvs. All three end SIGNOFF PASS: zero DRC errors in KLayout and Magic, LVS match; amplifier gain 84.7 dB at worst, clamp 1.55 V with 60 uA forced, pass device gm/gds 52.1 at worst. Every row of the regulator's configuration is met on the extracted core.

Crossings and power-down
------------------------

The crossings were run once outside CI by ``make crossings`` on
2026-12-24, on commit aae092f with the error amplifier, clamp and pass
device simulated from their extraction and mismatch off. Later commits
changed no circuit. The fast corner
was run with both rails at their minimum (VIN 1.62 V, VAUX 2.97 V, 105 C)
and at -40 C. Each slow corner was run with low passives and the fast
corner with high passives, by rerunning signoff's generated decks with the
other resistor and capacitor includes and signoff's own ngspice settings
(``scripts/passive_swap.py`` of commit fd0d9a5). Every row held its limit in every case,
except the quiescent current, which the specification holds at typical
only (below).

.. list-table::
   :header-rows: 1

   * - Figure
     - ff, low rails, 105 C
     - ff, -40 C
     - ss, low passives
     - ff, high passives
   * - Phase margin, 50 uA and 10 mA
     - 66.8 deg
     - 73.6 deg
     - 67.5 deg
     - 66.9 deg
   * - Phase margin, no load, 200 pF
     - 43.8 deg
     - 50.9 deg
     - 44.4 deg
     - 43.4 deg
   * - Gain margin, 50 uA and 10 mA, 10 and 200 pF
     - 12.5 dB
     - 11.0 dB
     - 10.7 dB
     - 14.3 dB
   * - Load step, 10 and 200 pF
     - 100.2 mV
     - 68.0 mV
     - 99.5 mV
     - 114.6 mV
   * - Rejection at 1 MHz
     - 35.5 dB
     - 39.8 dB
     - 35.6 dB
     - 36.3 dB
   * - Output noise, 10 Hz to 10 MHz
     - 58.0 uV
     - 46.3 uV
     - 58.8 uV
     - 55.4 uV
   * - Gate-source voltage, power-up
     - 1.28 V
     - 1.34 V
     - 1.45 V
     - 1.23 V
   * - Highest VOUT during power-up
     - 1.380 V
     - 1.389 V
     - 1.389 V
     - 1.415 V

The gain margin at ss with low passives (10.7 dB) is the least of all
cases: at ss_cold, 10 mA and 200 pF the smaller Cg and Cc raise the local
loop's resonance. The ss column is both slow corners together, and the
-40 C cases of the fast cold row rerun at the slow corners are in it.

The quiescent current rises above 150 uA at the fast hot corner (168.0 uA
with its own rails, 163.4 uA with both rails low) and at ss, 105 C with
low passives (165.7 uA), where the bias runs at 5.7 uA instead of 4 uA and
the tail, second stage and load copy it. The specification holds the
quiescent current at typical only, where it is 127.6 uA. Mismatch was not
run at the crossings.

The fast cold crossing first showed a second unity crossing of the loop
gain at 10 mA with 200 pF (see the note on the local compensation loop).
It was mended with a larger gate capacitor and is kept as the project row
phase_margin_fast_cold, with gain_margin_fast_cold beside it. Power-down
in both orders is a bench of its own with two project rows, run at every
corner in CI.
