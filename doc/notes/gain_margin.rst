Gain margin of 3 to 6 dB at 10 mA
=================================

Symptom
-------

The phase margin read about 100 degrees at 10 mA at every corner, yet the
loop gain stayed near -3 to -6 dB from 2 MHz up to 17 MHz, where its lag
passed 180 degrees. The gain margin was 4.3 dB at tt, 2.9 dB at ss_cold and
2.5 dB at the fast cold crossing with 200 pF on VOUT. The load step at
10 mA rang near 20 MHz for several cycles after the rising edge.

Cause
-----

Above the split pair's zero the amplifier's gain from the input to the gate
levels off near gm1/gmp, and at 10 mA the follower passes the gate to VOUT
almost unchanged. The divider's 9.8 pF feedforward capacitor then lifted
the feedback factor from 0.5 to 1 above 3 MHz, so the loop gain sat just
under unity until the local loop through Cc, the split node and the second
stage peaked near 17 MHz and turned the phase past 180 degrees.

What was tried
--------------

Each lever was run through the loop bench at the four corners and the fast
cold crossing, at zero load, 50 uA and 10 mA, with 10 pF and 200 pF, on the
schematic. The two columns are the least gain margin at 10 mA and the least
phase margin, which is at zero load with 200 pF at ff_hot.

.. list-table::
   :header-rows: 1

   * - Change
     - Gain margin
     - Phase margin
   * - none
     - 2.5 dB
     - 40.8 deg
   * - feedforward capacitor 9.8 to 5 pF
     - 2.9 dB
     - 35.9 deg
   * - 13 kohm in series with the feedforward capacitor
     - 6.8 dB
     - 35.2 deg
   * - gate capacitor 12 to 18 pF
     - 4.7 dB
     - 40.1 deg
   * - drain-side pair halves twice as wide
     - 3.0 dB
     - 40.2 deg
   * - 0.45 pF from the first-stage output to ground
     - 5.4 dB
     - 38.2 deg
   * - 6.4 kohm in series with Cc
     - local loop oscillates
     -
   * - 500 ohm in series with the gate capacitor
     - 6.9 dB
     - 40.8 deg
   * - the last two together, Cc 8 to 12.9 pF
     - 11.3 dB
     - 43.6 deg

Lowering the mirror's gm for noise (a longer or narrower mirror with the
second stage on its density) cost 4 to 6 degrees at zero load, so the
second stage keeps its short devices.

Fix
---

The first two levers of the last row were kept, and the sizes moved once
more when the pair was widened for the output noise:

- About 700 ohm (a res_high_po of 2.85 by 6 um) in series with the 12 pF
  gate capacitor. Its zero near 20 MHz returns phase to the local loop
  where it crosses over, and the resonance no longer peaks. Above about
  1.1 kohm the local loop loses its own margin and oscillates.
- 20 kohm in series with the feedforward capacitor. The feedback factor
  stops at 0.62 above 5 MHz, which takes about 4 dB off the loop gain at
  the resonance while keeping most of the lead at the light-load
  crossover.
- Cc went from 8 pF to 12.9 pF with these two, and to 16 pF when the pair
  went from W = 12 to 36 um a unit (see the note on the output noise):
  the pair's gm rose, and Cc holds the crossover near 0.9 MHz at 50 uA,
  low enough for the zero-load output pole. The load step at ss_hot rose
  from 104.5 mV in the first cut to 113.8 mV on the extracted core.

The loop bench prints ``gm_db``, and the project rows gain_margin and
gain_margin_fast_cold hold it to at least 10 dB. On the extracted core
(the run of ``signoff run signoff/viel.toml`` that ``bash .ci/run`` made in a fresh clone of commit dcc9d45 on 2026-12-24) the least gain margin is 12.5 dB (ff_hot, 200 pF, 10 mA), and 11.0 dB at the fast
cold crossing; the figure at each corner is in the README.
