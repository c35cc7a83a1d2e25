* Output of 1.2 V with a bias line 0.9 V below VAUX
.subckt viel vin vaux vref en vout vss
vout vout vss 1.2
xcore vaux vss viel_line
.ends viel

.subckt viel_line vaux vss
vdiode vaux ibn 0.9
rdiode ibn vss 1meg
.ends viel_line
