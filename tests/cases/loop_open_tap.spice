* Loop with the divider tap left open
.subckt viel_core vin vaux vref en vout vss fb_div fb_amp
eout vout vss vref vss 2
egain drive vss fb_amp vss -1000
rdrive drive vss 1k
.ends viel_core
