Thin-oxide voltage in the off state
===================================

Symptom
-------

The ``enable`` bench prints the largest gate-source or gate-drain voltage of
the thin-oxide devices over an EN cycle (``thin_v_max``). In the CI run of
commit 3910afb, on the whole extracted macro, it reads 1.8005 V at tt and
1.980 V at ff_hot against the project row of 1.8 V (1.620 V at both slow
corners). Both come from the pass device's gate-drain oxide while the
regulator is off.

Cause
-----

Off, the gate is tied to VOUT and VOUT is pulled to VSS, so the pass device's
gate-drain voltage is the whole of VIN: 1.8 V at tt and 1.98 V at ff_hot. The
same voltage stands across it whenever VIN is up before VAUX, as it did before
the modes were added. The specification counts VIN up to 1.98 V as inside the
thin-oxide limits of nfet_01v8_lvt, so this is not an overstress, but the row
of 1.8 V cannot hold for the pass device while it is off. The clamp's two
diodes divide the gate-source voltage between them, and the soft start's
switch has its gate between VSS and VIN with its channel at 0 to 0.6 V, so
the bench reads the figure on the pass device, which bounds both.

What was tried
--------------

The design was read from the CI run above; each change was run on the
schematic of the same commit at ff_hot with the ``enable`` bench. The three
records are in ``doc/records``, and the row lists them.

.. list-table::
   :header-rows: 1

   * - Off state
     - thin_v_max
     - Other rows
   * - gate tied to VOUT, VOUT pulled to VSS (the design)
     - 1.980 V
     - every row met
   * - gate held 0.2 V above VOUT, so that VIN less the gate stays under 1.8 V
     - 1.759 V (50 uA), 1.778 V (10 mA)
     - off current 22.1 uA against 5 uA: the 3 mm lvt device conducts at 0.2 V
   * - VOUT pulled to a 0.2 V floor instead of VSS
     - 1.966 V
     - discharge never ends below 0.1 V at 50 uA; the gate still follows VOUT

Decision
--------

No off state keeps the pass device's gate within 1.8 V of a 1.98 V VIN while
its gate-source voltage stays low enough to hold the off current. The design
keeps the gate tied to VOUT. The row stays printed as unmet and stands in
``signoff/pending`` with these three records, and every device added for the
modes that the run signal drives or that sits on the gate is thick oxide.
