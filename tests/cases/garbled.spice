* Netlist with a resistor missing its nodes
.subckt viel vin vaux vref en vout vss
eout vout vss vref vss 2
rbroken 1k
.ends viel
