* VIEL regulator
.subckt viel vin vaux vref en vout vss
xcore vin vaux vref en vout vss fb fb viel_core
.ends viel
