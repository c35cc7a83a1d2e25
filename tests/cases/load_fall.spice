* Output behind 1 ohm with a dip of 12 mV on the load rise and 45 mV on the fall
.subckt viel vin vaux vref en vout vss
.param dip_rise=12m dip_fall=45m

* Peak of a 1 us high-pass after the 9.95 mA step in 1 us, at 1 V per mA
.param edge_peak={9.95*(1 - exp(-1))}

* 1 ohm output resistance, load current through the sense source
rout core sensed 1
vsense sensed vout 0
hsense current vss vsense 1k

* high-pass of the load current, 1 us
chigh current edge 1n
rhigh edge vss 1k

* output falling on a rising edge, rising on a falling edge
bcore core vss v = 1.2 - dip_rise/edge_peak*max(v(edge), 0) + dip_fall/edge_peak*max(-v(edge), 0)
.ends viel
