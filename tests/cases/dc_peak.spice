* Output peaking at 1.2 V at 5 mA, 25 mV lower at 10 mA
.subckt viel vin vaux vref en vout vss

* load current through the sense source, 1 V per mA
vsense core vout 0
hsense current vss vsense 1k

* parabola in the load, 1 mV per mA squared
bcore core vss v = 1.2 - 1m*(v(current) - 5)**2
.ends viel
