* Input rail through a divider, 40 dB down at all frequencies
.subckt viel vin vaux vref en vout vss

* divider by 100 from the input rail, buffered onto the output
rtop vin tap 99k
rbottom tap vss 1k
eout vout vss tap vss 1
.ends viel
