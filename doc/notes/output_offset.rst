Output spread of 24 mV sigma under mismatch
===========================================

Symptom
-------

The first sign-off run with mismatch gave 1.152 to 1.262 V over 30 samples
at every corner, a sigma of 24 mV at VOUT, against 1.164 to 1.236 V.

Cause
-----

The input pair was W/L = 12/4 a side and the NMOS mirror 10/2 a side, both
in thick-oxide devices whose threshold mismatch is 12 mV um (PMOS) and
8.2 mV um (NMOS) in the kit. The mirror's offset reaches the input scaled by
gm_n/gm_p, which was near 1.8 with the pair in strong inversion for a low gm1,
so the mirror alone gave about as much as the pair. Runs of 24 samples at tt
put the sigma at 27.6 mV, 15.9 mV with a mirror of four times the area, and
13.0 mV with a pair of four times the width.

Fix
---

The pair is now W/L = 48/4 a side (190 um2) and the mirror 20/4 a side at the
same current density (80 um2), with the second stage on the mirror's density.
The pair's gm rose, so Cc went from 3.2 pF to 8 pF to keep the crossover near
1.3 MHz. The same 24 samples give 7.7 mV sigma, and the run of
``signoff run signoff/viel.toml`` that ``bash .ci/run`` made on commit
aa76896 gives 1.1837 to 1.2153 V over the 30 samples at each of the four
corners.
