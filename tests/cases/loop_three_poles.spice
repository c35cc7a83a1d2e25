* Three-pole loop with a known gain margin
.subckt viel_core vin vaux vref en vout vss fb_div fb_amp
.param gain=1000 pole_first=1k pole_second=2meg pole_third=8meg
.param pi=3.141592653589793

* output held at twice the reference
eout vout vss vref vss 2

* inverting gain and three buffered poles from the amplifier input back to the tap
egain drive vss fb_amp vss {-gain}
rfirst drive first 1k
cfirst first vss {1/(2*pi*pole_first*1k)}
ebuffer buffered vss first vss 1
rsecond buffered second 1k
csecond second vss {1/(2*pi*pole_second*1k)}
ebuffer2 buffered2 vss second vss 1
rthird buffered2 third 1k
cthird third vss {1/(2*pi*pole_third*1k)}
etap fb_div vss third vss 1
.ends viel_core
