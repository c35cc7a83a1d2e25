* VIEL enable
.subckt viel_enable en vin vaux vss ok en_a en_ab run_b

* weak pull-down, so that an open pin reads off
* Two of the kit's longest in series, gates on VIN: 0.4 uA with EN high at tt, about
* 1 Mohm with EN low, nothing without VIN.
xmpd1 en vin pdmid vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.46 ps=1.46
xmpd2 pdmid vin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.46 ps=1.46

* input inverters on VIN
* The pull-down is five times the pull-up, so that 1.2 V at EN reads high at ff_hot with
* VIN at 1.98 V; the pull-up still turns on at 0.5 V at ss_cold with VIN at 1.62 V.
xmi1p enb_v en vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.13 as=0.13 pd=1.46 ps=1.46
xmi1n enb_v en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=4.6 ps=4.6
xmi2p en_v enb_v vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
xmi2n en_v enb_v vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6

* level shifter to VAUX, no static current in either state
* The pull-downs see only VIN on their gates, so they are wide against the long pull-ups.
xmls1n lsx en_v vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=4.6 ps=4.6
xmls2n lsy enb_v vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=4.6 ps=4.6
xmls1p lsx lsy vaux vaux sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.13 as=0.13 pd=1.46 ps=1.46
xmls2p lsy lsx vaux vaux sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.13 as=0.13 pd=1.46 ps=1.46

* buffers on VAUX: en_a high while EN is high, en_ab its complement
xmb1p en_ab lsy vaux vaux sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
xmb1n en_ab lsy vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6
xmb2p en_a en_ab vaux vaux sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
xmb2n en_a en_ab vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6

* run: EN high and VIN present; run_b drives the off-state switches
xmr1p run_b en_a vaux vaux sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
xmr2p run_b ok vaux vaux sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
xmr1n run_b en_a nand vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
xmr2n nand ok vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
.ends viel_enable
