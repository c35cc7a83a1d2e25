* Output of 1.2 V behind 2 ohm, with the pass device's inner nodes at fixed levels:
* drain 1.5 V, gate 1.6 V and the cascode's gate 1.78 V
.subckt viel_core_stub vin vout vss
vcore core vss 1.2
rout core vout 2
vdrain drain vss 1.5
vgate gate vss 1.6
vcgate cgate vss 1.78
.ends viel_core_stub
.subckt viel vin vaux vref en vout vss
xcore vin vout vss viel_core_stub
.ends viel
