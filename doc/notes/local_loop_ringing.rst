Local compensation loop oscillated at 10 mA
===========================================

Symptom
-------

The first cut of the error amplifier had no capacitor from the gate to
ground and a split-length pair with a 3 um source-side half and a 1 um
drain-side half. Its loop-gain bench gave a phase margin of 91 degrees at
10 mA, yet the load-step bench swung the output by 330 to 400 mV at every
corner. At 10 mA the output oscillated near 26 MHz with the first-stage
output swinging rail to rail. The same step with Gear integration at
0.5 ns steps gave 396 mV at tt, so the oscillation is not a numerical
artefact of the trapezoidal method.

Cause
-----

The compensation capacitor closes a local loop of its own: gate, Cc, the
split node, the first-stage output, the second stage and back to the gate.
At heavy load the follower bootstraps most of the pass device's gate
capacitance, so the local loop's crossover rises to several tens of MHz.
The split node is only a low impedance while its conductance is large
against the admittance of Cc, and at that frequency it is not, so the
local loop runs out of phase. The loop-gain bench breaks only the outer
loop and cannot see a right-half-plane pole of the local one. Its sign was
the phase of the outer loop gain rising through 40 MHz.

Fix
---

- An 8 pF MIM capacitor from the gate to ground keeps a gate capacitance
  that the follower cannot bootstrap, which holds the local crossover down.
- The drain-side half of the pair is now 0.5 um and the source-side half
  3.5 um, with the same total length. The split node's conductance rises by
  about 40 % at the same first-stage gm.

The load step now deviates by 47 to 86 mV across the four corners. The
load-step, iq (ripple) and function benches are the ones that show this
kind of instability, and each of them runs at every corner.
