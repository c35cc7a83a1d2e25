* Output peaking at 1.2 V at 5 mA, 25 mV lower at 10 mA
* The sensed load current passes a 1 ns low-pass before it sets the output: below 5 mA the
* output rises with load, a negative output resistance, which with the bench's 10 pF would run
* away in a transient.
.subckt viel vin vaux vref en vout vss

* load current through the sense source, 1 V per mA, filtered
vsense core vout 0
hsense current vss vsense 1k
rfilter current filtered 1k
cfilter filtered vss 1p

* parabola in the load, 1 mV per mA squared
bcore core vss v = 1.2 - 1m*(v(filtered) - 5)**2
.ends viel
