* VIEL EN toggled at 100 kHz under load
.include cir/viel_core.spice
.include cir/viel.spice

* both rails up; EN toggles at 100 kHz with 100 ns edges, ten periods
vin vin_source 0 {vdd}
rvin vin_source vin 0.5
vaux vaux_source 0 {vaux}
rvaux vaux_source vaux 1
vref vref_source 0 0.6
rref vref_source vref 10k
ven en 0 pulse(0 1.8 5u 100n 100n 4.9u 10u)

* a 120 ohm resistor: an ideal sink would pull VOUT below ground into the deep n-well's diode
rload vout 0 120
cload vout 0 200p
xdut vin vaux vref en vout 0 viel

.control
set num_threads=1

* take the operating point from 60 us of transient with every source at its start value
* The modes' latches and the soft start's slow ramp defeat the DC solver, whose own fallback
* stops after 10 us, halfway up the ramp.
optran 0 0 0 100n 60u 0
save vout xdut.xcore.gate
tran 20n 105u 0 50n

* largest gate-source voltage and lowest output over the run
let vgs_max = 999
let vout_min = -999
if vecmax(time) > 105u - 10n
  let vgs_max = vecmax(v(xdut.xcore.gate) - v(vout))
  let vout_min = vecmin(v(vout))
end
echo "vgs_max_v = $&vgs_max"
echo "vout_min_v = $&vout_min"
.endc
.end
