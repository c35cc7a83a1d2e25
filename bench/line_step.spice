* VIEL line step
.include cir/viel_core.spice
.include cir/viel.spice
.param iload=50u

* step levels inside the input range: 1.70 to 1.90 V at 1.8 V, up from the low end, down from the high end
.param vin_first = {vdd < 1.7 ? vdd : (vdd > 1.9 ? vdd : vdd - 0.1)}
.param vin_second = {vdd > 1.9 ? vin_first - 0.2 : vin_first + 0.2}

* supplies, reference and load
vin vin_source 0 pwl(0 {vin_first} 5u {vin_first} 7u {vin_second} 25u {vin_second} 27u {vin_first})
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
save vout vin
tran 5n 45u

* deviation from the level just before each edge
let dev_first = -1
let dev_second = -1
let before_first = 0
meas tran before_first find v(vout) at=5u
meas tran before_second find v(vout) at=25u
let error_first = abs(v(vout) - before_first)
let error_second = abs(v(vout) - before_second)
meas tran dev_first max error_first from=5u to=25u
meas tran dev_second max error_second from=25u to=45u
meas tran vin_low min v(vin)
meas tran vin_high max v(vin)
let dev = 1000*max(dev_first, dev_second)

* a run that stopped early has not seen both edges settle, and an output outside 3 % of
* 1.2 V before the first edge is not regulating
let run_end = time[length(time)-1]
if dev_first < 0 | dev_second < 0 | run_end < 44.9u | before_first < 1.164 | before_first > 1.236
  let dev = 999
end
echo "dev_mv = $&dev"
echo "vin_low_v = $&vin_low"
echo "vin_high_v = $&vin_high"
.endc
.end
