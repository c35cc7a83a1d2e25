VIEL enable cell alone on a slow EN ramp

* rails, with ok held high from VAUX
vin vin_source 0 {vdd}
rvin vin_source vin 0.5
vaux vaux_source 0 {vaux}
rvaux vaux_source vaux 1
rok vaux ok 1k

* EN up over 100 us from 10 us, held for 10 us, down over 100 us
ven en_source 0 pwl(0 0 10u 0 110u 1.8 120u 1.8 220u 0)
ren en_source en 1k

cen_a en_a 0 50f
cen_ab en_ab 0 50f
crun_b run_b 0 50f
xdut en vin vaux 0 ok en_a en_ab run_b viel_enable

.csparam half={vaux/2}
.tran 20n 230u 0 50n

.control
set num_threads=1
save v(en) v(run_b) i(vin) i(vaux)

* keep failing values unless the run reaches its end
let en_on_v = 999
let en_off_v = -999
let i_static_ua = 999
run

if vecmax(time) > 230u - 10n
  * EN where run_b first falls, then where it rises again
  let t_fall = -1
  meas tran t_fall when v(run_b)=half fall=1
  if t_fall > 0
    let en_fall = 999
    meas tran en_fall find v(en) at=$&t_fall
    let en_on_v = en_fall
    let t_rise = -1
    meas tran t_rise when v(run_b)=half rise=1 td=$&t_fall
    if t_rise > t_fall
      let en_rise = -999
      meas tran en_rise find v(en) at=$&t_rise
      let en_off_v = en_rise
    end
  end

  * VIN and VAUX together over the last 5 us of the hold
  let supply = -(i(vin) + i(vaux))
  let i_static = 999u
  meas tran i_static avg supply from=114u to=119u
  let i_static_ua = i_static * 1e6
end

echo "en_on_v = $&en_on_v"
echo "en_off_v = $&en_off_v"
echo "i_static_ua = $&i_static_ua"
.endc
.end
