* Loop with a resonance that crosses unity twice
.subckt viel_core vin vaux vref en vout vss fb_div fb_amp
.param gain=1000 pole_first=1k pole_second=10meg
.param resonance=4meg quality=5 cresonance=1n
.param pi=3.141592653589793
.param lresonance={1/((2*pi*resonance)**2*cresonance)}
.param rresonance={sqrt(lresonance/cresonance)/quality}

* output held at twice the reference
eout vout vss vref vss 2

* inverting gain and two poles
egain drive vss fb_amp vss {-gain}
rfirst drive first 1k
cfirst first vss {1/(2*pi*pole_first*1k)}
ebuffer buffered vss first vss 1
rsecond buffered second 1k
csecond second vss {1/(2*pi*pole_second*1k)}

* series resonance peaking the gain above one after the first crossing
esecond peak_drive vss second vss 1
rpeak peak_drive peak_mid {rresonance}
lpeak peak_mid peak {lresonance}
cpeak peak vss {cresonance}
etap fb_div vss peak vss 1
.ends viel_core
