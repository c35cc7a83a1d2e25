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

- The pair went from W = 12 to 36 um a unit (W/L = 72/4 a side), which
  brings it toward moderate inversion: its gm at 20 uA a side rises and
  its input-referred thermal noise falls. The second stage and its load
  went from six to eight units, and Cc from 12.9 to 16 pF to hold the
  crossover (see the note on the gain margin). On the schematic the totals
  then lay between 41 and 58 uV over the four corners at 50 uA and 10 mA.

What was tried
--------------

- A mirror of L = 12 and 16 um gave 52 to 65 uV, but with the second stage
  on the mirror's density the zero-load phase margin fell to 35 degrees,
  and with a short second stage the systematic output error reached
  -10 mV at ff_hot.
- A narrower mirror (W/L of 1.7 instead of 5) lowered its thermal noise by
  a quarter and cost the same margin through the second stage's gm.

Result
------

On the extracted core (the run of ``signoff run signoff/viel.toml`` that ``bash .ci/run`` made in a fresh clone of commit dcc9d45 on 2026-12-24) the stretch row noise_transistors is met
at every corner and both loads: 40.6 uV (ss_cold, 50 uA) to 58.0 uV (ff_hot, 10 mA), 46.8 and 51.2 uV at tt. The largest figure is at
ff_hot and 10 mA, where the gate pole moves up and the noise bandwidth
widens. The figure at each corner is in the README. The stretch row of the
specification, output_noise, is the model's figure and stands with the
model in the pending list.
