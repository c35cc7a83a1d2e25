* VIEL quiescent current
.include cir/viel_core.spice
.include cir/viel.spice

* supplies and reference, both rails ramped together in 10 us
vin vin_source 0 pwl 0 0 10u {vdd}
rvin vin_source vin 0.5
vaux vaux_source 0 pwl 0 0 10u {vaux}
rvaux vaux_source vaux 1
vref vref_source 0 pwl 0 0 10u 0.6
rref vref_source vref 10k

* no external load, downstream wiring only
cload vout 0 10p
xdut vin vaux vref vin vout 0 viel

.control
set num_threads=1

* take the operating point from 60 us of transient with every source at its start value
* The modes' latches and the soft start's slow ramp defeat the DC solver, whose own fallback
* stops after 10 us, halfway up the ramp.
optran 0 0 0 100n 60u 0
save vout vin#branch vaux#branch
tran 10n 70u 0 20n

* average the rail currents and the output over the last 20 us
let i_vin = -1
let i_vaux = -1
let vout_mean = -1
let vout_pp = 1
meas tran i_vin avg i(vin) from=50u to=70u
meas tran i_vaux avg i(vaux) from=50u to=70u
meas tran vout_mean avg v(vout) from=50u to=70u
meas tran vout_pp pp v(vout) from=50u to=70u

* Current drawn from a rail is negative in its source. A run that stopped
* early or an output that is not regulated fails both figures, since a dead
* regulator also draws little.
let iq = 999
let ripple = 999
let t_end = vecmax(time)
if t_end > 69.99u & vout_mean > 1.164 & vout_mean < 1.236
  let iq = -(i_vin + i_vaux) * 1e6
  let ripple = vout_pp * 1e3
end
echo "iq_ua = $&iq"
echo "ripple_mv = $&ripple"
echo "vout_v = $&vout_mean"
.endc
.end
