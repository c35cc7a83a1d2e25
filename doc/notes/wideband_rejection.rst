Input-rail rejection above 20 MHz
=================================

Symptom
-------

With the rejection read to 100 MHz, the worst figure at 10 mA was 9.8 dB
near 48 MHz at tt and 8.6 dB at ss_cold, on the schematic with 700 ohm in
series with the 12 pF gate capacitor. At 50 uA it stays above 35 dB.

Cause
-----

Above about 20 MHz the loop has no gain left, so VIN ripple reaches the gate
through the pass device's gate-drain capacitance and the follower copies it
to VOUT. The gate's impedance there is the series resistor of the gate
network, since Cg, Cc and the second stage's output are all larger
impedances, so the gate follows VIN by about Rg times the gate-drain
admittance. At 10 mA the follower's 3 ohm output sees the output capacitor
at 12 to 16 ohm, and passes nearly all of it. The pass device's gate-drain
capacitance scales with its 3 mm width, which the 384 mV of headroom sets.

What was tried
--------------

Each change was run through the rejection and loop benches on the
schematic at tt, ss_cold and ff_hot, 50 uA and 10 mA, and the fast cold
crossing with 200 pF.

.. list-table::
   :header-rows: 1

   * - Gate network
     - Worst rejection, 10 mA
     - Gain margin, fast cold, 10 mA, 200 pF
   * - 700 ohm, 12 pF
     - 8.1 dB (ss_cold)
     - 8.9 dB
   * - 350 ohm, 12 pF
     - 13.4 dB
     - 8.0 dB
   * - 467 ohm, 24 pF
     - 10.5 dB
     - 11.6 dB
   * - 350 ohm, 24 pF
     - 12.4 dB
     - 11.5 dB
   * - 233 ohm, 24 pF
     - 14.6 dB
     - 11.0 dB
   * - 350 ohm, 24 pF, and half the output capacitor behind an ideal 8 ohm
     - 13.7 dB
     - not run

The gain margin follows Cg and the rejection follows Rg. Halving the
resistor and doubling the capacitor keeps the local loop's zero near 19 MHz
and takes 4 dB off the wideband notch, and it gives back the gain margin
that the double-injection loop bench showed missing. A damping network on
the output moved the notch by only 1 dB, so the output resonance is not
the main path.

Decision
--------

The gate network is 350 ohm in series with 24 pF. The stretch row
``psrr_wideband`` (20 dB from 1 kHz to 100 MHz) stays unmet and listed in
``signoff/pending``. Reaching it needs the gate held below about 100 ohm up
to 100 MHz, which takes about 80 pF directly on the gate (beyond the area
and the loop's gate pole), a gate driver of about 10 mS (beyond the
quiescent budget), or a cascode between VIN and the pass device (beyond the
headroom at VIN = 1.62 V).

With the cascode
----------------

The headroom at VIN = 1.62 V was found after all, by biasing the cascode's
gate a tracking level above the pass device's gate instead of at a fixed
level (see the note on the cascode bias). The cascode takes VIN off the
follower's drain, and ``psrr_wideband`` became a project row of 30 dB over
50 uA, 1 mA and 10 mA at every corner. On the whole extracted macro it
reads 34.8 dB at worst (ss_hot, 10 mA; ``signoff sim`` of the psrr bench at
each corner, with the gate network of 350 ohm and 12 pF that the load step
asked for, see the note on the load-step margin). The datasheet's table
gives the CI run's figures.
