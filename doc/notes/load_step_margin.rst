Load-step margin on the whole macro
===================================

Symptom
-------

The 50 uA to 10 mA load step reads 114.3 mV at ss_hot on the whole extracted
macro, and 118.1 mV with 200 pF of external capacitance, against the locked
120 mV and a design target of 105 mV. Both edges are close: the rising edge
peaks 0.13 us after it starts, when the load has only reached about 1.4 mA.

Cause
-----

The pass device stands at 100 uA (the load's 50 uA and the divider's 50 uA)
and is in weak inversion there. Going from 100 uA to 1.4 mA its gate-source
voltage grows by n Vt ln(14), about 115 mV at 105 C, within 0.13 us, while
the loop's time constant at light load is 0.25 to 0.3 us. The output
capacitor supplies only C dV/dt, about 0.2 mA over that time, so the output
follows the gate-source change almost in full until the loop catches up.

What was tried
--------------

Each change was run on the schematic at ss_hot, without and with 200 pF on
VOUT (the extracted macro reads about 3 mV higher).

.. list-table::
   :header-rows: 1

   * - Change
     - Load step
   * - none (350 ohm, 24 pF at the gate)
     - 111.5 / 115.4 mV
   * - the earlier gate network (700 ohm, 12 pF)
     - 110.4 / 111.7 mV
   * - divider current 50 to 60 uA
     - 110.3 / 112.1 mV
   * - feedforward capacitor 9.8 to 16 pF
     - 111.5 / 115.4 mV

Decision
--------

None of these reaches 105 mV. The earlier gate network is 1 to 4 mV better
here, but it gives back the gain margin that the double-injection loop bench
found missing (see the notes on the loop injection and the wideband
rejection), and more standing current costs quiescent
current that the enable and current-limit cells still need, so the design
is left as it is. The locked row holds with 5.7 mV of margin at ss_hot
and 1.9 mV with 200 pF of external capacitance. The miss against the design
target is listed in the README.

With the cascode
----------------

Symptom
   With the cascode and its bias drawn into the macro, the load step at
   ss_hot with 200 pF read 121.27 mV on the whole extracted macro (116.96 mV
   without the external capacitor), over the locked 120 mV. On the schematic
   it read 118.52 mV (114.14 mV). All figures in this section are from
   ``signoff sim signoff/viel.toml load_step --corner ss_hot``, on the
   extraction unless marked schematic.

Cause
   The cascode stands at the same 100 uA as the follower, in weak inversion,
   and its gate is held by 100 pF that follows the pass device's gate only
   within a microsecond or two. When the load rises, the cascode's
   gate-source voltage grows as the follower's does, so the follower's drain
   falls by about 0.13 V within 0.2 us (from 1.366 V to 1.24 V, waveform of
   the extracted run at ss_hot with 200 pF). The follower's drain-source
   voltage drops from 0.17 V to 0.15 V at the dip and to 0.06 V 0.3 us later,
   and the falling drain pulls on the gate through the follower's
   gate-drain capacitance, which before the cascode sat on the quiet VIN.

What was tried
   Each change on the schematic at ss_hot, without and with 200 pF.

   .. list-table::
      :header-rows: 1

      * - Change
        - Load step
        - Other figures read
      * - none (350 ohm, 24 pF at the gate)
        - 114.14 / 118.52 mV
        - worst rejection to 100 MHz 34.6 dB at ss_hot, 35.6 dB at ss_cold
      * - 700 ohm, 12 pF
        - 112.41 / 114.82 mV
        - worst rejection 31.4 dB at ss_hot, 32.7 dB at ss_cold
      * - 480 ohm, 16 pF
        - 112.70 / 116.09 mV
        - gain margin 16.5 dB at least
      * - an ideal 5 uA sink on VOUT
        - 112.34 / 116.26 mV
        - 5 uA more quiescent current
      * - 480 ohm, 12 pF
        - 112.43 / 114.99 mV
        - worst rejection 33.2 dB at ss_hot
      * - 350 ohm, 12 pF
        - 112.44 / 115.11 mV
        - worst rejection 34.9 dB at ss_hot, gain margin 15.0 dB at least
          (ss_cold and ff_hot, with the fast cold crossing)

Fix
   Cg is halved to 12 pF and the resistor kept at 350 ohm. With the cascode
   the pass device's drain no longer sits on VIN, and the local loop keeps
   15 to 16 dB of gain margin with half the capacitor. On the whole
   extracted macro the load step then reads 114.26 mV at ss_hot and
   117.63 mV with 200 pF; the gain margin is 15.1 dB at least (ff_hot at
   -40 C, 10 mA, 200 pF) and the worst rejection to 100 MHz 34.8 dB (ss_hot,
   10 mA). The 105 mV design target stays missed.
