* Output sagging 50 mV for each volt of VIN below 1.5 V, run held high
.subckt viel vin vaux vref en vout vss
xcore vin vaux en vout vss standin_core
.ends viel

.subckt standin_core vin vaux en vout vss
bout vout vss v = 1.2 - 0.05*max(0, 1.5 - v(vin))
vrun run_b vss 0
.ends standin_core
