* VIEL error amplifier
.subckt viel_erramp vaux vss ibn inp inn out

* reference diode, one unit of the PMOS mirror: 4 uA at vov about 0.27 V
xmpb ibn ibn vaux vaux sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail, ten units: 40 uA, vsd sat 0.3 V below the pair's sources
xmpt tail ibn vaux vaux sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58

* split-length pair, reference side: the source-side half is seven times longer (triode)
* W/L = 48/4 a side, two units each for a common centroid: 190 um2 a side for offset
* the short drain-side half keeps the split node near 1/gm of a W/L = 48/0.5 device
xmra1 splitr inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=24 l=3.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmra2 splitr inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=24 l=3.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmrb1 out1 inp splitr tail sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmrb2 out1 inp splitr tail sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58

* split-length pair, feedback side
xmfa1 splitf inn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=24 l=3.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmfa2 splitf inn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=24 l=3.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmfb1 diode inn splitf tail sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmfb2 diode inn splitf tail sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58

* NMOS mirror, five units a side: 20 uA at vov about 0.28 V, 80 um2 a side
* The mirror's offset reaches the input scaled by gm_n/gm_p, so its area matters as much as the pair's.
xmn1 diode diode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2 out1 diode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second stage, six units on the mirror's current density: 24 uA
xmn3 out out1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 m=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp3 out ibn vaux vaux sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 m=6 ad=1.16 as=1.16 pd=8.58 ps=8.58

* indirect compensation from the gate to the reference-side split node, 8 pF
* gm1/Cc puts the crossover near 1.3 MHz at 50 uA
xcc out splitr sky130_fd_pr__cap_mim_m3_1 w=63 l=63

* gate to ground, 12 pF
* At heavy load the follower bootstraps the pass device's gate capacitance, and the local loop
* through Cc, the split node and the second stage rings near 25 MHz; this capacitor keeps it damped.
* 8 pF left a second unity crossing at ff, -40 C, 10 mA with 200 pF on VOUT.
xcg out vss sky130_fd_pr__cap_mim_m3_1 w=77 l=77
.ends viel_erramp
