* Output moving 50 mV/V with the line, 20 mV more on the rise and 6 mV on the fall
.subckt viel vin vaux vref en vout vss
.param step_rise=20m step_fall=6m

* Peak of a 1 us high-pass after the 200 mV step in 2 us
.param edge_peak={0.2/2*(1 - exp(-2))}

* input rail sensed without load
eline line vss vin vss 1

* high-pass of the input rail, 1 us
chigh line edge 1n
rhigh edge vss 1k

* output following the line and each edge by its own amount
bout vout vss v = 1.2 + 50m*(v(line) - 1.8) + step_rise/edge_peak*max(v(edge), 0) - step_fall/edge_peak*max(-v(edge), 0)
.ends viel
