* Output settling with a 2 us lag after the later rail
.subckt viel vin vaux vref en vout vss
xcore vin vaux vout vss standin_core
.ends viel

.subckt standin_core vin vaux vout vss

* target rising with the later of the two rails, 1.2 V when both are up
btarget target vss v = 1.2*min(max(v(vin)/1.8, 0), 1)*min(max(v(vaux)/3.3, 0), 1)

* first-order lag of 2 us, buffered onto the output
rlag target lag 1k
clag lag vss 2n
eout vout vss lag vss 1

* gate 0.7 V above the target, so its swing over the output is 0.7 V plus the lag
bgate gate vss v = v(target) + 0.7

* follower's drain 0.2 V above the output, cascode gate at 0.6 VAUX (1.98 V once VAUX is up)
bdrain drain vss v = v(vout) + 0.2
bcgate cgate vss v = 0.6*v(vaux)
.ends standin_core
