VIEL discharge cell alone on 400 pF

* output and gate charged, run_b rises from 0 V at 1 us
cvout vout 0 400p
cgate gate 0 40p
vrun run_source 0 pwl(0 0 1u 0 1.1u {vaux})
rrun run_source run_b 1k
xdut gate vout 0 run_b viel_discharge

.ic v(vout)=1.2 v(gate)=1.7
.tran 5n 60u 0 20n uic

.control
set num_threads=1
save v(vout) v(gate)

* keep failing values unless the run reaches its end
let discharge_us = 999
let gate_vout_min_v = -999
run

if vecmax(time) > 60u - 10n
  * time from the start of the run_b edge until VOUT stays below 0.1 V
  let t_low = -1
  meas tran t_low when v(vout)=0.1 fall=last
  if (t_low > 1u) and (v(vout)[length(time)-1] < 0.1)
    let discharge_us = (t_low - 1u) * 1e6
  end

  * gate less VOUT once run_b rises
  let gate_vout = v(gate) - v(vout)
  meas tran gate_vout_min_v min gate_vout from=1u to=60u
end

echo "discharge_us = $&discharge_us"
echo "gate_vout_min_v = $&gate_vout_min_v"
.endc
.end
