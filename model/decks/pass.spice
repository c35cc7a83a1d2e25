VIEL model block: pass device with its cascode and clamp
.param pass_current=100u
.param vout_op=1.2
.csparam pass_current_a={pass_current}
.csparam vout_op_v={vout_op}

* held case: every terminal on its own source
vvin vin 0 dc {vdd} ac 0
vcgate cgate 0 dc 1.8 ac 0
vdrain drain 0 dc 1.5 ac 0
vgate gate 0 dc 1.6 ac 0
vsource vout 0 dc {vout_op} ac 0
xpass vin cgate drain gate vout 0 viel_pass
xclamp gate vout 0 viel_clamp

* cascode bias for the follower and sweep cases, from an enabled bias generator
vaux vaux_source 0 {vaux}
rvaux vaux_source vaux 1
vref vref_source 0 0.6
rref vref_source vref 10k
xbias vaux 0 vaux 0 ibn pgate ngate viel_bias
rbias vaux ibn 100k

* follower case: the output carries the pass current alone
vvin_f vin_f 0 dc {vdd}
vgate_f gate_f 0 dc 1.6 ac 1
xcbias_f vaux vin_f 0 vref pgate ngate 0 gate_f cgate_f viel_cbias
iload_f vout_f 0 {pass_current}
xpass_f vin_f cgate_f drain_f gate_f vout_f 0 viel_pass
xclamp_f gate_f vout_f 0 viel_clamp

* sweep case: the output held, the cascode's drain free
vvin_s vin_s 0 dc {vdd}
vgate_s gate_s 0 dc 1.6
xcbias_s vaux vin_s 0 vref pgate ngate 0 gate_s cgate_s viel_cbias
vsource_s vout_s 0 dc {vout_op}
xpass_s vin_s cgate_s drain_s gate_s vout_s 0 viel_pass
xclamp_s gate_s vout_s 0 viel_clamp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* move the follower's gate until its output sits at the operating point
let gate_v = 1.6
let drain_v = 0
let cgate_v = 0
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
let drain_v = v(drain_f)
let cgate_v = v(cgate_f)

* hold every terminal there and check the current into the held output
alter vgate dc = gate_v
alter vdrain dc = drain_v
alter vcgate dc = cgate_v
op
let current_error = abs(i(vsource)/pass_current_a - 1)
if current_error > 1e-2
  echo "model_error = the held output misses the pass current"
  quit 1
end
echo "gate_v = $&gate_v"
echo "drain_v = $&drain_v"
echo "cgate_v = $&cgate_v"

* admittance columns, one terminal driven at a time
alter @vgate[acmag] = 1
ac dec 5 1k 100meg
wrdata pass_drive_gate.txt i(vgate) i(vdrain) i(vsource) i(vvin) i(vcgate)
alter @vgate[acmag] = 0
alter @vdrain[acmag] = 1
ac dec 5 1k 100meg
wrdata pass_drive_drain.txt i(vgate) i(vdrain) i(vsource) i(vvin) i(vcgate)
alter @vdrain[acmag] = 0
alter @vsource[acmag] = 1
ac dec 5 1k 100meg
wrdata pass_drive_source.txt i(vgate) i(vdrain) i(vsource) i(vvin) i(vcgate)
alter @vsource[acmag] = 0
alter @vvin[acmag] = 1
ac dec 5 1k 100meg
wrdata pass_drive_vin.txt i(vgate) i(vdrain) i(vsource) i(vvin) i(vcgate)
alter @vvin[acmag] = 0
alter @vcgate[acmag] = 1
ac dec 5 1k 100meg
wrdata pass_drive_cgate.txt i(vgate) i(vdrain) i(vsource) i(vvin) i(vcgate)

* noise referred to the gate
noise v(vout_f) vgate_f dec 10 10 10meg
setplot previous
wrdata pass_noise.txt inoise_spectrum

* drain current against gate voltage for the load step
let sweep_low = gate_v - 0.1
let sweep_high = gate_v + 0.5
dc vgate_s $&sweep_low $&sweep_high 20m
wrdata pass_sweep.txt i(vsource_s)
.endc
.end
