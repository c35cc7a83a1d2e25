* Output following EN with a 1 us lag, 50 mV below it, gate 0.6 V above while EN is high
.subckt viel vin vaux vref en vout vss
xcore vin vaux en vout vss standin_core
.ends viel

.subckt standin_core vin vaux en vout vss
btarget target vss v = 1.2*(v(en) > 0.9)
rlag target lag 1k
clag lag vss 1n
eout vout offset lag vss 1
voffset offset vss -0.05
bgate gate vss v = v(vout) + 0.6*(v(en) > 0.9)
.ends standin_core
