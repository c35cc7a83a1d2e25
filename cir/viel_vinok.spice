* VIEL VIN-present detector
.subckt viel_vinok vin vaux vss vref pgate en_a en_ab ok

* divider of 32 units of 56 kohm, 1 uA at VIN = 1.8 V, switched off with EN
* From VIN: 14 upper units, 4 hysteresis units, the tap, 14 lower units. The comparator turns
* on at 0.6 V x 32/14 = 1.371 V and, with the hysteresis units shorted, off at 0.6 V x 28/14
* = 1.2 V: below the 1.50 V ceiling and inside 1.0 to 1.25 V with room for the ratio and
* offset, and below the 1.3 V brown-out that the pass device rides through. Off at 1.2 V, where
* the regulator has lost its headroom, the loop has no time to drive the pass device's gate, and
* the cascode's gate with it, far up before the detector switches it off (with the off point at
* 1.114 V the cascode's gate reached 2.0 V in power-down at ss_cold).
xr1 vin u1 vss sky130_fd_pr__res_high_po w=0.35 l=57 $ w = 0.35 um, l = 57 um: 56 kohm in 0.35 x 57 um, one unit
xr2 u1 u2 vss sky130_fd_pr__res_high_po w=0.35 l=57
xr3 u2 u3 vss sky130_fd_pr__res_high_po w=0.35 l=57
xr4 u3 u4 vss sky130_fd_pr__res_high_po w=0.35 l=57
xr5 u4 u5 vss sky130_fd_pr__res_high_po w=0.35 l=57
xr6 u5 u6 vss sky130_fd_pr__res_high_po w=0.35 l=57
xr7 u6 u7 vss sky130_fd_pr__res_high_po w=0.35 l=57
xr8 u7 u8 vss sky130_fd_pr__res_high_po w=0.35 l=57
xr9 u8 u9 vss sky130_fd_pr__res_high_po w=0.35 l=57
xr10 u9 u10 vss sky130_fd_pr__res_high_po w=0.35 l=57
xr11 u10 u11 vss sky130_fd_pr__res_high_po w=0.35 l=57
xr12 u11 u12 vss sky130_fd_pr__res_high_po w=0.35 l=57
xr13 u12 u13 vss sky130_fd_pr__res_high_po w=0.35 l=57
xr14 u13 hys vss sky130_fd_pr__res_high_po w=0.35 l=57
xr15 hys h1 vss sky130_fd_pr__res_high_po w=0.35 l=57
xr16 h1 h2 vss sky130_fd_pr__res_high_po w=0.35 l=57
xr17 h2 h3 vss sky130_fd_pr__res_high_po w=0.35 l=57
xr18 h3 vdiv vss sky130_fd_pr__res_high_po w=0.35 l=57
xr19 vdiv l1 vss sky130_fd_pr__res_high_po w=0.35 l=57
xr20 l1 l2 vss sky130_fd_pr__res_high_po w=0.35 l=57
xr21 l2 l3 vss sky130_fd_pr__res_high_po w=0.35 l=57
xr22 l3 l4 vss sky130_fd_pr__res_high_po w=0.35 l=57
xr23 l4 l5 vss sky130_fd_pr__res_high_po w=0.35 l=57
xr24 l5 l6 vss sky130_fd_pr__res_high_po w=0.35 l=57
xr25 l6 l7 vss sky130_fd_pr__res_high_po w=0.35 l=57
xr26 l7 l8 vss sky130_fd_pr__res_high_po w=0.35 l=57
xr27 l8 l9 vss sky130_fd_pr__res_high_po w=0.35 l=57
xr28 l9 l10 vss sky130_fd_pr__res_high_po w=0.35 l=57
xr29 l10 l11 vss sky130_fd_pr__res_high_po w=0.35 l=57
xr30 l11 l12 vss sky130_fd_pr__res_high_po w=0.35 l=57
xr31 l12 l13 vss sky130_fd_pr__res_high_po w=0.35 l=57
xr32 l13 bot vss sky130_fd_pr__res_high_po w=0.35 l=57
xmsw bot en_a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6 $ 1 kohm, 0.1 % of the lower half
xmhy hys ok vdiv vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6 $ shorts the hysteresis units once VIN is present

* comparator on VAUX, a quarter of the bias unit in each stage
* The tail and the load copy pgate at W/L a quarter of the bias generator's mirror (0.25 uA at tt).
xmt tail pgate vaux vaux sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS pair: inputs near 0.6 V; 8 um2 a side for about 3 mV of offset, 0.5 % of the threshold
xmp1 d1 vref tail vaux sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2 d2 vdiv tail vaux sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn1 d1 d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror, long for its match
xmn2 d2 d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* second stage: d2 falls when the divided VIN rises above VREF, and cmp rises
xmn3 cmp d2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the mirror, so that cmp sits mid-rail at balance
xmp3 cmp pgate vaux vaux sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmoff cmp en_ab vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.46 ps=1.46 $ holds cmp low while off, when the bias is held

* two inverters on VAUX square up the slow comparator output
xmo1p okb cmp vaux vaux sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.13 as=0.13 pd=1.46 ps=1.46 $ long, to limit the current while cmp crosses
xmo1n okb cmp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.13 as=0.13 pd=1.46 ps=1.46
xmo2p ok okb vaux vaux sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
xmo2n ok okb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6
.ends viel_vinok
