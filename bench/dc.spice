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
* 21 levels, 50 uA to 10 mA in steps of 0.4975 mA, each held 8 us with a 1 us ramp between them
iload loadset 0 pwl(
+ 0 50u 8.5u 50u 9.5u 547.5u 16.5u 547.5u 17.5u 1045u 24.5u 1045u 25.5u 1542.5u
+ 32.5u 1542.5u 33.5u 2040u 40.5u 2040u 41.5u 2537.5u 48.5u 2537.5u 49.5u 3035u 56.5u 3035u 57.5u 3532.5u
+ 64.5u 3532.5u 65.5u 4030u 72.5u 4030u 73.5u 4527.5u 80.5u 4527.5u 81.5u 5025u 88.5u 5025u 89.5u 5522.5u
+ 96.5u 5522.5u 97.5u 6020u 104.5u 6020u 105.5u 6517.5u 112.5u 6517.5u 113.5u 7015u 120.5u 7015u 121.5u 7512.5u
+ 128.5u 7512.5u 129.5u 8010u 136.5u 8010u 137.5u 8507.5u 144.5u 8507.5u 145.5u 9005u 152.5u 9005u 153.5u 9502.5u
+ 160.5u 9502.5u 161.5u 10000u)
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
* the load as a staircase of settled levels, not a dc sweep
* With the cascode's bias in the macro, the DC solver fails at every point of a sweep under
* signoff's compatibility mode, and each point took its own 60 us transient: 95 s a run at tt
* against 19 s for this staircase. Each level is read over the last 1.2 us of its 8 us, 6.5 us
* after its ramp ends. At tt the output at each level agrees with the sweep's points within
* 6 uV; the cascode gate's lift and the cascode's drain-source voltage still lag the sweep by up
* to 0.42 mV after the first step, in figures that no row reads.
tran 8u 168u 0 100n
let phase = time / 8e-6 - floor(time / 8e-6)
let unsettled = phase lt 0.85

* output extremes over the load range, each level read once settled
let vout_min = -1
let vout_max = 99
let vout_min = vecmin(v(vout) + 100 * unsettled)
let vout_max = vecmax(v(vout) - 100 * unsettled)

* bias line, read as the amplifier's reference diode voltage, near zero when the bias is dead
* The macro is simulated flat from its extraction, where no device keeps its name, so the bias
* current itself cannot be probed.
let bias_vsg = -1
let bias_vsg = vecmin(v(vaux) - v(xdut.xcore.ibn) + 100 * unsettled)

* headroom of the pass device's two transistors over the load range, and the cascode's gate
* above the pass device's gate; printed for the datasheet, no row reads them
let cascode_vds = -1
let follower_vds = -1
let lift_min = -1
let lift_max = -1
let cascode_vds = vecmin(v(vin) - v(xdut.xcore.drain) + 100 * unsettled)
let follower_vds = vecmin(v(xdut.xcore.drain) - v(vout) + 100 * unsettled)
let lift_min = vecmin(v(xdut.xcore.cgate) - v(xdut.xcore.gate) + 100 * unsettled)
let lift_max = vecmax(v(xdut.xcore.cgate) - v(xdut.xcore.gate) - 100 * unsettled)
echo "cascode_vds_min_v = $&cascode_vds"
echo "follower_vds_min_v = $&follower_vds"
echo "cgate_lift_min_v = $&lift_min"
echo "cgate_lift_max_v = $&lift_max"
echo "vout_min_v = $&vout_min"
echo "vout_max_v = $&vout_max"
echo "bias_vsg_v = $&bias_vsg"
.endc
.end
