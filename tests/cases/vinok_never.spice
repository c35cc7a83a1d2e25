* Run never rising, whatever VIN does
.subckt viel vin vaux vref en vout vss
xcore vin vaux en vout vss standin_core
.ends viel

.subckt standin_core vin vaux en vout vss
vrun run_b vss 3.3
rout vout vss 1k
.ends standin_core
