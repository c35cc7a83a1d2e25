* VIEL pass device
.subckt viel_pass vin gate vout vss

* follower, body and deep n-well on vout
* W = 3 mm, L = 0.5 um: vdsat 0.14 V at 10 mA, ss, 105 C (0.38 V of headroom), gm*ro 48
* 100 fingers of 10 um each, junctions shared between fingers
xm1 vin gate vout vout sky130_fd_pr__nfet_01v8_lvt w=1000 l=0.5 nf=100 ad=145 as=147.9 pd=1029 ps=1049.6
xm2 vin gate vout vout sky130_fd_pr__nfet_01v8_lvt w=1000 l=0.5 nf=100 ad=145 as=147.9 pd=1029 ps=1049.6
xm3 vin gate vout vout sky130_fd_pr__nfet_01v8_lvt w=1000 l=0.5 nf=100 ad=145 as=147.9 pd=1029 ps=1049.6

* deep n-well to substrate, about 90 um by 60 um around pass device and clamp
xdnw vss vout sky130_fd_pr__model__parasitic__diode_ps2dn area=5400 perim=300
.ends viel_pass
