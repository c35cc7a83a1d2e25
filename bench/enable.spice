* VIEL enable and output discharge
.include cir/viel_core.spice
.include cir/viel.spice
.param iload=50u
.param cext=200p

* both rails and the reference up from the start; EN rises at 20 us and falls at 70 us
.param t_on=20u
.param t_off=70u
.csparam t_on={t_on}
.csparam t_off={t_off}
vin vin_source 0 {vdd}
rvin vin_source vin 0.5
vaux vaux_source 0 {vaux}
rvaux vaux_source vaux 1
vref vref_source 0 0.6
rref vref_source vref 10k
ven en 0 pwl(0 0 {t_on} 0 {t_on + 100n} 1.8 {t_off} 1.8 {t_off + 100n} 0)

* resistive load, so that nothing pulls the output below ground once it is off
rload vout 0 {1.2/iload}
cload vout 0 {cext}
xdut vin vaux vref en vout 0 viel

.control
set num_threads=1

* take the operating point from 60 us of transient with every source at its start value
* The modes' latches and the soft start's slow ramp defeat the DC solver, whose own fallback
* stops after 10 us, halfway up the ramp.
optran 0 0 0 100n 60u 0
save vout vin en i(vin) i(vaux) xdut.xcore.gate xdut.xcore.cgate xdut.xcore.drain
tran 20n 130u 0 50n

* failing values unless the run reaches its end
let i_off = 999
let settle = 999
let vout_peak = 999
let discharge = 999
let gate_vout_min = -999
let thin_max = 999
let cgate_max = 999
let t_end = vecmax(time)
if t_end > 130u - 10n
  * supply current with EN low: before EN rises, and again once the output is discharged
  let supply = -(i(vin) + i(vaux))
  let i_before = 999
  let i_after = 999
  meas tran i_before avg supply from=10u to=20u
  meas tran i_after avg supply from=110u to=130u
  let i_off = max(i_before, i_after) * 1e6

  * settling within 2 % of the output just before EN falls
  let v_on = 0
  meas tran v_on find v(vout) at=69u
  let outside = abs(v(vout) - v_on) gt 0.02*v_on
  let during = (time ge t_on) * (time le t_off)
  let t_last_out = vecmax(time * outside * during)
  let settle = (t_last_out - t_on) * 1e6
  let vout_peak = vecmax(v(vout))

  * discharge: VOUT below 0.1 V after EN falls
  let t_low = 1
  meas tran t_low when v(vout)=0.1 fall=last
  let discharge = (t_low - t_off) * 1e6
  if v(vout)[length(time)-1] > 0.1
    let discharge = 999
  end

  * gate less VOUT once EN falls
  let gate_vout = v(xdut.xcore.gate) - v(vout)
  meas tran gate_vout_min min gate_vout from=$&t_off to=130u

  * thin-oxide devices: the follower's and the cascode's gates to source and drain
  * Both bodies sit on their own sources. The clamp's two diodes divide gate less VOUT between
  * them, and the soft start's switch has its gate between VSS and VIN with its channel at 0 to
  * 0.6 V, so neither can exceed what the follower's oxide sees. Their nets lie inside their
  * blocks, where the extracted macro names them differently from the schematic.
  let g = v(xdut.xcore.gate)
  let cg = v(xdut.xcore.cgate)
  let d = v(xdut.xcore.drain)
  let follower = max(vecmax(abs(g - v(vout))), vecmax(abs(g - d)))
  let cascode = max(vecmax(abs(cg - d)), vecmax(abs(cg - v(vin))))
  let thin_max = max(follower, cascode)
  let cgate_max = vecmax(cg)

  * an output that never came within 3 % of 1.2 V did not start, so nothing after EN is judged
  if v_on < 1.164 | v_on > 1.236
    let settle = 999
    let vout_peak = 999
    let discharge = 999
    let gate_vout_min = -999
    let thin_max = 999
    let cgate_max = 999
  end
end
echo "i_off_ua = $&i_off"
echo "cgate_max_v = $&cgate_max"
echo "settle_us = $&settle"
echo "vout_peak_v = $&vout_peak"
echo "discharge_us = $&discharge"
echo "gate_vout_min_v = $&gate_vout_min"
echo "thin_v_max = $&thin_max"
.endc
.end
