Off current
===========

With EN low and both rails up, the regulator is held off: the bias
generator with pgate and its bias line at VAUX, ngate and the start-up kick
at VSS and its start-up stack opened at the top by a series PMOS; the
detector's divider opened at its foot; the level shifter in a static state;
the gate tied to VOUT and VOUT pulled to VSS.

Budget by part
--------------

Each part's current was read on the schematic with 0 V sources in its
supply connections, in a copy of the enable bench at 50 uA, averaged from
110 to 130 us, after a whole EN cycle. The rows of sign-off read the whole
current on the extracted macro.

.. list-table::
   :header-rows: 1

   * - Part
     - tt
     - ff_hot
   * - pass device, VIN to VOUT and on through the discharge
     - 2.95 nA
     - 261.5 nA
   * - VIN detector, divider from VIN and comparator from VAUX
     - 0.03 nA
     - 0.41 nA
   * - start-up stack of the bias generator
     - below 0.001 nA
     - 0.012 nA
   * - enable cell with its level shifter, from VIN and VAUX
     - 0.03 nA
     - 1.67 nA
   * - rest of the bias generator, amplifier and soft start
     - 0.18 nA
     - 0.46 nA
   * - all, from VIN and VAUX
     - 3.19 nA
     - 264.1 nA

The limits are 1 uA at tt and 5 uA at ff_hot. The pass device's 3 mm of
lvt channel at zero gate-source voltage is nearly all of it. The table was
read before the cascode was added.

Cascode bias
------------

The cascode bias was read the same way, with the cascode in place, on the
schematic. It holds the cascode's gate near one threshold through a diode
and a switch while off, and its floor device from VIN, gated by VREF, feeds
that diode until the gate has settled.

.. list-table::
   :header-rows: 1

   * - Cascode bias, off
     - tt
     - ff_hot
   * - from VAUX, after an EN cycle
     - 4.8 nA
     - 62.4 nA
   * - from VIN, after an EN cycle
     - 0.002 nA
     - 8.4 nA
   * - from VIN, before EN first rises
     - 40.6 nA
     - 66.8 nA

Its budget is 0.1 uA at tt. With the cascode the pass device's drain sits
near the held gate and not at VIN, so the pass device leaks less, and the
whole off current of the same run is 0.045 uA at tt, nearly all of it the
cascode bias before EN first rises, and 0.31 uA at ff_hot, of which the
cascode bias takes 0.13 uA.

A first cut that left the bias line free
----------------------------------------

In the first cut the off state held pgate and ngate but not the amplifier's
bias line. After EN fell, the amplifier's reference diode charged its 5 pF
filter through weak inversion, a current that fell only as the inverse of
time, and the second stage copied it eightfold into the gate hold and the
discharge. The off current read 1 uA 14 us after EN fell and still 0.15 uA
40 us later at tt, against 0.0004 uA before EN first rose. A PMOS now holds
the bias line at VAUX while off (xm16 in the bias generator), and the two
readings agree.
