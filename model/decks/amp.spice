VIEL model block: error amplifier with its bias
.param gate_op=1.6

* held case: the gate on a source, the feedback input trimmed so that no current flows into it
* The reference input is held as well. Its source impedance enters the model on its own.
vaux vaux_source 0 {vaux}
rvaux vaux_source vaux 1
vref vref 0 dc 0.6 ac 0
xbias vaux 0 vaux 0 ibn pgate ngate viel_bias
xamp vaux 0 ibn vref inn gate viel_erramp
vgate gate 0 dc {gate_op} ac 0
bservo servo 0 v = 0.6 + 1e5*i(vgate)
lservo servo inn 1meg
cinject inn inject 1
vinject inject 0 dc 0 ac 0

* test currents into the first-stage output and the reference-side split node
iout1 0 xamp.out1 dc 0 ac 0
isplit 0 xamp.splitr dc 0 ac 0
idiode 0 xamp.diode dc 0 ac 0

* first-stage output shorted for signals when cshort is large; it carries no DC
vshort xamp.out1 short 0
cshort short 0 1e-18

* noise case: the gate free, the feedback input trimmed for the same gate voltage
vaux_n vaux_source_n 0 {vaux}
rvaux_n vaux_source_n vaux_n 1
vref_n vref_source_n 0 0.6
rref_n vref_source_n vref_n 10k noisy=0
xbias_n vaux_n 0 vaux_n 0 ibn_n pgate_n ngate_n viel_bias
xamp_n vaux_n 0 ibn_n vref_n inn_n gate_n viel_erramp
bservo_n servo_n 0 v = 0.6 + 100*(v(gate_n) - {gate_op})
lservo_n servo_n inn_n 1meg
cinject_n inn_n inject_n 1
vinject_n inject_n 0 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* check both operating points against the gate voltage
op
let gate_current = i(vgate)
let gate_error = v(gate_n) - v(gate)
echo "gate_current_a = $&gate_current"
echo "gate_error_v = $&gate_error"
let tail_v = v(xamp.tail)
let out1_v = v(xamp.out1)
let inn_v = v(inn)
echo "tail_v = $&tail_v"
echo "out1_v = $&out1_v"
echo "inn_v = $&inn_v"
if abs(gate_current) > 0.1u | abs(gate_error) > 1m
  echo "model_error = the amplifier cannot be trimmed to the gate voltage"
  quit 1
end

* first-stage output free: current into it, gate held
alter @iout1[acmag] = 1
ac dec 10 1k 100meg
wrdata amp_out1_free.txt v(xamp.out1) i(vgate) v(xamp.splitr) i(vref)
alter @iout1[acmag] = 0

* first-stage output free: gate driven, inputs held
alter @vgate[acmag] = 1
ac dec 10 1k 100meg
wrdata amp_gate_free.txt v(xamp.out1) v(xamp.splitr) i(vgate)
alter @vgate[acmag] = 0

* first-stage output free: feedback input driven, gate held
alter @vinject[acmag] = 1
ac dec 10 1k 100meg
wrdata amp_input_free.txt v(xamp.out1) v(xamp.splitr) i(vgate) i(vinject) v(inn)
alter @vinject[acmag] = 0

* mirror diode from a test current
alter @idiode[acmag] = 1
ac dec 1 1k 10k
wrdata amp_diode.txt v(xamp.diode)
alter @idiode[acmag] = 0

* first-stage output shorted: each drive again
alter cshort 1
alter @vinject[acmag] = 1
ac dec 10 1k 100meg
wrdata amp_input_short.txt i(vshort) v(xamp.splitr) i(vgate) i(vref)
alter @vinject[acmag] = 0
alter @vgate[acmag] = 1
ac dec 10 1k 100meg
wrdata amp_gate_short.txt i(vshort) v(xamp.splitr) i(vgate) i(vref)
alter @vgate[acmag] = 0
alter @isplit[acmag] = 1
ac dec 10 1k 100meg
wrdata amp_split_short.txt i(vshort) v(xamp.splitr) i(vgate) v(xamp.tail) i(vref)
alter @isplit[acmag] = 0
alter @vref[acmag] = 1
ac dec 10 1k 100meg
wrdata amp_reference_short.txt i(vshort) v(xamp.splitr) i(vgate) i(vref)
alter @vref[acmag] = 0

* noise referred to the feedback input
noise v(gate_n) vinject_n dec 20 10 10meg
setplot previous
wrdata amp_noise.txt inoise_spectrum
.endc
.end
