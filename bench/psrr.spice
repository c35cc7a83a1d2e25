* VIEL input-rail rejection
.include cir/viel_core.spice
.include cir/viel.spice
.param iload=50u

* supplies, reference and load; ripple on VIN
vin vin_source 0 dc {vdd} ac 1
rvin vin_source vin 0.5
vaux vaux_source 0 {vaux}
rvaux vaux_source vaux 1
vref vref_source 0 0.6
rref vref_source vref 10k
* load current, drawn only once VOUT is above 0.9 V, as a powered circuit draws it
* An ideal sink from the first instant pulls VOUT below ground, where the off state's switches
* conduct and hold the pass device off.
iload loadset 0 {iload}
rloadset loadset 0 1 noisy=0
bload vout 0 i = -v(loadset) * min(1, max(0, (v(vout) - 0.3) / 0.6))
cload vout 0 10p
xdut vin vaux vref vin vout 0 viel

.control
set num_threads=1

* take the operating point from 60 us of transient with every source at its start value
* The modes' latches and the soft start's slow ramp defeat the DC solver, whose own fallback
* stops after 10 us, halfway up the ramp.
optran 0 0 0 100n 60u 0
save vin vout
ac dec 50 1k 100meg

* rejection from the VIN pin to the output
let rejection_db = -20*log10(mag(v(vout)/v(vin)))
let psrr_1m = -999
let psrr_min_db = -999
let psrr_10m = -999
meas ac psrr_1m find rejection_db at=1meg
meas ac psrr_10m find rejection_db at=10meg
meas ac psrr_min_db min rejection_db from=1k to=100meg
echo "psrr_1m_db = $&psrr_1m"
echo "psrr_10m_db = $&psrr_10m"
echo "psrr_worst_db = $&psrr_min_db"
.endc
.end
