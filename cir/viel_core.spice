* VIEL core
.subckt viel_core vin vaux vref en vout vss fb_div fb_amp
xenable en vin vaux vss ok en_a en_ab run_b viel_enable
xvinok vin vaux vss vref pgate en_a en_ab ok viel_vinok
xbias vaux vss en_a en_ab ibn pgate ngate viel_bias
xsoft vin vss vref refss ngate run_b viel_softstart
xamp vaux vss ibn refss fb_amp gate viel_erramp
xcbias vaux vin vss vref pgate ngate en_ab gate cgate viel_cbias
xpass vin cgate drain gate vout vss viel_pass
xclamp gate vout vss viel_clamp
xdischarge gate vout vss run_b viel_discharge
xdivider vout fb_div vss viel_divider
xoutcap vout vss viel_outcap
.ends viel_core
