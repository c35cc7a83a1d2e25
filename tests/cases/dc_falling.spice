* Output of 1.2 V behind 2 ohm, falling with load
.subckt viel vin vaux vref en vout vss
vcore core vss 1.2
rout core vout 2
.ends viel
