Bias current under mismatch at ss_cold
======================================

Symptom
-------

The first run of 30 mismatch samples of the 1 ms VAUX ramp at ss_cold gave
one sample whose bias settled at 1.95 uA, below the 2.2 uA floor of the
start-up bench's window, so the row read 999. The bias had started and
the output was at 1.206 V. The lowest other samples were 2.22 and 2.32 uA
against 2.76 uA without mismatch.

Cause
-----

The beta multiplier's current follows the difference of the two NMOS
gate-source voltages, about 40 mV at -40 C, and the ratio of its PMOS
mirror. With 4/4 um PMOS devices and 10/2 um NMOS units, a few mV of
threshold mismatch moved the current by up to 30 %. Four units written
with ``m = 4`` also share one mismatch draw, so the sample spread was that
of a single unit.

Fix
---

The PMOS mirror devices are now 8/8 um and the NMOS units 20/4 um, each
four times the area at the same W/L, and the four-unit devices are written
as four instances so that each draws its own mismatch. The same 30 samples
then lie between 2.40 and 3.28 uA. The window was left as it was.
