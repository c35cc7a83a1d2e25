* VIEL cascode bias
.subckt viel_cbias vaux vin vss vref pgate ngate en_ab gate cgate

* copy of the gate: native follower down, matched native diode back up
* Both sources share one node and carry half a unit each, so mid sits at the gate.
* Natives keep the chain under VAUX with the body effect of a 1.1 to 1.6 V source.
xmf1 vaux gate copy vss sky130_fd_pr__nfet_05v0_nvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 40 um2 for matching with xmf2
xmf2 mid mid copy vss sky130_fd_pr__nfet_05v0_nvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xmf1
xmk1 copy ngate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half a unit, one with xmk2
xmk2 copy ngate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ second half

* level shift: half a unit through the bias resistor's kind, plus a replica of the output follower
* The unit times the bias resistor is close to proportional to temperature, so the shift
* runs from 0.10 V at ss_cold to 0.19 V at ff_hot with the macro's bias, as the follower's saturation voltage does.
xms1 lift pgate vaux vaux sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half a unit in the mirror's own 2 um fingers, keeps VAUX under 5 uA at ff_hot
xrs lift top vss sky130_fd_pr__res_high_po w=1 l=780 $ width of the bias resistor, 0.15 V shift at tt
xmf3 top top mid vss sky130_fd_pr__nfet_05v0_nvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half of xmo1 at half a unit

* output follower, two units at the replica's current density
* Short natives source tens of uA into the capacitor as the gate rises with a load step.
xmo1 vaux lift cgate vss sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xmf3
xmo2 vaux lift cgate vss sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xmf3
xmk3 cgate ngate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ one unit, 13 mV/us down on the capacitor
xmk4 cgate ngate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ second unit

* floor from VIN: cgate stays above about 0.3 V while the gate is low
* Without it the sink pulls cgate to 0.14 V as EN rises, and the cascode's gate-drain
* oxide carries 1.84 V at ff_hot. The native's gate is a gate input on VREF.
xmfl vin vref cgate vss sky130_fd_pr__nfet_05v0_nvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ long, nA once the floor is reached

* off state: lift at VSS, cgate discharged to about a threshold
* Left high, cgate would keep the pass device's drain near VIN while its gate falls to VSS.
xmx lift en_ab vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.46 ps=1.46 $ minimum switch
xmh1 cgate cgate hold vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 to 4.6 us from 1.9 V to 1 V on the schematic
xmh2 hold en_ab vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, as wide as the diode

* capacitor to VSS, about 100 pF: thick PMOS in accumulation, wells on VSS
* Thick oxide, because cgate reaches 1.93 V at ff_hot. To VOUT it would carry VIN's ripple from the
* cascode's gate-drain capacitance straight into the output (29 dB worst against 35 dB).
xc1 vss cgate vss vss sky130_fd_pr__pfet_g5v0d10v5 w=100 l=20 nf=5 ad=14.5 as=17.4 pd=121 ps=145
xc2 vss cgate vss vss sky130_fd_pr__pfet_g5v0d10v5 w=100 l=20 nf=5 ad=14.5 as=17.4 pd=121 ps=145
xc3 vss cgate vss vss sky130_fd_pr__pfet_g5v0d10v5 w=100 l=20 nf=5 ad=14.5 as=17.4 pd=121 ps=145
xc4 vss cgate vss vss sky130_fd_pr__pfet_g5v0d10v5 w=100 l=20 nf=5 ad=14.5 as=17.4 pd=121 ps=145
xc5 vss cgate vss vss sky130_fd_pr__pfet_g5v0d10v5 w=100 l=20 nf=5 ad=14.5 as=17.4 pd=121 ps=145
xc6 vss cgate vss vss sky130_fd_pr__pfet_g5v0d10v5 w=100 l=20 nf=5 ad=14.5 as=17.4 pd=121 ps=145
xc7 vss cgate vss vss sky130_fd_pr__pfet_g5v0d10v5 w=100 l=20 nf=5 ad=14.5 as=17.4 pd=121 ps=145
xc8 vss cgate vss vss sky130_fd_pr__pfet_g5v0d10v5 w=100 l=20 nf=5 ad=14.5 as=17.4 pd=121 ps=145
xc9 vss cgate vss vss sky130_fd_pr__pfet_g5v0d10v5 w=100 l=20 nf=5 ad=14.5 as=17.4 pd=121 ps=145
xc10 vss cgate vss vss sky130_fd_pr__pfet_g5v0d10v5 w=100 l=20 nf=5 ad=14.5 as=17.4 pd=121 ps=145
xc11 vss cgate vss vss sky130_fd_pr__pfet_g5v0d10v5 w=100 l=20 nf=5 ad=14.5 as=17.4 pd=121 ps=145
xc12 vss cgate vss vss sky130_fd_pr__pfet_g5v0d10v5 w=100 l=20 nf=5 ad=14.5 as=17.4 pd=121 ps=145
xc13 vss cgate vss vss sky130_fd_pr__pfet_g5v0d10v5 w=100 l=20 nf=5 ad=14.5 as=17.4 pd=121 ps=145
xc14 vss cgate vss vss sky130_fd_pr__pfet_g5v0d10v5 w=100 l=20 nf=5 ad=14.5 as=17.4 pd=121 ps=145
xc15 vss cgate vss vss sky130_fd_pr__pfet_g5v0d10v5 w=100 l=20 nf=5 ad=14.5 as=17.4 pd=121 ps=145
xc16 vss cgate vss vss sky130_fd_pr__pfet_g5v0d10v5 w=100 l=20 nf=5 ad=14.5 as=17.4 pd=121 ps=145
xc17 vss cgate vss vss sky130_fd_pr__pfet_g5v0d10v5 w=100 l=20 nf=5 ad=14.5 as=17.4 pd=121 ps=145
xc18 vss cgate vss vss sky130_fd_pr__pfet_g5v0d10v5 w=100 l=20 nf=5 ad=14.5 as=17.4 pd=121 ps=145
.ends viel_cbias
