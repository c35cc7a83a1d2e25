* Output of 1.19 V plus 2 ohm times the load, rising with load
.subckt viel vin vaux vref en vout vss

* load current through the sense source
vbase base vss 1.19
hrise core base vsense 2
vsense core vout 0
.ends viel
