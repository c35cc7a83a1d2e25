Cascode bias
============

The cascode's gate is driven by ``viel_cbias``, which copies the pass device's
gate through a matched pair of natives, lifts the copy by one bias unit across
a res_high_po resistor and drives about 100 pF of thick-oxide MOS capacitor
through two native followers. Three versions failed on the schematic before
this one. Each is kept here with its cause and fix. All figures in this note
are from ``signoff sim signoff/viel.toml`` with ``--schematic``.

Capacitor to VOUT
-----------------

Symptom
   With the 100 pF returned to VOUT, the worst rejection from 1 kHz to
   100 MHz read 29 dB at ss_cold and 10 mA. Returned to the pass device's
   drain it read 12 dB.

Cause
   The cascode's gate-drain capacitance injects VIN's ripple into the gate
   node. A capacitor to VOUT hands that current straight to the output, and a
   capacitor to the drain couples the drain's own ripple back onto the gate.

Fix
   The capacitor returns to VSS (35.8 dB at the same point). It is thick
   oxide, because the cascode's gate reaches 1.97 V at ff_hot.

Gate dip as EN rises
--------------------

Symptom
   On the enable bench the cascode's gate fell to 0.14 V in the first
   microseconds after EN rose, while VIN stood at 1.98 V. The cascode's
   gate-drain oxide then carried 1.84 V at ff_hot, above the thin-oxide row's
   1.8 V.

Cause
   The output sinks run as soon as the bias starts, but the copy of the pass
   device's gate is still near VSS, so nothing holds the capacitor up.

Fix
   A long native from VIN with its gate on VREF sets a floor of about 0.3 V.
   It carries nanoamperes once the follower has lifted the node above it.

Gate held high as EN falls
--------------------------

Symptom
   After EN fell the capacitor kept the cascode's gate near 1.9 V while the
   pass device's gate fell to VSS. The pass device's drain followed the
   cascode's gate, and its gate-drain oxide carried 1.95 V at ff_hot.

Cause
   With the lift switched off, only the sinks discharge 100 pF, and they die
   with the bias.

Fix
   A diode and a switch on en_ab pull the gate down to about one threshold
   (0.28 to 0.39 V at rest) in 2.5 to 4.6 us from 1.9 V to 1.0 V. The pass
   device's drain then sits near that level while the regulator is off.

Lift source in another model bin
--------------------------------

Symptom
   On the whole extracted macro the rejection at 1 MHz read 42.1 dB at
   ss_cold and 10 mA, against 51.6 dB on the schematic and the 45 dB target,
   and the load step with 200 pF read 122.5 mV at ss_hot.

Cause
   The bias generator's PMOS mirror is drawn as 2 um fingers, four to a
   device, while its schematic gave one 8 um device, and the kit's model bins
   by finger width: at the same gate voltage four 2 um fingers carry 54 %
   more than one 8 um device (0.566 against 0.368 uA, tt, in a plain ngspice
   deck). The lift source was one 4 um finger, so on the extraction it
   carried 0.375 of a unit instead of half. The cascode's gate sat about
   50 mV low, and at ss_cold and 10 mA the follower kept only 85 mV across
   itself.

Fix
   The lift source is two fingers of 2 um, and the bias generator's
   schematic states the mirror's four 2 um fingers, so that the schematic
   and the extraction use the same bin. On the extracted macro the rejection
   at 1 MHz then read 48.2 dB at ss_cold and 10 mA. The level of the cell
   alone above a 1.75 V gate is 0.175 to 0.190 V (row of ``viel_cbias``,
   at most 0.2 V).

Gate above 1.98 V in power-down with VIN first
-----------------------------------------------

Symptom
   On the whole extracted macro the power-down bench at ss_cold with VIN
   falling first read the cascode's gate at 2.0015 V, over the
   cascode_gate_power_down row's 1.98 V (the run of ``signoff run
   signoff/viel.toml`` on commit 509a24c, its deck rerun with the waveforms
   written out). Every other case of the row, and the start-up and enable
   rows, stay under 1.98 V, the highest 1.9601 V at ss_cold and 10 mA in
   steady operation.

Cause
   As VIN falls from 1.2 V to 1.0 V at 0.16 V/us, the regulator loses its
   headroom and the loop drives the pass device's gate from 1.69 V to
   2.03 V in 0.7 us, before the VIN detector, 0.6 us after VIN crosses its
   1.1 V falling threshold, switches it off. The cascode bias follows the
   gate within about 60 mV, as it must to follow a load step, and the
   capacitor holds 2.0 V for a few microseconds while the hold discharges
   it. The cascode's own oxide then carries about 1.0 V, since its source
   and drain have fallen with VIN.

Fix
   The VIN detector's falling threshold is raised from 1.114 V to 1.2 V
   (four hysteresis units of its divider instead of six; its rising
   threshold stays at 1.371 V). At the power-down bench's 50 uA the detector
   now switches the regulator off as it loses its headroom, before the loop
   has driven the gate far up, but with 10 mA drawn the gate still rises
   above 1.98 V at every corner (``target:cascode_gate_power_down_10ma``). On
   the schematic the same case read 1.963 V before and 1.791 V after; on the
   whole extracted macro it read 1.8175 V after (``signoff sim
   signoff/viel.toml power_down --corner ss_cold --at aux_first=0``), and
   the brown-out at ff_hot still rode through its dip to 1.3 V without a
   restart, at 23.69 mV as before. The falling threshold reads 1.1865 V at
   ss_cold, inside vin_detect_fall's 1.0 to 1.25 V. The plan's ceiling at
   1.95 V from a ratio of VREF was not built: a diode or threshold clamp
   moves by 0.2 V or more over temperature and would clamp the 1.96 V of
   steady operation at ss_cold, and a divider of the cascode's gate with a
   comparator against VREF would add a standing current from VAUX, an
   estimate of 0.5 to 1 uA that was not simulated, to the cell's 4.3 uA at
   ff_hot against its 5 uA budget.

Source impedance and following
------------------------------

The followers run at two bias units, about 2 uA, in weak inversion, and the
copy and the lift at half a unit each, so that the cell draws 3.0 uA from
VAUX at tt and 4.3 uA at ff_hot, where the bias unit is largest. With one
unit each it drew 5.7 uA at ff_hot, above its 5 uA budget. Their
output impedance, read at 1 kHz on the cell alone with ideal 1 uA units, is
15.4 kohm at tt, 12.1 kohm at ss_cold and 19.1 kohm at ff_hot, above the
10 kohm of the plan's sizing. The plan's 10 kohm assumed 40 pF. With 100 pF
the gate's impedance is 11.0, 9.6 and 12.2 kohm at 100 kHz and 1.6 kohm at
1 MHz, against 9.7 and 3.7 kohm for 10 kohm with 40 pF. Halving it needs
four units in the followers, and the cell's VAUX current would then pass
its 5 uA budget at ff_hot. The miss is kept in
``signoff/pending``.

Following the pass device's gate upward by 0.3 V takes 1.0 to 1.8 us to come
within 30 mV on the cell alone (``cbias_alone``, ``follow_us``). The load-step
rows hold with it.
