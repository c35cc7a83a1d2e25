* Output settling with a 2 us lag, with an internal node running away at 60 us
.subckt viel vin vaux vref en vout vss
xcore vin vaux vout vss standin_core
.ends viel

.subckt standin_core vin vaux vout vss

* target with both rails, first-order lag of 2 us onto the output
btarget target vss v = 1.2*min(max(v(vin)/1.8, 0), 1)*min(max(v(vaux)/3.3, 0), 1)
rlag target lag 1k
clag lag vss 2n
eout vout vss lag vss 1
bgate gate vss v = v(target) + 0.7

* Charge growing with its own square from 60 us, which reaches infinity in
* 1 us, so the transient stops between the two rails going down
bgrow vss charge i = 1m*(v(charge) + 1)**2*(time > 60u)
cgrow charge vss 1n
rgrow charge vss 1g
.ends standin_core
