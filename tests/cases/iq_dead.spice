* Rail currents of 30 uA and 12 uA with the output at ground
.subckt viel vin vaux vref en vout vss
ivin vin vss 30u
ivaux vaux vss 12u
rdead vout vss 1
.ends viel
