* Two-pole loop whose amplifier input loads the tap at high frequency
.subckt viel_core vin vaux vref en vout vss fb_div fb_amp
.param gain=1000 pole_first=1k pole_second=1meg
.param source=10k input=1p
.param pi=3.141592653589793

* output held at twice the reference
eout vout vss vref vss 2

* input capacitance of the amplifier
cinput fb_amp vss {input}

* inverting gain and two poles, then the tap's source resistance
egain drive vss fb_amp vss {-gain}
rfirst drive first 1k
cfirst first vss {1/(2*pi*pole_first*1k)}
ebuffer buffered vss first vss 1
rsecond buffered second 1k
csecond second vss {1/(2*pi*pole_second*1k)}
etap tap vss second vss 1
rtap tap fb_div {source}
.ends viel_core
