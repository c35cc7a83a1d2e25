* Resistor divider from the reference, lifted to 1.2 V by a current source
.subckt viel vin vaux vref en vout vss
rtop vref vout 10k
rbottom vout vss 10k
* 150 uA for the divider at 1.2 V and 50 uA for the bench's load
ilift vss vout 200u
.ends viel
