Bias start-up stayed dead at ss_cold
====================================

Symptom
-------

Three start-up circuits for the beta multiplier failed before the present
one. One pull-up device with its gate at ground drew 1.4 uA and never turned
off. A pull-up fed from the PMOS diode node stayed dead at ss_cold, because
that node lags VAUX by about 1 V during the ramp. Cascodes inside the core
starved the start-up at ss_cold. With an early cell the whole regulator did
not start at ss_cold in any transient bench, while the dc bench still found
the running point.

Cause
-----

A slow ramp injects too little current through gate capacitance to leave the
zero-current state, and an operating point can find the running state even
where a ramp does not, through gmin stepping. A removed start-up device still
gave the running point in ``bias_op`` at tt, ss_cold and ff_hot, so the DC row
alone does not prove start-up.

Fix
---

Three long PMOS devices in series, gated by the output cascode node, pull up
a kick node that a core-mirror NMOS holds low once the core runs, and a small
NMOS from the kick node injects current into the NMOS diode node. The core has
no cascodes. Once running, the start-up path draws 27 nA at tt and at most
177 nA over the corners and crossings. ``bias_start`` runs the 1 ms ramp at
every corner, and its ``settle_us`` fails unless the final bias current lies
in 2.2 to 7.5 uA and VOUT within 3 % of 1.2 V.
