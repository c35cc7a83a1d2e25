* VIEL soft start
.subckt viel_softstart vin vss vref refss ngate run_b

* ramp current from VIN, a quarter of the bias unit: 0.25 uA at tt
xmsb pd ngate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmsd pd pd vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmso ssg pd vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ramp capacitor, held empty while off
* The capacitors here are thick PMOS in accumulation, wells on VSS, so that the cell can lie
* under the output capacitor. This one gives 1.5 pF above 0.6 V and about half that below, and
* ssg passes VREF through the switch in about 6 us at tt and 14 us at ss_cold.
xmsr ssg run_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.46 ps=1.46
xcss vss ssg vss vss sky130_fd_pr__pfet_g5v0d10v5 w=27 l=20 ad=7.83 as=7.83 pd=54.58 ps=54.58

* follower from VREF: the reference input follows ssg less a threshold, then the switch is fully on
* Thin oxide, driven from VIN only: at most 1.38 V gate to source. W/L 30 keeps its channel
* near 300 ohm at ss_cold, whose noise is small beside the loop's own; a thick-oxide NMOS fully
* on makes the kit's noise model negative.
xmsw vref ssg refss vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58

* reference input held at VSS while off, and 9.8 pF on it in nine units
* While the follower is off the input floats, and the amplifier's tail and split node, 0.7 pF
* away through the pair, would lift it as the bias starts.
xmrp refss run_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.46 ps=1.46
xcref1 vss refss vss vss sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcref2 vss refss vss vss sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcref3 vss refss vss vss sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcref4 vss refss vss vss sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcref5 vss refss vss vss sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcref6 vss refss vss vss sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcref7 vss refss vss vss sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcref8 vss refss vss vss sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcref9 vss refss vss vss sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends viel_softstart
