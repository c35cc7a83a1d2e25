* Output of 1.19 V plus 2 ohm times the load, rising with load
* The sensed load current passes a 1 ns low-pass before it sets the output: a rising output is
* a negative output resistance, which with the bench's 10 pF would run away in a transient.
.subckt viel vin vaux vref en vout vss

* load current through the sense source, 1 V per mA, filtered
vsense core vout 0
hsense current vss vsense 1k
rfilter current filtered 1k
cfilter filtered vss 1p

* 1.19 V plus 2 ohm times the filtered current
brise core vss v = 1.19 + 2m * v(filtered)
.ends viel
