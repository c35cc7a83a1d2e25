* VIEL regulator
.subckt viel_open vin vaux vref vout vss fb_div fb_amp
xbias vaux vss ibn viel_bias
xamp vaux vss ibn vref fb_amp gate viel_erramp
xpass vin gate vout vss viel_pass
xclamp gate vout vss viel_clamp
xdivider vout fb_div vss viel_divider
xoutcap vout vss viel_outcap

* wire estimates between blocks
* The drawn cells carry their own wiring in their extraction. These wires run between
* cells and stay estimates until the core is placed as one cell.
* gate route, amplifier to pass array, about 150 um of metal 2
cwgate gate vss 30f
* bias line into the amplifier mirror, about 100 um
cwibn ibn vss 15f
* feedback from the divider tap to the amplifier input, about 100 um
cwfbd fb_div vss 10f
cwfba fb_amp vss 10f
* reference pin to the amplifier input
cwref vref vss 15f
* output bus from the pass array to the capacitor and divider
* The bus along the pass array itself is in the pass cell's extraction.
cwout vout vss 100f
.ends viel_open

.subckt viel vin vaux vref vout vss
xcore vin vaux vref vout vss fb fb viel_open
.ends viel
