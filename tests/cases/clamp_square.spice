* Pass device as a square law, 10 mA at 0.7 V from gate to output, and a clamp diode whose
* current grows e-fold in n * kT/q = 1.9331 * 25.865 mV = 50.0 mV at 27 C, 0.5 uA at 0.7 V
* At the full 60 uA pull-up the clamp holds 0.7 V + 50 mV * ln(120) = 0.9394 V.
.subckt viel_pass vin cgate drain gate vout vss
bpass vin vout i = 10m * (max(v(gate) - v(vout) - 0.4, 0) / 0.3) ** 2
rdrain drain vin 1
.ends viel_pass

.subckt viel_clamp gate vout vss
dclamp gate vout clampdiode
.model clampdiode d is=4.1589e-13 n=1.9331
.ends viel_clamp
