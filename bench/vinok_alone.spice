VIEL VIN-present detector alone

* VIN ramps from 0.8 V to the corner's rail and back, 200 us each way
.param t_up=20u
.param t_ramp=200u
.param t_flat=20u
.csparam t_up={t_up}
.csparam t_top={t_up + t_ramp}
.csparam half={vaux/2}
vin vin_source 0 pwl(0 0.8 {t_up} 0.8 {t_up + t_ramp} {vdd} {t_up + t_ramp + t_flat} {vdd} {t_up + 2*t_ramp + t_flat} 0.8)
rvin vin_source vin 0.5
vaux vaux_source 0 {vaux}
rvaux vaux_source vaux 1
vref vref_source 0 0.6
rref vref_source vref 10k

* bias gate from a diode-connected pmos on 1 uA, as the bias generator's mirror sets it
xmbias pgate pgate vaux vaux sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
ibias pgate 0 1u

* enable asserted, light load on ok
ren_a vaux en_a 1k
ren_ab en_ab 0 1k
cok ok 0 20f
xdut vin vaux 0 vref pgate en_a en_ab ok viel_vinok

.control
set num_threads=1
save vin ok
tran 50n 480u 0 100n

* VIN where ok first rises, once the ramp has begun, and where it then falls
let rise = 999
let fall = -999
let t_rise = 0
let t_fall = 0
meas tran t_rise when v(ok)=$&half rise=1
if t_rise > t_up
  meas tran rise_at find v(vin) at=$&t_rise
  let rise = rise_at
  meas tran t_fall when v(ok)=$&half fall=1 from=$&t_rise
  if t_fall > t_top
    meas tran fall_at find v(vin) at=$&t_fall
    let fall = fall_at
  end
end
echo "rise_v = $&rise"
echo "fall_v = $&fall"
.endc
.end
