* VIEL output discharge
.subckt viel_discharge gate vout vss run_b

* while off, the gate is tied to VOUT and VOUT is pulled to VSS, so both fall together
* and no junction of the clamp or the pass device is forward-biased
* 1 kohm at VAUX = 2.97 V: 400 pF falls below 0.1 V in about 1 us, 1.2 mA at the start
xmdis vout run_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=4.6 ps=4.6
* 1 kohm: the gate's 40 pF follows VOUT within 0.1 us, and the amplifier's last 32 uA as its bias dies
* pulls the gate only 30 mV below VOUT
xmhold gate run_b vout vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=4.6 ps=4.6
.ends viel_discharge
