* amplifier netlist for the offset area sums
.subckt viel_erramp vaux vss ibn inp inn out
X1 tail inp splitr tail sky130_fd_pr__pfet_g5v0d10v5 w=18 l=3.5
X2 splitr inp out1 tail sky130_fd_pr__pfet_g5v0d10v5 w=18 l=0.5
X3 tail inn splitf tail sky130_fd_pr__pfet_g5v0d10v5 w=18 l=3.5 m=2
X4 diode inn splitf tail sky130_fd_pr__pfet_g5v0d10v5 w=36 l=0.5
X5 tail tail tail tail sky130_fd_pr__pfet_g5v0d10v5 w=18 l=0.5
X6 vss diode diode vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 m=5
X7 out1 diode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8
X8 out1 diode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8
X9 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8
.ends viel_erramp
