* VIEL bias generator
.subckt viel_bias vaux vss en_a en_ab ibn pgate ngate

* beta multiplier core
* The unit runs about 1 uA in moderate inversion, so gm of the diode is close
* to ln(4)/R and follows the resistor across corners.
xm1 ngate ngate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=41 ps=41 $ unit, W/L 5 keeps 1 uA near weak inversion, 80 um2 for matching
xm2a pgate ngate degen vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=41 ps=41 $ four units, K = 4
xm2b pgate ngate degen vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=41 ps=41
xm2c pgate ngate degen vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=41 ps=41
xm2d pgate ngate degen vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=41 ps=41
xr1 degen vss vss sky130_fd_pr__res_high_po w=1 l=170 $ about 55 kohm, sets 1 uA at tt
xm3 ngate pgate vaux vaux sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for output resistance, 1:1 mirror, 64 um2 for matching, four fingers of 2 um as drawn
xm4 pgate pgate vaux vaux sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xm3

* cascode bias
xm5 cascode pgate vaux vaux sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA copy of the core
xm6 cascode cascode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ weak diode, 1.6 to 2.4 V

* cascoded output sink, 4 uA
xm7a tap ngate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=41 ps=41 $ four units of xm1
xm7b tap ngate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=41 ps=41
xm7c tap ngate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=41 ps=41
xm7d tap ngate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=41 ps=41
xm8 ibn cascode tap vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 m=4 ad=5 as=5 pd=21 ps=21 $ wide for low vgs, keeps 0.3 V across xm8 at 1.5 V out

* start-up
* The pull-up stack stays on in the zero-current state, where the cascode node
* is low. Once the core runs, xm10 holds kick low and the stack draws only
* tens of nA, since its gates sit on the cascode node.
xm9 pull1 cascode pull0 vaux sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ weakest device, one of three in series
xm9b pull2 cascode pull1 vaux sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ second of three
xm9c kick cascode pull2 vaux sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ third of three
xm10 kick ngate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=41 ps=41 $ unit, sinks 1 uA against the stack's 0.2 uA at most
xm11 pgate kick ngate vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 $ injects some uA from pgate into ngate while kick is high

* off state: pgate and the bias line at VAUX, ngate and kick at VSS, the start-up stack opened
* Held so, the kick device cannot inject into the held ngate, and nothing conducts.
xm12 pull0 en_ab vaux vaux sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.46 ps=1.46 $ opens the stack while off; on, it carries the stack's nA
xm13 pgate en_a vaux vaux sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.46 ps=1.46 $ holds pgate at VAUX
xm14 ngate en_ab vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.46 ps=1.46 $ holds ngate at VSS
xm15 kick en_ab vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.46 ps=1.46 $ holds kick at VSS
* The amplifier's reference diode would otherwise charge its 5 pF filter in weak inversion for
* tens of us after EN falls, and its second stage would copy that current eightfold.
xm16 ibn en_a vaux vaux sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.46 ps=1.46 $ holds the bias line at VAUX
.ends viel_bias
