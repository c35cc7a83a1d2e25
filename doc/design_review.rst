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
       conductance for the local loop (see the notes). The model with the
       tail node is not built yet and stands in the pending list.
     - loop at every corner: 69.5 degrees at tt (50 uA), 63.9 degrees worst.
       model_agreement pending.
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
     - The model and its noise figure are not built yet (pending).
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

Crossings and power-down
------------------------

The crossings were run once outside CI by ``make crossings`` on
2026-12-24, on the schematic with mismatch off. The fast corner was run
with both rails at their minimum (VIN 1.62 V, VAUX 2.97 V, 105 C) and at
-40 C. Each slow corner was run with low passives and the fast corner with
high passives, by rerunning signoff's generated decks with the other
resistor and capacitor includes (``scripts/passive_swap.py``). The bias
and the clamp were also run alone at these crossings while they were
designed. Every row held its limit in every case.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff, low rails, 105 C
     - ff, -40 C
     - ss, low passives
     - ff, high passives
   * - Phase margin, 50 uA and 10 mA
     - 64.5 deg
     - 72.0 deg
     - 65.1 deg
     - 65.3 deg
   * - Phase margin, no load, 200 pF
     - 41.0 deg
     - 48.4 deg
     - 41.4 deg
     - 42.3 deg
   * - Load step
     - 85.2 mV
     - 53.6 mV
     - 84.1 mV
     - 102.4 mV
   * - Rejection at 1 MHz
     - 38.9 dB
     - 43.4 dB
     - 38.9 dB
     - 39.5 dB
   * - Gate-source voltage, power-up
     - 1.24 V
     - 1.31 V
     - 1.41 V
     - 1.20 V

The quiescent current rises above 150 uA at the fast hot corner (156.6 uA
with its own rails, 152.4 uA with both rails low) and at ss, 105 C with low
passives (154.6 uA), where the bias runs at 5.7 uA instead of 4 uA. The
specification holds the quiescent current at typical only, where it is
118.8 uA. Mismatch was not run at the crossings.

The fast cold crossing first showed a second unity crossing of the loop
gain at 10 mA with 200 pF (see the note on the local compensation loop).
It was mended with a larger gate capacitor and is kept as the project row
phase_margin_fast_cold. Power-down in both orders is now a bench of its
own with two project rows, run at every corner in CI.
