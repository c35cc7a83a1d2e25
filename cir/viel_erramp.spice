* VIEL error amplifier
.subckt viel_erramp vaux vss ibn inp inn out

* reference diode, one unit of the PMOS mirror: 4 uA at vov about 0.27 V
xmpb ibn ibn vaux vaux sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bias line filter, pole near 100 kHz
* The tail and the load copy the bias generator's current noise tenfold and sixfold, and the
* load's share lands on the gate where the loop gain is low (1 to 3 MHz). 320 kohm, 5 pF.
xrf ibn pbias vss sky130_fd_pr__res_high_po w=0.35 l=350
xcf pbias vaux sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* tail, ten units: 40 uA, vsd sat 0.3 V below the pair's sources
xmpt tail pbias vaux vaux sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58

* split-length pair, reference side: the source-side half is seven times longer (triode)
* W/L = 72/4 a side, two units each for a common centroid: 290 um2 a side for offset
* The width brings the pair toward moderate inversion for its gm and noise. The short
* drain-side half keeps the split node near 1/gm of a W/L = 72/0.5 device.
xmra1 splitr inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=36 l=3.5 ad=10.44 as=10.44 pd=72.58 ps=72.58
xmra2 splitr inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=36 l=3.5 ad=10.44 as=10.44 pd=72.58 ps=72.58
xmrb1 out1 inp splitr tail sky130_fd_pr__pfet_g5v0d10v5 w=36 l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58
xmrb2 out1 inp splitr tail sky130_fd_pr__pfet_g5v0d10v5 w=36 l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58

* split-length pair, feedback side
xmfa1 splitf inn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=36 l=3.5 ad=10.44 as=10.44 pd=72.58 ps=72.58
xmfa2 splitf inn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=36 l=3.5 ad=10.44 as=10.44 pd=72.58 ps=72.58
xmfb1 diode inn splitf tail sky130_fd_pr__pfet_g5v0d10v5 w=36 l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58
xmfb2 diode inn splitf tail sky130_fd_pr__pfet_g5v0d10v5 w=36 l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58

* NMOS mirror, five units a side: 20 uA at vov about 0.4 V, 160 um2 a side
* L = 8 um cuts the mirror's flicker current noise fourfold against L = 4 um, whose corner was
* near 100 kHz. The mirror's offset reaches the input scaled by gm_n/gm_p, so its area matters too.
xmn1 diode diode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2 out1 diode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second stage, eight short units: 32 uA
* The current sets the gate's slew into Cc and Cg during the load step.
* Kept at L = 4 um for its gm, which sets the local loop's crossover; against the mirror's
* density it costs 1.5 to 4 mV of systematic output error.
xmn3 out out1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp3 out pbias vaux vaux sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* indirect compensation from the gate to the reference-side split node, 16 pF
* gm1/Cc puts the crossover near 0.9 MHz at 50 uA, low enough for the zero-load output pole.
* The bottom plate sits on the gate, which can take its capacitance to the substrate.
xcc splitr out sky130_fd_pr__cap_mim_m3_1 w=90 l=90

* gate to ground, 12 pF in series with about 350 ohm
* At heavy load the follower bootstraps the pass device's gate capacitance, and the local loop
* through Cc, the split node and the second stage rings near 20 MHz. The capacitor holds that
* loop's crossover down, and the resistor's zero gives it back its phase. Without the resistor the
* gain margin at 10 mA was 3 to 6 dB, and at 1.1 kohm the local loop oscillates. With the cascode
* on the pass device's drain, 12 pF keeps 15 to 16 dB of gain margin on the schematic at ss_cold
* and ff_hot, and the gate, with half the capacitance to charge, cuts the load step at ss_hot with
* 200 pF from 118.5 to 115.1 mV there (24 pF before the cascode). The resistor stays as low as the
* local loop allows, since above the loop it is what holds the gate against the ripple that
* reaches it through the pass device's gate-drain capacitance.
xcg cgmid vss sky130_fd_pr__cap_mim_m3_1 w=77 l=77
xrg out cgmid vss sky130_fd_pr__res_high_po w=2.85 l=3
.ends viel_erramp
