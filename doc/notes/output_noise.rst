Output noise three times the stretch row
========================================

Symptom
-------

The ``noise`` bench, from 10 Hz to 10 MHz with the reference's source
resistor noiseless, gave 157 uV at tt and 50 uA and 194 uV at tt and
10 mA, against the stretch row's 60 uV. The density was 949 nV/rtHz at
100 Hz and 68 nV/rtHz at 100 kHz, and it peaked near 80 nV/rtHz at 1 MHz.

Cause
-----

Per-device contributions (``noise ... 1`` with ``print all``) put the bias
generator first: 92 uV from one core device and 54 uV from its resistor,
all between 300 kHz and 5 MHz. The tail and the second-stage load copy the
bias current and its noise tenfold and sixfold, and the load's share lands
on the gate where the loop gain is low. Below 100 kHz the NMOS mirror led,
45 uV from each side, with its flicker corner near 100 kHz at L = 4 um.

Fix
---

- A 320 kohm res_high_po and a 5 pF MIM capacitor filter the PMOS gate line
  of the tail and the load at about 100 kHz. The bias generator's share fell
  to under 10 uV, and the total at tt and 50 uA from 157 uV to 76 uV.
- The mirror's length went from 4 um to 8 um at the same width, which cuts
  its flicker current noise fourfold. The total at tt and 50 uA then fell
  to 56 uV.

What was tried and what is left
-------------------------------

- A mirror of L = 12 and 16 um gave 52 to 65 uV, but with the second stage
  on the mirror's density the zero-load phase margin fell to 35 degrees,
  and with a short second stage the systematic output error reached
  -10 mV at ff_hot.
- A narrower mirror (W/L of 1.7 instead of 5) lowered its thermal noise by
  a quarter and cost the same margin through the second stage's gm.

The row is still missed at the hot corners and at ff_hot. What remains is
the pair itself and the mirror's thermal noise. The pair runs in strong
inversion (W/L = 12 at 20 uA a side), which puts about 13 nV/rtHz at the
input, and the output sees twice that below the crossover and about the
same above it, up to the gate pole near 20 MHz. Reaching 60 uV needs an
input pair close to weak inversion, several times wider, with Cc, the
split node and the common-centroid layout resized to it. The row gates
nothing, and its figures at every corner are in the README.
