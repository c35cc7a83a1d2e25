* Output of 1.2 V with the bias line at VAUX, as with a dead bias
.subckt viel vin vaux vref en vout vss
vout vout vss 1.2
xcore vaux vss viel_line
.ends viel

.subckt viel_line vaux vss
rdiode vaux ibn 1meg
.ends viel_line
