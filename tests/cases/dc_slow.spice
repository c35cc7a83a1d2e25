* Output of 1.2 V minus 2 ohm times the load, reaching each new level with a 0.5 us lag
* A bench that read a level before it settled would find the output above 1.2 V minus 2 ohm
* times that level's load.
.subckt viel vin vaux vref en vout vss

* load current through the sense source, 1 V per mA, through a 0.5 us low-pass
vsense core vout 0
hsense current vss vsense 1k
rlag current lagged 1k
clag lagged vss 500p

bfall core vss v = 1.2 - 2m * v(lagged)
.ends viel
