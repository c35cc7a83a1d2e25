* VIEL power-down in either supply order
.include cir/viel_core.spice
.include cir/viel.spice
.param aux_first=1

* both rails up in 10 us, then down in 10 us each, the second 20 us after the first
.param t_aux_down={aux_first == 1 ? 40u : 70u}
.param t_vin_down={aux_first == 1 ? 70u : 40u}

* supplies and reference; the reference follows VAUX
vin vin_source 0 pwl(0 0 10u {vdd} {t_vin_down} {vdd} {t_vin_down + 10u} 0)
rvin vin_source vin 0.5
vaux vaux_source 0 pwl(0 0 10u {vaux} {t_aux_down} {vaux} {t_aux_down + 10u} 0)
rvaux vaux_source vaux 1
vref vref_source 0 pwl(0 0 10u 0.6 {t_aux_down} 0.6 {t_aux_down + 10u} 0)
rref vref_source vref 10k
rload vout 0 24k
cload vout 0 10p
xdut vin vaux vref vin vout 0 viel

.control
set num_threads=1

* take the operating point from 60 us of transient with every source at its start value
* The modes' latches and the soft start's slow ramp defeat the DC solver, whose own fallback
* stops after 10 us, halfway up the ramp.
optran 0 0 0 100n 60u 0
save vout vin xdut.xcore.gate xdut.xcore.cgate xdut.xcore.drain
tran 10n 150u 0 20n

* worst gate-source voltage and output excursions once both rails were up
let vgs_max = 999
let vout_min = -999
let vout_vin_max = 999
let gate_vout_min = -999
let vout_up = -1
let gate_source = v(xdut.xcore.gate) - v(vout)
let above = v(vout) - v(vin)
meas tran vout_up find v(vout) at=35u
meas tran vgs_max max gate_source from=30u
meas tran vout_min min v(vout) from=30u
meas tran vout_vin_max max above from=30u
meas tran gate_vout_min min gate_source from=30u

* thin-oxide devices: the follower's and the cascode's gates to source and drain, from 30 us on
let thin_max = 999
let late = time ge 30u
let g = v(xdut.xcore.gate)
let cg = v(xdut.xcore.cgate)
let d = v(xdut.xcore.drain)
let follower = max(vecmax(abs(g - v(vout)) * late), vecmax(abs(g - d) * late))
let cascode = max(vecmax(abs(cg - d) * late), vecmax(abs(cg - v(vin)) * late))
let thin_max = max(follower, cascode)
let cgate_max = vecmax(cg)

* a regulator that never came up, or a run that stopped before both rails were down, fails
let run_end = time[length(time)-1]
if vout_up < 1.164 | vout_up > 1.236 | run_end < 149.9u
  let vgs_max = 999
  let vout_min = -999
  let vout_vin_max = 999
  let gate_vout_min = -999
  let thin_max = 999
  let cgate_max = 999
end
echo "vgs_max_v = $&vgs_max"
echo "vout_min_v = $&vout_min"
echo "vout_vin_max_v = $&vout_vin_max"
echo "gate_vout_min_v = $&gate_vout_min"
echo "thin_v_max = $&thin_max"
echo "cgate_max_v = $&cgate_max"
.endc
.end
