* VIEL pass device
.subckt viel_pass vin cgate drain gate vout vss

* cascode, body and its own deep n-well on its source
* W = 4.2 mm, L = 0.5 um: at 10 mA, ss_hot, VIN = 1.62 V and VOUT = 1.236 V it keeps 0.25 V across
* itself and 0.13 V across the follower, both above their vdsat; its gate held at 1.95 V, 6 mm
* bought 0.8 dB at ss_cold and 10 mA and did not fit beside the follower
* seven rows of 60 fingers of 10 um, drawn as the follower's rows
xc1 vin cgate drain drain sky130_fd_pr__nfet_01v8_lvt w=600 l=0.5 nf=60 ad=89.9 as=87 pd=637.98 ps=617.4
xc2 vin cgate drain drain sky130_fd_pr__nfet_01v8_lvt w=600 l=0.5 nf=60 ad=89.9 as=87 pd=637.98 ps=617.4
xc3 vin cgate drain drain sky130_fd_pr__nfet_01v8_lvt w=600 l=0.5 nf=60 ad=89.9 as=87 pd=637.98 ps=617.4
xc4 vin cgate drain drain sky130_fd_pr__nfet_01v8_lvt w=600 l=0.5 nf=60 ad=89.9 as=87 pd=637.98 ps=617.4
xc5 vin cgate drain drain sky130_fd_pr__nfet_01v8_lvt w=600 l=0.5 nf=60 ad=89.9 as=87 pd=637.98 ps=617.4
xc6 vin cgate drain drain sky130_fd_pr__nfet_01v8_lvt w=600 l=0.5 nf=60 ad=89.9 as=87 pd=637.98 ps=617.4
xc7 vin cgate drain drain sky130_fd_pr__nfet_01v8_lvt w=600 l=0.5 nf=60 ad=89.9 as=87 pd=637.98 ps=617.4

* follower, body and deep n-well on vout
* W = 3 mm, L = 0.5 um: vdsat 0.14 V at 10 mA, ss, 105 C, gm*ro 48
* five rows of 60 fingers of 10 um, junctions shared between fingers, a drain at each end
xm1 drain gate vout vout sky130_fd_pr__nfet_01v8_lvt w=600 l=0.5 nf=60 ad=89.9 as=87 pd=637.98 ps=617.4
xm2 drain gate vout vout sky130_fd_pr__nfet_01v8_lvt w=600 l=0.5 nf=60 ad=89.9 as=87 pd=637.98 ps=617.4
xm3 drain gate vout vout sky130_fd_pr__nfet_01v8_lvt w=600 l=0.5 nf=60 ad=89.9 as=87 pd=637.98 ps=617.4
xm4 drain gate vout vout sky130_fd_pr__nfet_01v8_lvt w=600 l=0.5 nf=60 ad=89.9 as=87 pd=637.98 ps=617.4
xm5 drain gate vout vout sky130_fd_pr__nfet_01v8_lvt w=600 l=0.5 nf=60 ad=89.9 as=87 pd=637.98 ps=617.4

* The deep n-wells' capacitance to the substrate comes from extraction.
.ends viel_pass
