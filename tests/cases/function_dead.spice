* Output held at ground
.subckt viel vin vaux vref en vout vss
rdead vout vss 1
.ends viel
