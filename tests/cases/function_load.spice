* Output of 1.2 V behind 1.2 ohm
.subckt viel vin vaux vref en vout vss
vcore core vss 1.2
rout core vout 1.2
.ends viel
