VIEL model block: pass device with its clamp
.param pass_current=100u
.param vout_op=1.2
.csparam pass_current_a={pass_current}
.csparam vout_op_v={vout_op}

* held case: every terminal on its own source
vdrain vin 0 dc {vdd} ac 0
vgate gate 0 dc 1.6 ac 0
vsource vout 0 dc {vout_op} ac 0
xpass vin gate vout 0 viel_pass
xclamp gate vout 0 viel_clamp

* follower case: the output carries the pass current alone
vdrain_f vin_f 0 dc {vdd}
vgate_f gate_f 0 dc 1.6 ac 1
iload_f vout_f 0 {pass_current}
xpass_f vin_f gate_f vout_f 0 viel_pass
xclamp_f gate_f vout_f 0 viel_clamp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* move the follower's gate until its output sits at the operating point
let gate_v = 1.6
let step = 0
while step < 4
  op
  let gate_v = gate_v + vout_op_v - v(vout_f)
  alter vgate_f dc = gate_v
  let step = step + 1
end
op
let follower_error = abs(v(vout_f) - vout_op_v)
if follower_error > 1e-4
  echo "model_error = the follower misses the operating point by $&follower_error V"
  quit 1
end

* hold the gate there and check the current into the held output
alter vgate dc = gate_v
op
let current_error = abs(i(vsource)/pass_current_a - 1)
if current_error > 1e-2
  echo "model_error = the held output misses the pass current"
  quit 1
end
echo "gate_v = $&gate_v"

* admittance columns, one terminal driven at a time
alter @vgate[acmag] = 1
ac dec 5 1k 100meg
wrdata pass_drive_gate.txt i(vgate) i(vdrain) i(vsource)
alter @vgate[acmag] = 0
alter @vdrain[acmag] = 1
ac dec 5 1k 100meg
wrdata pass_drive_drain.txt i(vgate) i(vdrain) i(vsource)
alter @vdrain[acmag] = 0
alter @vsource[acmag] = 1
ac dec 5 1k 100meg
wrdata pass_drive_source.txt i(vgate) i(vdrain) i(vsource)

* noise referred to the gate
noise v(vout_f) vgate_f dec 10 10 10meg
setplot previous
wrdata pass_noise.txt inoise_spectrum

* drain current against gate voltage for the load step
let sweep_low = gate_v - 0.1
let sweep_high = gate_v + 0.5
dc vgate $&sweep_low $&sweep_high 20m
wrdata pass_sweep.txt i(vsource)
.endc
.end
