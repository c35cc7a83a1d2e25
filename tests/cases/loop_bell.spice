* Loop whose gain rises above unity again with less than 180 degrees of lag
.subckt viel_core vin vaux vref en vout vss fb_div fb_amp
.param gain=1000 pole_first=1k pole_second=200meg
.param centre=8meg quality=5 boost=14 cband=1n
.param pi=3.141592653589793
.param lband={1/((2*pi*centre)**2*cband)}
.param rband={sqrt(lband/cband)/quality}

* output held at twice the reference
eout vout vss vref vss 2

* inverting gain and two poles
egain drive vss fb_amp vss {-gain}
rfirst drive first 1k
cfirst first vss {1/(2*pi*pole_first*1k)}
ebuffer buffered vss first vss 1
rsecond buffered second 1k
csecond second vss {1/(2*pi*pole_second*1k)}

* band-pass across the resistor of a series resonance, added to the signal
eband band_drive vss second vss 1
lband band_drive band_mid {lband}
cband band_mid band {cband}
rband band vss {rband}
esum summed vss second vss 1
etap fb_div summed band vss {boost}
.ends viel_core
