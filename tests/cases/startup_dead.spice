* Output held at ground
.subckt viel vin vaux vref en vout vss
xcore vin vaux vout vss standin_core
.ends viel

.subckt standin_core vin vaux vout vss
rdead vout vss 1
rgate gate vss 1k
.ends standin_core
