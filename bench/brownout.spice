* VIEL brown-out ride-through
.include cir/viel_core.spice
.include cir/viel.spice
.param iload=10m

* both rails up; VIN dips to 1.3 V for 5 us at 30 us, with 1 us edges
.param t_dip=30u
.csparam t_dip={t_dip}
.csparam half={vaux/2}
vin vin_source 0 pwl(0 {vdd} {t_dip} {vdd} {t_dip + 1u} 1.3 {t_dip + 6u} 1.3 {t_dip + 7u} {vdd})
rvin vin_source vin 0.5
vaux vaux_source 0 {vaux}
rvaux vaux_source vaux 1
vref vref_source 0 0.6
rref vref_source vref 10k

* EN tied to VIN, the always-on use, and a resistive load
rload vout 0 {1.2/iload}
cload vout 0 10p
xdut vin vaux vref vin vout 0 viel

.control
set num_threads=1

* take the operating point from 60 us of transient with every source at its start value
* The modes' latches and the soft start's slow ramp defeat the DC solver, whose own fallback
* stops after 10 us, halfway up the ramp.
optran 0 0 0 100n 60u 0
save vout xdut.xcore.run_b
tran 20n 60u 0 50n

* largest deviation from the output just before the dip, and whether run fell
let dev = 999
let restarted = 1
let v_before = 0
let run_b_max = 999
meas tran v_before find v(vout) at=$&t_dip
meas tran run_b_max max v(xdut.xcore.run_b) from=$&t_dip to=60u
if v_before > 1.164 & v_before < 1.236
  let after = time ge t_dip
  let dev = vecmax(abs(v(vout) - v_before) * after) * 1e3
  let restarted = run_b_max gt half
end
echo "dev_mv = $&dev"
echo "restarted = $&restarted"
.endc
.end
