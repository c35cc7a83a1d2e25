Phase margin near 40 degrees at light load
==========================================

Symptom
-------

With the divider's 50 uA as the only load, the phase margin was 40 to 44
degrees at the four corners and 39.7 degrees at ff_hot once the local loop
was damped. That is at the project's own 40 degree limit for zero load,
and the 50 uA row had only 7 degrees of margin at ff_hot.

Cause
-----

At light load the output pole, the pass device's gm over 210 pF, lies near
0.9 MHz, just below the crossover. The left-half-plane zero of the split
pair sits above the crossover and cannot be moved lower without lowering
the split node's conductance, which the local loop needs.

Fix
---

A 9.8 pF MIM capacitor across the upper half of the divider places a zero
of the feedback factor near 1.4 MHz and its pole near 2.7 MHz. It gives
14 degrees of lead at the light-load crossover, and it doubles the loop
gain above 3 MHz, which also improves the load step and the rejection at
1 MHz. With it, and with the larger pair and Cc of the offset fix and the 12 pF
gate capacitor, the run of ``signoff run signoff/viel.toml`` that
``bash .ci/run`` made on commit aa76896 gives a zero-load margin of 40.7
degrees at ff_hot with the largest allowed 200 pF of external capacitance,
which is the smallest margin the design has against its own limit. The 200 pF limit of the port table comes
from this case, since 470 pF gave 42 degrees at 50 uA and ff_hot.
