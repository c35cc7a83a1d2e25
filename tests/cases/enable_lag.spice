* Output following EN with a 2 us lag, known off currents and gate offsets
.subckt viel vin vaux vref en vout vss
xcore vin vaux vref en vout vss standin_core
.ends viel

.subckt standin_core vin vaux vref en vout vss

* 1.2 V target while EN is above 0.9 V, a first-order lag of 2 us, buffered onto the output
btarget target vss v = 1.2*(v(en) > 0.9)
rlag target lag 1k
clag lag vss 2n
eout vout vss lag vss 1

* off current: 0.7 uA from VIN and 0.2 uA from VAUX, in every state
ivin vin vss 0.7u
ivaux vaux vss 0.2u

* gate 0.5 V above the output while EN is high and 0.1 V below it once EN is low
bgate gate vss v = v(vout) + (v(en) > 0.9 ? 0.5 : -0.1)

* follower's drain 0.3 V below VIN in either state, cascode gate 0.2 V above the follower's
* gate while EN is high and held at 1.2 V once it is low
bdrain drain vss v = v(vin) - 0.3
bcgate cgate vss v = v(en) > 0.9 ? v(gate) + 0.2 : 1.2

.ends standin_core
