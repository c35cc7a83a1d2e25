* Output settling without a core instance
.subckt viel vin vaux vref en vout vss

* target rising with the later of the two rails, 2 us lag
btarget target vss v = 1.2*min(max(v(vin)/1.8, 0), 1)*min(max(v(vaux)/3.3, 0), 1)
rlag target lag 1k
clag lag vss 2n
eout vout vss lag vss 1
.ends viel
