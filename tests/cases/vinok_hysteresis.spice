* Run rising at VIN = 1.40 V on a rising VIN and falling at 1.10 V on a falling one
.subckt viel vin vaux vref en vout vss
xcore vin vaux en vout vss standin_core
.ends viel

.subckt standin_core vin vaux en vout vss
* run_b high until VIN passes the threshold of its direction of travel
brun run_b vss v = 3.3*(v(vin) < (ddt(v(vin)) > 0 ? 1.40 : 1.10))
rout vout vss 1k
.ends standin_core
