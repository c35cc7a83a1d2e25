* Pass device as a square law too weak for 10 mA over the swept gate range: 1 mA at 0.7 V from
* gate to output, 7.1 mA at the sweep's top of 2.4 V; a clamp diode that carries next to nothing
* below 1.2 V, so that no gate voltage of the sweep puts 10 mA into the output
.subckt viel_pass vin cgate drain gate vout vss
bpass vin vout i = 1m * (max(v(gate) - v(vout) - 0.4, 0) / 0.3) ** 2
rdrain drain vin 1
.ends viel_pass

.subckt viel_clamp gate vout vss
dclamp gate vout clampdiode
.model clampdiode d is=1e-30 n=1
.ends viel_clamp
