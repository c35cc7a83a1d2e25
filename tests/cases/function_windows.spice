* Output errors inside and outside the settled windows
.subckt viel vin vaux vref en vout vss

* 100 mV from 40 to 48 us and 300 mV at 60 us, both outside the windows;
* 12 mV from 100 to 101 us, inside the window after the first line step
vout vout vss pwl(0 1.2 40u 1.2 40.1u 1.3 48u 1.3 48.1u 1.2
+ 59.9u 1.2 60u 1.5 60.1u 1.2
+ 100u 1.2 100.1u 1.212 101u 1.212 101.1u 1.2)
.ends viel
