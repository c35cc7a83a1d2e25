* Output following the input rail
.subckt viel vin vaux vref en vout vss
xcore vin vaux vout vss standin_core
.ends viel

.subckt standin_core vin vaux vout vss
eout vout vss vin vss 1
bgate gate vss v = v(vin) + 0.7
.ends standin_core
