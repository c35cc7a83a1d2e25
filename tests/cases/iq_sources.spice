* Rail currents of 30 uA from VIN and 12 uA from VAUX
.subckt viel vin vaux vref en vout vss
ivin vin vss 30u
ivaux vaux vss 12u
eout vout vss vref vss 2
.ends viel
