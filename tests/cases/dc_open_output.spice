* Output pin left open
.subckt viel vin vaux vref en vout vss
vcore core vss 1.2
rout core open 2
.ends viel
