* VIEL output voltage against load
.include cir/viel.spice

* supplies, reference and load
vin vin_source 0 {vdd}
rvin vin_source vin 0.5
vaux vaux_source 0 {vaux}
rvaux vaux_source vaux 1
vref vref_source 0 0.6
rref vref_source vref 10k
iload vout 0 50u
cload vout 0 10p
xdut vin vaux vref vout 0 viel

* reltol 1e-4: from one load point to the next, the default 1e-3 would accept a solution
* up to about 1 mV off at 1.2 V
.option reltol=1e-4

.control
set num_threads=1
save vout @m.xdut.xcore.xbias.xm8.msky130_fd_pr__nfet_g5v0d10v5[id]
* 21 points, 50 uA to 10 mA: the output moves smoothly with the load, and at each point
* ngspice falls back to gmin stepping, about half a second with the extracted
* 300-finger pass device
dc iload 50u 10m 0.4975m

* output extremes over the load range
let vout_min = -1
let vout_max = 99
meas dc vout_min min v(vout)
meas dc vout_max max v(vout)

* bias output current, near zero when the bias is dead
let bias_ua = -1
let bias_current = 1e6*@m.xdut.xcore.xbias.xm8.msky130_fd_pr__nfet_g5v0d10v5[id]
meas dc bias_ua min bias_current
echo "vout_min_v = $&vout_min"
echo "vout_max_v = $&vout_max"
echo "bias_ua = $&bias_ua"
.endc
.end
