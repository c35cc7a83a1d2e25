* Rail currents of 30 uA and 10 uA through resistors, 2 mV ripple at 1 MHz
.subckt viel vin vaux vref en vout vss
.param pi=3.141592653589793

* 1.8 V across 60k and 3.3 V across 330k
rvin vin vss 60k
rvaux vaux vss 330k

* output 1 mV in amplitude about 1.2 V
bout vout vss v = 1.2 + 1m*sin(2*pi*1meg*time)
.ends viel
