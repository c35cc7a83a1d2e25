Soft start: a floating reference input
======================================

Symptom
-------

In the first cut of the soft start, VOUT rose to VIN (1.80 V at tt, 50 uA,
schematic) a few microseconds after EN rose, instead of ramping to 1.2 V.
The amplifier's reference input (``refss``) ran ahead of its ramp, up to
1.6 V, while the follower's gate was still below 0.7 V.

Cause
-----

The reference input is fed by a thin-oxide NMOS follower from VREF, whose
gate ramps up. A follower can only pull its source up. While its gate sat
below the input plus a threshold, the input floated, and two things lifted
it: the amplifier's tail and split node, about 0.7 pF away through the
large input pair, moved as the bias started, and the gate, rising under
the loop's demand, fed back through Cc to the split node. The input then
rose, the amplifier drove the gate higher, and VOUT ran to VIN.

Fix
---

The reference input now carries 9.8 pF to VSS (nine thick PMOS in
accumulation, their wells on VSS, so that the cell can lie under the output
capacitor). The pair's coupling moves the input by a few millivolts, and the
follower stays in control through the ramp. Once the ramp ends, the switch
is fully on and the capacitor only filters the reference above 1.6 MHz. The
EN cycle then peaks at 1.200 V at tt.

The ramp capacitor of that first cut, 2 pF of MIM, made the slow cold corner
settle in 19.1 us after EN at 10 mA, close to the 20 us row. It became
1.5 pF of accumulation capacitor, smaller and lighter below 0.6 V where the
ramp waits for the switch's threshold, and the same case settles in 11.9 us.
A thick-oxide NMOS switch was not used for the follower because the kit's
noise model of a fully-on nfet_g5v0d10v5 is negative, which turns the output
noise analysis into nan.
