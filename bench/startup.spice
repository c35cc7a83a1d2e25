* VIEL start-up
.include cir/viel_core.spice
.include cir/viel.spice
.param aux_first=1
.param iload=50u

* ramp timing, the second rail starting 10 us after the first ends
.param t_ramp=10u
.param t_gap=10u
.param t_aux={aux_first == 1 ? 0 : t_ramp + t_gap}
.param t_vin={aux_first == 1 ? t_ramp + t_gap : 0}
.param t_later={2*t_ramp + t_gap}
.csparam t_later={t_later}
.csparam t_stop={t_later + 50u}

* supplies and reference; the reference follows VAUX
vin vin_source 0 pulse(0 {vdd} {t_vin} {t_ramp} {t_ramp} 1 2)
rvin vin_source vin 0.5
vaux vaux_source 0 pulse(0 {vaux} {t_aux} {t_ramp} {t_ramp} 1 2)
rvaux vaux_source vaux 1
vref vref_source 0 pulse(0 0.6 {t_aux} {t_ramp} {t_ramp} 1 2)
rref vref_source vref 10k

* resistive load, so nothing pulls the output below ground before start-up
rload vout 0 {1.2/iload}
cload vout 0 10p
xdut vin vaux vref vin vout 0 viel

.control
set num_threads=1

* take the operating point from 60 us of transient with every source at its start value
* The modes' latches and the soft start's slow ramp defeat the DC solver, whose own fallback
* stops after 10 us, halfway up the ramp.
optran 0 0 0 100n 60u 0
save vout vin xdut.xcore.gate xdut.xcore.cgate xdut.xcore.drain
tran 10n $&t_stop 0 20n

* find the last time outside 2 % of the final value after the later ramp
let n = length(v(vout))
let v_final = v(vout)[n-1]
let outside = abs(v(vout) - v_final) gt 0.02*v_final
let after = time ge t_later
let t_last_out = vecmax(time * outside * after)

* A run that stopped early, or a final output outside 3 % of 1.2 V (stuck at
* a rail, dead bias), fails both figures: the output may be settled, and a
* gate that never rose has not met the clamp.
let settle = 999
let vgs_max = 999
let vout_peak = 999
let gate_vout_min = -999
let vout_vin_max = 999
let thin_max = 999
let cgate_max = 999
let t_end = vecmax(time)
if t_end > t_stop - 10n & v_final > 1.164 & v_final < 1.236
  let vout_peak = vecmax(v(vout))
  let vgs_max = vecmax(v(xdut.xcore.gate) - v(vout))
  let gate_vout_min = vecmin(v(xdut.xcore.gate) - v(vout))
  let vout_vin_max = vecmax(v(vout) - v(vin))

  * thin-oxide devices: the follower's and the cascode's gates to source and drain
  let g = v(xdut.xcore.gate)
  let cg = v(xdut.xcore.cgate)
  let d = v(xdut.xcore.drain)
  let follower = max(vecmax(abs(g - v(vout))), vecmax(abs(g - d)))
  let cascode = max(vecmax(abs(cg - d)), vecmax(abs(cg - v(vin))))
  let thin_max = max(follower, cascode)
  let cgate_max = vecmax(cg)

  let settle = (t_last_out - t_later) * 1e6
  if settle < 0
    let settle = 0
  end
end
echo "settle_us = $&settle"
echo "vgs_max_v = $&vgs_max"
echo "vout_peak_v = $&vout_peak"
echo "vout_final_v = $&v_final"
echo "gate_vout_min_v = $&gate_vout_min"
echo "vout_vin_max_v = $&vout_vin_max"
echo "thin_v_max = $&thin_max"
echo "cgate_max_v = $&cgate_max"
.endc
.end
