* Steady output with an internal node running away at 35 us
.subckt viel vin vaux vref en vout vss
eout vout vss vref vss 2

* Charge growing with its own square from 35 us, which reaches infinity in
* 1 us, so the transient stops there
bgrow vss charge i = 1m*(v(charge) + 1)**2*(time > 35u)
cgrow charge vss 1n
rgrow charge vss 1g
.ends viel
