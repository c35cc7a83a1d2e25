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

- A MIM capacitor from the gate to ground keeps a gate capacitance that
  the follower cannot bootstrap, which holds the local crossover down. It
  was 8 pF at first. The crossing run with fast devices at -40 C, 10 mA and
  200 pF on VOUT then still showed the local resonance near 25 MHz rising
  0.5 dB above unity with the lag past 180 degrees (the loop bench read a
  second crossing and -53 degrees), so it is now 12 pF, and that case is
  the project row phase_margin_fast_cold.
- The drain-side half of the pair is now 0.5 um and the source-side half
  3.5 um, with the same total length. The split node's conductance rises by
  about 40 % at the same first-stage gm.

The loop bench sees this kind of instability only where the local
resonance makes a second unity crossing, so the load-step, iq (ripple) and
function benches, which run at every corner, are the ones that show it in
the time domain.
