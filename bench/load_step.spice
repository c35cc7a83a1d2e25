* VIEL load step
.include cir/viel_core.spice
.include cir/viel.spice

* supplies, reference and load
.param cext=10p
vin vin_source 0 {vdd}
rvin vin_source vin 0.5
vaux vaux_source 0 {vaux}
rvaux vaux_source vaux 1
vref vref_source 0 0.6
rref vref_source vref 10k
* load current, drawn only once VOUT is above 0.9 V, as a powered circuit draws it
* An ideal sink from the first instant pulls VOUT below ground, where the off state's switches
* conduct and hold the pass device off.
iload loadset 0 pwl(0 50u 5u 50u 6u 10m 25u 10m 26u 50u)
rloadset loadset 0 1 noisy=0
bload vout 0 i = -v(loadset) * min(1, max(0, (v(vout) - 0.3) / 0.6))
cload vout 0 {cext}
xdut vin vaux vref vin vout 0 viel

.control
set num_threads=1

* take the operating point from 60 us of transient with every source at its start value
* The modes' latches and the soft start's slow ramp defeat the DC solver, whose own fallback
* stops after 10 us, halfway up the ramp.
optran 0 0 0 100n 60u 0
save vout
tran 5n 45u

* deviation from the level just before each edge
let dev_rise = -1
let dev_fall = -1
let before_rise = 0
meas tran before_rise find v(vout) at=5u
meas tran before_fall find v(vout) at=25u
let error_rise = abs(v(vout) - before_rise)
let error_fall = abs(v(vout) - before_fall)
meas tran dev_rise max error_rise from=5u to=25u
meas tran dev_fall max error_fall from=25u to=45u
let dev = 1000*max(dev_rise, dev_fall)

* a run that stopped early has not seen both edges settle, and an output outside 3 % of
* 1.2 V before the first edge is not regulating
let run_end = time[length(time)-1]
if dev_rise < 0 | dev_fall < 0 | run_end < 44.9u | before_rise < 1.164 | before_rise > 1.236
  let dev = 999
end
echo "dev_mv = $&dev"
let dev_rise_mv = 1000*dev_rise
let dev_fall_mv = 1000*dev_fall
echo "dev_rise_mv = $&dev_rise_mv"
echo "dev_fall_mv = $&dev_fall_mv"
.endc
.end
