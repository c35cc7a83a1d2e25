VIEL clamp bench

* input rail
vsupply supply 0 {vdd}
rsupply supply vin 0.5

* operating case: output held at 1.2 V, gate driven
vhold vout 0 1.2
vdrive gate 0 1.8
vsense gate gate_clamp 0
* cascode gates where the cascode bias holds them: 0.2 V above the gate, at most 1.95 V
bcgate cgate 0 v = min(v(gate) + 0.2, 1.95)
xpass vin cgate drain gate vout 0 viel_pass
xclamp gate_clamp vout 0 viel_clamp

* power-up case: VAUX first, so input and output are still at 0 V
vhold_up vout_up 0 0
vin_up vin_up 0 0
ipullup 0 gate_up 60u
vsense_up gate_up gate_clamp_up 0
bcgate_up cgate_up 0 v = min(v(gate_up) + 0.2, 1.95)
xpass_up vin_up cgate_up drain_up gate_up vout_up 0 viel_pass
xclamp_up gate_clamp_up vout_up 0 viel_clamp

.control
set num_threads=1
save v(gate) i(vhold) i(vsense) v(gate_up) i(vsense_up)

* read the gate-source voltage at the full pull-up
let vgs_pullup_v = 999
op
if abs(i(vsense_up) - 60u) < 0.1u
  let vgs_pullup_v = v(gate_up)
end

* find the gate voltage for 10 mA into the output: 10 mV steps over the whole range, then
* 0.5 mV steps over 20 mV around the first find
* One sweep of 1 mV steps over the range took 167 s a run at tt with the extracted pass array
* and its cascode, and the row runs it for 30 mismatch samples.
let gate_coarse = -1
let gate_op = -1
dc vdrive 1.4 2.4 10m
meas dc gate_coarse find v(gate) when i(vhold)=10m
if gate_coarse > 0
  let fine_from = gate_coarse - 10m
  let fine_to = gate_coarse + 10m
  dc vdrive $&fine_from $&fine_to 0.5m
  meas dc gate_op find v(gate) when i(vhold)=10m
end

* hold the gate there and read the clamp current
let i_op_ua = 999
let vgs_op_v = 999
if gate_op > 0
  alter vdrive dc = gate_op
  op
  let i_out_ma = i(vhold) * 1e3
  if abs(i_out_ma - 10) < 0.01
    let i_op_ua = i(vsense) * 1e6
    let vgs_op_v = v(gate) - 1.2
  end
end

echo "vgs_op_v = $&vgs_op_v"
echo "i_op_ua = $&i_op_ua"
echo "vgs_pullup_v = $&vgs_pullup_v"
.endc
.end
