* VIEL gate-source clamp
.subckt viel_clamp gate vout vss

* two lvt diodes in series from gate to vout, bodies on vout in an isolated p-well
* The upper device's source sits at mid, above vout, so it runs with body bias.
* two fingers of 4 um each, drain in the middle
* vss ties the substrate guard ring and carries no device. The deep n-well is
* extracted as capacitance only, so it has no diode here.

* W = 8 um: 60 uA at 1.55 V at ss, -40 C; L = 0.5 um as the pass device so thresholds track
xm1 gate gate mid vout sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* same size as xm1: 0.09 uA at the 10 mA gate-source voltage at ff, 105 C
xm2 mid mid vout vout sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
.ends viel_clamp
