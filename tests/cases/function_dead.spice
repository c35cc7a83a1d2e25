* Output held at ground
.subckt viel vin vaux vref vout vss
rdead vout vss 1
.ends viel
