* Input rail onto the output at -40 dB, with a resonance at 40 MHz that lifts it to -14 dB
.subckt viel vin vaux vref en vout vss
.param pi=3.141592653589793
.param centre=40meg quality=5 rband=50
.param lband={quality*rband/(2*pi*centre)}
.param cband={1/(quality*rband*2*pi*centre)}

* flat share and band-pass share of the input rail, added on the output
eflat flat vss vin vss 0.01
edrive drive vss vin vss 1
lband drive middle {lband}
cband middle band {cband}
rband band vss {rband}
eout vout flat band vss 0.19
.ends viel
