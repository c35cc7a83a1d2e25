* VIEL pass device
.subckt viel_pass vin gate vout vss

* follower, body and deep n-well on vout
* W = 3 mm, L = 0.5 um: vdsat 0.14 V at 10 mA, ss, 105 C (0.38 V of headroom), gm*ro 48
* five rows of 60 fingers of 10 um, junctions shared between fingers, a drain at each end
xm1 vin gate vout vout sky130_fd_pr__nfet_01v8_lvt w=600 l=0.5 nf=60 ad=89.9 as=87 pd=637.98 ps=617.4
xm2 vin gate vout vout sky130_fd_pr__nfet_01v8_lvt w=600 l=0.5 nf=60 ad=89.9 as=87 pd=637.98 ps=617.4
xm3 vin gate vout vout sky130_fd_pr__nfet_01v8_lvt w=600 l=0.5 nf=60 ad=89.9 as=87 pd=637.98 ps=617.4
xm4 vin gate vout vout sky130_fd_pr__nfet_01v8_lvt w=600 l=0.5 nf=60 ad=89.9 as=87 pd=637.98 ps=617.4
xm5 vin gate vout vout sky130_fd_pr__nfet_01v8_lvt w=600 l=0.5 nf=60 ad=89.9 as=87 pd=637.98 ps=617.4

* The deep n-well's capacitance to the substrate comes from extraction.
.ends viel_pass
