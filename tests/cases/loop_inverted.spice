* Two-pole loop with positive feedback
.subckt viel_core vin vaux vref en vout vss fb_div fb_amp
.param gain=1000 pole_first=1k pole_second=1meg
.param pi=3.141592653589793

* output held at twice the reference
eout vout vss vref vss 2

* noninverting gain and two poles from the amplifier input back to the tap
egain drive vss fb_amp vss {gain}
rfirst drive first 1k
cfirst first vss {1/(2*pi*pole_first*1k)}
ebuffer buffered vss first vss 1
rsecond buffered second 1k
csecond second vss {1/(2*pi*pole_second*1k)}
etap fb_div vss second vss 1
.ends viel_core
