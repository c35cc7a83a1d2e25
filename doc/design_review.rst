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
       blocks stayed in ``cir/viel.spice`` until the whole macro was drawn
       (L2), when the script was split into one script a cell.
     - Configurations viel_erramp, viel_clamp and viel_pass (DRC, LVS,
       extraction and one bench of the block alone); fault
       pair_unit_swapped fails lvs. All three end SIGNOFF PASS: zero DRC errors in KLayout and Magic, LVS match; amplifier gain 84.7 dB at worst, clamp 1.55 V with 60 uA forced, pass device gm/gds 52.1 at worst. Every row of the regulator's configuration is met on the extracted core.

Review of the drawn core
------------------------

A review of the drawn core read its netlists, layout script and plots and
the datasheet's waveforms, reran the loop decks at tt, ss_cold and the fast
cold crossing with a double injection, and reran the 10 mA rejection deck
at tt with the gate resistor shorted and with the output capacitor doubled.
The "before" figures are from the CI run of commit b2dad00 (drawn core,
bias generator, divider and output capacitor as schematic), or, where a
bench was changed, from the same circuit rerun through the new bench. The
"after" figures are from the run of ``signoff run signoff/viel.toml`` that
``bash .ci/run`` made in a fresh clone of commit dc44915 on 2026-12-24, with
every bench simulating the flat extraction of the whole macro.

.. list-table::
   :header-rows: 1
   :widths: 5 25 10 30 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, figure
   * - F5
     - Loop bench at 10 mA: at the cut the divider's source impedance meets
       the input pair's gate capacitance between 10 and 20 MHz, so the
       voltage injection alone is not the loop gain there, and above
       100 MHz it rises to +15 dB.
     - measurement error
     - The loop bench runs a voltage and a current injection in one deck
       and combines them (Middlebrook), and prints ``return_min``. The
       combined gain margin at 10 mA came out lower than the voltage
       injection's, not higher: on the schematic leaves at tt with 200 pF,
       10.6 dB at 17 MHz against 12.5 dB, and 9.3 dB at the fast cold
       crossing, under the 10 dB row. The gate network of F6 gave it back.
       See the note on the loop injection.
     - Known-answer test ``test_loop_loaded_input``: an analytic two-pole
       loop with 10 kohm into 1 pF at the tap, read within 0.2 dB where the
       voltage injection alone is 11 dB off; ``test_loop_return_difference``.
       Project rows return_difference and return_difference_fast_cold
       (at least 0.5): 0.646 at worst (ff_hot, 200 pF, 50 uA), 0.702 at the
       fast cold crossing. Gain margin 13.07 dB at worst (tt, 200 pF,
       10 mA) and 11.79 dB at the fast cold crossing (200 pF, 10 mA).
   * - F6
     - VIN rejection at 10 mA falls to 9.8 dB near 48 MHz at tt and 8.6 dB
       at ss_cold: above 20 MHz the gate sees the 700 ohm in series with Cg,
       and ripple through the pass device's gate-drain capacitance reaches
       it.
     - weak where the macro's user needs it
     - 350 ohm in series with 24 pF: the local loop's zero stays near
       19 MHz, the wideband notch rises by about 4 dB and the gain margin
       of F5 comes back. The 20 dB stretch row stays out of reach: it needs
       the gate held under about 100 ohm up to 100 MHz. See the note on
       wideband rejection, which records six gate and output networks.
     - ``psrr`` prints ``psrr_worst_db`` from 1 kHz to 100 MHz, with the
       known-answer tests of the rejection bench. Project stretch row
       psrr_wideband (at least 20 dB): 12.9 dB at worst (ss_cold, 10 mA),
       14.1 dB at tt, 34.6 to 35.9 dB at 50 uA; unmet, listed in
       ``signoff/pending``.
   * - F7
     - Load step at ss_hot: 113.8 mV against 120 mV before the rest of the
       macro was extracted.
     - thin margin on a locked row
     - None reached the 105 mV design target. The rising edge peaks 0.13 us
       after it starts, while the follower moves from 100 uA into about
       1.4 mA in weak inversion, faster than the loop. See the note on the
       load-step margin for the changes tried.
     - load_step on the whole extracted macro: 114.3 mV at ss_hot, 118.1 mV
       with 200 pF (ss_hot), 87.4 mV at tt. The locked row holds; the design
       target's miss is listed in ``signoff/pending``.
   * - L2
     - The macro as one cell: the bias generator, divider and output
       capacitor were schematics, and the wiring between the blocks was an
       estimate.
     - every row, on the whole extracted macro
     - One layout script a cell under ``layout/`` with the shared drawing
       steps in ``layout/viel_draw.tcl``; ``layout/viel_core.tcl`` places and
       wires the six blocks, and ``layout/viel.tcl`` adds the strap between
       ``fb_div`` and ``fb_amp`` and writes the LEF. The gate runs on
       metal 2 from the amplifier's right edge, beneath Cg, straight onto
       the pass device's gate trunk. VIN, VOUT and VSS run on metal 5 straps
       sized for 30 mA (see the datasheet).
     - Configurations viel_bias, viel_divider, viel_outcap and viel_macro,
       each ending SIGNOFF PASS; fault strap_dropped fails the macro's lvs.
       Every row of ``signoff/viel.toml`` reads "met" in sign-off's table.
       Macro 517.7 by 381.1 um, 197,300 um2.
   * - D1
     - The divider drawn with its own configuration: 1.41 by 12.5 um units
       of res_high_po gave a ratio error of up to 0.40 % over 30 mismatch
       samples against the 0.2 % budget.
     - the output budget's divider share missed twofold
     - Units of 5.73 by 51.6 um, the same 3 kohm at 16 times the area. See
       the note on the divider ratio.
     - Configuration viel_divider, row divider_ratio (at most 0.2 %, 30
       samples at every corner): 0.144 % at worst.

Review of the plan beyond the specification
-------------------------------------------

The review of the enable, VIN-present start, current limit and discharge
(step 5 of the plan) found five faults, B1 to B5. The enable, the VIN
detector, the soft start and the discharge are now built and drawn into the
macro, and B1, B3, B4 and B5 are covered by rows of ``signoff/viel.toml`` on
the whole extracted macro. The figures are from the CI run of commit
3910afb. B2 belongs to the current limit, which is not built yet and stands
in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 25 40

   * - #
     - Failing case
     - Fix in the design
     - Test or run that covers it
   * - B1
     - A hold that pulls the gate to VSS while VOUT decays forward-biases
       the clamp's junctions on the gate net in its p-well on VOUT.
     - Off state ties the gate to VOUT (``viel_discharge``), and the
       discharge takes both down.
     - gate_below_output_enable, gate_below_output_startup and
       gate_below_output_power_down (least gate - VOUT -46 mV, ss_hot, on
       EN fall); output_above_input_startup and
       output_above_input_power_down (largest VOUT - VIN 33 mV); the
       brown-out bench holds run high through the dip, so the hold is not
       engaged there. The planted fault ``hold_to_vss`` returns the hold to
       VSS and fails gate_below_output_enable (-0.855 V at ss_cold).
   * - B2
     - A limit threshold of N times the bias current spreads 2:1 over the
       corners against a 15 to 30 mA window.
     - Threshold from VREF and a res_high_po resistor, replica fingers
       inside the pass array.
     - limit onset over 30 samples at ss_cold, settled short current at
       ff_hot with VIN = 1.98 V (not built: viel_ilimit)
   * - B3
     - Off current: the VIN detector's divider stays on, and holding ngate
       at VSS leaves the start-up kick fighting the pgate diode.
     - Detector divider opened at its foot with EN; kick held at VSS and
       the start-up stack opened by a series PMOS; pgate and, found in the
       first cut, the amplifier's bias line held at VAUX.
     - off_current (0.0038 uA at tt) and off_current_hot (0.268 uA at
       ff_hot); budget by part in ``doc/notes/off_current.rst``
   * - B4
     - A VIN detector that trips at a threshold voltage moves 0.2 V over the
       corners and never releases at ss_cold.
     - Divided VIN compared with VREF by a comparator on VAUX
       (``viel_vinok``), hysteresis from a shorted part of the divider.
     - vin_detect_rise over 30 samples at ss_cold and ff_hot (1.420 V worst
       against 1.50 V), vin_detect_fall (1.185 to 1.187 V since commit a0998ea; 1.100 to 1.102 V before), brownout_ride
       and brownout_no_restart
   * - B5
     - Thin-oxide devices driven by the run signal or on the pass gate see
       up to 3.6 V.
     - Every such device is g5v0d10v5. The one thin device added, the soft
       start's follower, is driven from VIN, so its gate-source voltage is
       at most VIN less VREF, 1.38 V.
     - thin_oxide on the enable bench, read on the pass device, which
       bounds the clamp and the follower: 1.980 V at ff_hot and 1.8005 V at
       tt against 1.8 V, from the pass device's gate-drain oxide with its
       gate tied to VOUT at 0 V and VIN at the rail. Out of reach, three
       attempts recorded (``doc/notes/thin_oxide_off_state.rst``,
       ``doc/records``); en_toggle_gate (0.54 V worst)

Review of the whole macro and the modes, and of the cascode
-----------------------------------------------------------

The review of the whole drawn macro with its modes found G1 to G7, and the
review of the plan's steps 6 and 7 found C1 to C5. G8 came from a
power-down run at 10 mA after the cascode was built. The cascode of step 6 and
its bias ``viel_cbias`` are now built and drawn into the macro, and the
entries below give the bench or run that covers each. The figures are from
the run of ``signoff run signoff/viel.toml`` that ``bash .ci/run`` made in a
fresh clone of commit a0998ea, on the whole extracted macro, unless the
entry says otherwise. G2, G3, C3 and C4 belong to the EN deglitch, the
power-good output and the views, which are not built yet and stand in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - #
     - Failing case
     - Fix in the design
     - Test or run that covers it
   * - G1
     - While off, the follower's gate-drain oxide carried the whole of VIN
       (1.980 V at ff_hot) against the thin-oxide row's 1.8 V, and the same
       stress stood in power-up with VIN first, which no row read.
     - With the cascode, ``viel_cbias`` holds the cascode's gate at about a
       threshold (0.28 to 0.39 V) while EN is low, through a diode and a
       switch on en_ab, and a native floor from VIN keeps it above about
       0.3 V as EN rises, so the pass device's drain no longer sits at VIN.
       Power-up and power-down have rows of their own at 2.0 V.
     - thin_oxide (enable bench, at most 1.8 V): 1.458 V (ff_hot; 1.575 V
       at 10 mA, printed by the same bench);
       thin_oxide_startup (at most 2.0 V): 1.979 V (ff_hot, VIN first);
       thin_oxide_power_down: 1.657 V (ff_hot, VAUX first); cascode_gate_enable,
       cascode_gate_startup and cascode_gate_power_down (at most 1.98 V):
       1.960 V over an EN cycle and in power-up (ss_cold, 10 mA) and 1.818 V in power-down (ss_cold, VIN first, 50 uA; at 10 mA see G8).
       The thin_oxide row's out_of_reach is gone; the note and the three
       records stay as its history.
   * - G2
     - A low pulse of a few hundred nanoseconds on EN switches the regulator
       off and costs a 5 to 13 us restart; EN has no hysteresis.
     - Not built: Schmitt input and deglitch (plan step 7).
     - ``viel_en_deglitch`` in ``signoff/pending``
   * - G3
     - The LEF gives no pin a direction or use, and there is no Liberty or
       Verilog model.
     - Not built (plan step 7).
     - ``viel_views`` in ``signoff/pending``
   * - G4
     - Above the loop VIN reached the gate through the follower's
       gate-drain capacitance: 12.5 dB worst from 1 kHz to 100 MHz.
     - Cascode, nfet_01v8_lvt, W = 4.2 mm, L = 0.5 um, body on its own
       source in its own deep n-well, in the pass array's guard ring; its
       gate from ``viel_cbias``.
     - psrr_wideband (at least 30 dB): 34.8 dB (ss_hot, 10 mA); psrr_1mhz_target (at
       least 45 dB): 47.2 dB (ss_hot, 10 mA); psrr_10mhz_target (at least 40 dB): 43.8 dB (ss_hot, 10 mA);
       every corner at 50 uA, 1 mA and 10 mA.
   * - G5
     - Load step at ss_hot near 110 mV on both edges, against the 105 mV
       design target. With the cascode in, the step with 200 pF read
       121.27 mV, over the locked 120 mV (note on the load-step margin).
     - Cg halved to 12 pF with the 350 ohm kept: with the cascode the local
       loop keeps 15 to 16 dB of gain margin, and the gate has half the
       capacitance to charge.
     - load_step: 114.3 mV (ss_hot); load_step_cext: 117.6 mV (ss_hot). The 105 mV design target
       stays missed and stands in ``signoff/pending``.
   * - G6
     - The crossing table predated the modes.
     - ``make crossings`` rerun with the cascode (below).
     - crossing table below
   * - G7
     - The model's gain margin read 3.5 to 6 dB below the loop bench.
     - The model takes the reference input's impedance, the soft start's
       follower and 9.8 pF, and the cascode's drain impedance, with its
       parameters fitted per corner from block runs (``doc/notes/model.rst``).
     - model_gain_margin (model less loop bench, -2 to 2 dB): -0.35 to
       -0.50 dB; model_agreement: 0.38 dB at worst
   * - G8
     - Power-down at 10 mA, VIN falling first: the cascode's gate reaches
       2.06 to 2.10 V, over its 1.98 V row, at every corner.
     - None yet.
     - ``power_down`` deck with 120 ohm, ``signoff sim`` on commit 65c79d1;
       ``target:cascode_gate_power_down_10ma`` in ``signoff/pending``
   * - C1
     - No fixed cascode gate serves 50 uA and 10 mA at VIN = 1.62 V.
     - The cascode's gate tracks the pass device's gate: a matched native
       pair copies it, half a bias unit across 780 um of res_high_po lifts
       it, and two native followers drive the capacitor. The lift grows with
       temperature as the follower's saturation voltage does.
     - psrr rows at 50 uA, 1 mA and 10 mA at every corner (above); output
       over 30 mismatch samples at VIN = 1.62 V (output_low, output_high):
       1.1931 to 1.2036 V at ss_cold and ss_hot; least drain-source voltage over the load range: cascode
       0.235 V (ss_hot) and 0.292 V (ss_cold), follower 0.154 V (ss_hot) and 0.097 V (ss_cold) (dc bench, printed); the cell alone's
       level above a 1.75 V gate, 0.175 to 0.190 V (``viel_cbias``, at
       most 0.2 V).
   * - C2
     - The cascode's own gate-drain capacitance carries VIN's ripple onto
       its bias.
     - About 100 pF of thick-oxide PMOS in accumulation to VSS under the
       output capacitor's plate. The source impedance is 12.1 to 19.1 kohm at
       1 kHz, above the 10 kohm asked; with 100 pF the gate's impedance is
       1.6 kohm at 1 MHz. The miss is kept in ``signoff/pending``.
     - psrr rows on the whole extracted macro (above); cbias_noise (at
       most 10 uVrms): 1.76 uVrms (ss_cold, 10 mA); the planted fault ``cbias_cap_left_out``
       removes the capacitor from the schematic and the layout script and
       fails psrr_10mhz_target.
   * - C3
     - A 90 % power-good threshold trips in a specified load step.
     - Not built (plan step 7).
     - ``viel_pgood`` in ``signoff/pending``
   * - C4
     - A deglitch on run alone leaves the other EN-switched points
       undelayed.
     - Not built (plan step 7).
     - ``viel_en_deglitch`` in ``signoff/pending``
   * - C5
     - No area line, no quiescent table for the whole macro, and the
       cascode bias in no off-current list.
     - ``viel_cbias`` under the output capacitor's plate, the cascode above
       the follower in one ring; one quiescent table in the datasheet; the
       cascode bias in the off-current note.
     - macro_area (at most 200,000 um2): 198,974 um2 (viel_macro); quiescent: 135.26 uA at tt, against the locked 150 uA and the design's 145 uA with the limit (table by block in the datasheet);
       off_current: 0.047 uA, off_current_hot: 0.313 uA.

Crossings and power-down
------------------------

The crossings were run outside CI with the commands of ``make crossings``
(its four ``signoff sim`` runs side by side, one core each, then
``scripts/passive_swap.py``) on 2026-12-25, on the circuits and layout of
commit 394dbd2, with the cascode and its bias drawn in, every bench
simulating the flat extraction of the whole macro, and mismatch off. Later
commits changed the analysis of the dc and clamp benches (31a3bc0) and the
VIN detector's falling threshold (a0998ea), which lowers the detector's
divider current by about 0.09 uA; of the figures below only the quiescent
current depends on them, by that 0.09 uA, and the crossings were not rerun
after them. The fast corner was run with both rails at their
minimum (VIN 1.62 V, VAUX 2.97 V, 105 C) and at -40 C. Each slow corner was
run with low passives and the fast corner with high passives, by rerunning
signoff's generated decks with the other resistor and capacitor includes and
signoff's own ngspice settings. Every row held its limit in every case,
except the quiescent current, which the specification holds at typical
only. The figures before the modes and the cascode, from the run on commit
d092b47, are replaced here.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff, low rails, 105 C
     - ff, -40 C
     - ss, low passives
     - ff, high passives
   * - Phase margin, 50 uA and 10 mA
     - 63.4 deg
     - 70.5 deg
     - 63.9 deg
     - 63.7 deg
   * - Phase margin, no load, 200 pF
     - 42.1 deg
     - 49.3 deg
     - 42.6 deg
     - 41.8 deg
   * - Gain margin, 50 uA and 10 mA, 10 and 200 pF
     - 15.9 dB
     - 15.1 dB
     - 15.1 dB
     - 15.9 dB
   * - Smallest return difference, 50 uA and 10 mA
     - 0.66
     - 0.71
     - 0.67
     - 0.68
   * - Load step, 10 and 200 pF
     - 102.5 mV
     - 67.7 mV
     - 102.0 mV
     - 117.2 mV
   * - Rejection at 1 MHz (target 45 dB)
     - 48.2 dB
     - 52.5 dB
     - 48.2 dB
     - 52.9 dB
   * - Rejection at 10 MHz (target 40 dB)
     - 44.7 dB
     - 53.4 dB
     - 44.8 dB
     - 51.6 dB
   * - Worst rejection, 1 kHz to 100 MHz (30 dB)
     - 35.0 dB
     - 39.5 dB
     - 35.2 dB
     - 40.7 dB
   * - Output noise, 10 Hz to 10 MHz
     - 55.8 uV
     - 44.6 uV
     - 56.6 uV
     - 53.7 uV
   * - Gate-source voltage, power-up
     - 0.65 V
     - 0.63 V
     - 0.69 V
     - 0.62 V
   * - Highest VOUT during power-up
     - 1.201 V
     - 1.200 V
     - 1.200 V
     - 1.201 V
   * - Quiescent current (typical only)
     - 172.9 uA
     - 143.3 uA
     - 174.7 uA
     - 133.3 uA

The load step comes closest to its limit at ff with high passives: 117.2 mV
with 200 pF, where the larger output capacitor and divider resistors slow
the light-load loop (see the note on the load-step margin). The least gain
margin is 15.1 dB at ss with low passives (ss_cold, 10 mA, 200 pF) and at
ff, -40 C, where the smaller Cg and Cc raise the local loop's resonance. The
least return difference overall is at no load with 200 pF (0.59 at ss with
low passives and at ff with high passives), a case that no row reads. The
weakest rejection is at the low rails: 44.7 dB at 10 MHz and 35.0 dB worst
at ff with both rails low, 10 mA. The ss column is both slow corners
together, and the -40 C cases of the fast cold rows rerun at the slow
corners are in it.

The quiescent current rises above 150 uA at the fast hot corner (178.2 uA
with its own rails, 172.9 uA with both rails low) and at ss, 105 C with low
passives (174.7 uA), where the bias runs at 5.7 uA instead of 4 uA and the
tail, second stage and load copy it. The specification holds the quiescent
current at typical only. Mismatch was not run at the crossings.

The fast cold crossing first showed a second unity crossing of the loop
gain at 10 mA with 200 pF (see the note on the local compensation loop).
It was mended with a larger gate capacitor and is kept as the project rows
phase_margin_fast_cold, gain_margin_fast_cold and
return_difference_fast_cold. Power-down in both orders is a bench of its
own with two project rows, run at every corner in CI.
