* VIEL output voltage against load
.include cir/viel_core.spice
.include cir/viel.spice

* supplies, reference and load
vin vin_source 0 {vdd}
rvin vin_source vin 0.5
vaux vaux_source 0 {vaux}
rvaux vaux_source vaux 1
vref vref_source 0 0.6
rref vref_source vref 10k
* load current, drawn only once VOUT is above 0.9 V, as a powered circuit draws it
* An ideal sink from the first instant pulls VOUT below ground, where the off state's switches
* conduct and hold the pass device off.
iload loadset 0 50u
rloadset loadset 0 1 noisy=0
bload vout 0 i = -v(loadset) * min(1, max(0, (v(vout) - 0.3) / 0.6))
cload vout 0 10p
xdut vin vaux vref vin vout 0 viel

* reltol 1e-4: from one load point to the next, the default 1e-3 would accept a solution
* up to about 1 mV off at 1.2 V
.option reltol=1e-4

.control
set num_threads=1

* take the operating point from 60 us of transient with every source at its start value
* The modes' latches and the soft start's slow ramp defeat the DC solver, whose own fallback
* stops after 10 us, halfway up the ramp.
optran 0 0 0 100n 60u 0
save vout vaux vin xdut.xcore.ibn xdut.xcore.drain xdut.xcore.gate xdut.xcore.cgate
* 21 points, 50 uA to 10 mA: the output moves smoothly with the load, and at each point
* ngspice falls back to gmin stepping, about half a second with the extracted
* 300-finger pass device
dc iload 50u 10m 0.4975m

* output extremes over the load range
let vout_min = -1
let vout_max = 99
meas dc vout_min min v(vout)
meas dc vout_max max v(vout)

* bias line, read as the amplifier's reference diode voltage, near zero when the bias is dead
* The macro is simulated flat from its extraction, where no device keeps its name, so the bias
* current itself cannot be probed.
let bias_vsg = -1
let diode_vsg = v(vaux) - v(xdut.xcore.ibn)
meas dc bias_vsg min diode_vsg

* headroom of the pass device's two transistors over the load range, and the cascode's gate
* above the pass device's gate; printed for the datasheet, no row reads them
let cascode_vds = -1
let follower_vds = -1
let lift_min = -1
let lift_max = -1
let across_cascode = v(vin) - v(xdut.xcore.drain)
let across_follower = v(xdut.xcore.drain) - v(vout)
let lift = v(xdut.xcore.cgate) - v(xdut.xcore.gate)
meas dc cascode_vds min across_cascode
meas dc follower_vds min across_follower
meas dc lift_min min lift
meas dc lift_max max lift
echo "cascode_vds_min_v = $&cascode_vds"
echo "follower_vds_min_v = $&follower_vds"
echo "cgate_lift_min_v = $&lift_min"
echo "cgate_lift_max_v = $&lift_max"
echo "vout_min_v = $&vout_min"
echo "vout_max_v = $&vout_max"
echo "bias_vsg_v = $&bias_vsg"
.endc
.end
