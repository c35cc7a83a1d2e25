Loop bench read a right-half-plane pole as margin
=================================================

Symptom
-------

With the compensation capacitor moved to the feedback-side split node, the
loop bench printed phase margins of 257 to 350 degrees and the phase-margin
rows passed. The known-answer test with positive feedback at DC read 232
degrees.

Cause
-----

The bench took the margin as 180 degrees plus the continuous phase at the
crossover. A loop whose phase rises through a right-half-plane pole, or
starts at +180 degrees, reaches the crossover with a positive phase, which
is lag of more than 180 degrees.

Fix
---

The lag at each crossing is wrapped into (-360, 0] before the margin is
taken. The feedback-side fault now reads -83 to -11 degrees, and the test
with positive feedback at DC reads a negative margin.
