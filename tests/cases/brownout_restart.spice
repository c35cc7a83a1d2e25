* Output sagging 50 mV for each volt of VIN below 1.5 V, run falling below 1.35 V
.subckt viel vin vaux vref en vout vss
xcore vin vaux en vout vss standin_core
.ends viel

.subckt standin_core vin vaux en vout vss
bout vout vss v = 1.2 - 0.05*max(0, 1.5 - v(vin))
brun run_b vss v = 3.3*(v(vin) < 1.35)
.ends standin_core
