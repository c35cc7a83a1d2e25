* VIEL output capacitor
.subckt viel_outcap vout vss

* 112 units of 30 um by 30 um at 2 fF/um2, about 200 pF; top plate on vout
xc1 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=112
.ends viel_outcap
