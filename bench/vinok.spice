* VIEL VIN-present detector
.include cir/viel_core.spice
.include cir/viel.spice

* VAUX, the reference and EN up; VIN ramps from 0.9 V to the corner's rail and back in 100 us each
.param t_up=20u
.param t_ramp=100u
.csparam t_up={t_up}
.csparam t_ramp={t_ramp}
.csparam half={vaux/2}
vin vin_source 0 pwl(0 0.9 {t_up} 0.9 {t_up + t_ramp} {vdd} {t_up + t_ramp + 20u} {vdd} {t_up + 2*t_ramp + 20u} 0.9)
rvin vin_source vin 0.5
vaux vaux_source 0 {vaux}
rvaux vaux_source vaux 1
vref vref_source 0 0.6
rref vref_source vref 10k
ven en_source 0 1.8
ren en_source en 1k
rload vout 0 24k
cload vout 0 10p
xdut vin vaux vref en vout 0 viel

.control
set num_threads=1

* take the operating point from 60 us of transient with every source at its start value
* The modes' latches and the soft start's slow ramp defeat the DC solver, whose own fallback
* stops after 10 us, halfway up the ramp.
optran 0 0 0 100n 60u 0
save vin xdut.xcore.run_b
tran 50n 260u 0 100n

* VIN where run rises (run_b falls) on the way up, and where it falls on the way down
let rise = 999
let fall = -999
let t_rise = 0
let t_fall = 0
meas tran t_rise when v(xdut.xcore.run_b)=$&half fall=1
meas tran t_fall when v(xdut.xcore.run_b)=$&half rise=1 from=$&t_up
let t_top = t_up + t_ramp
if t_rise > t_up & t_rise < t_top
  meas tran rise_at find v(vin) at=$&t_rise
  let rise = rise_at
end
if t_fall > t_top
  meas tran fall_at find v(vin) at=$&t_fall
  let fall = fall_at
end
echo "rise_v = $&rise"
echo "fall_v = $&fall"
.endc
.end
