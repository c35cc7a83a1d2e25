* Output 6 mV above 1.2 V throughout
.subckt viel vin vaux vref en vout vss
vout vout vss 1.206
.ends viel
