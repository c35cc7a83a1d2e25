* Output running away at 40 us
.subckt viel vin vaux vref en vout vss
xcore vin vaux vout vss standin_core
.ends viel

.subckt standin_core vin vaux vout vss

* Charge growing with its own square from 40 us, which reaches infinity in
* 1 us, so the transient cannot reach its end
bgrow vss charge i = 1m*(v(charge) + 1)**2*(time > 40u)
cgrow charge vss 1n
rgrow charge vss 1g
eout vout vss charge vss 1
bgate gate vss v = v(vout) + 0.7
.ends standin_core
