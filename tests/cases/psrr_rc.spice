* Input rail through a low-pass, 30 dB down at 1 MHz
.subckt viel vin vaux vref en vout vss
.param pi=3.141592653589793
.param rfilter=1k
.param cfilter={sqrt(10**(30/10) - 1)/(2*pi*1meg*rfilter)}

* low-pass from the input rail, buffered onto the output
efollow rail vss vin vss 1
rlow rail low {rfilter}
clow low vss {cfilter}
eout vout vss low vss 1
.ends viel
