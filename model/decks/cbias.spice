VIEL model block: cascode bias and the reference input's source
.param gate_op=1.6

* rails and the bias generator, enabled
vvin vin 0 dc {vdd} ac 0
vaux vaux_source 0 {vaux}
rvaux vaux_source vaux 1
vref vref_source 0 0.6
rref vref_source vref 10k
xbias vaux 0 vaux 0 ibn pgate ngate viel_bias
* the amplifier's reference diode, as a load on the bias output
rbias vaux ibn 100k

* cascode bias: its output free, and held at the same level
* The free copy has a reference input of its own, since its floor device would couple VIN
* onto VREF a second time.
vgate gate 0 dc {gate_op} ac 0
vcgate cgate 0 dc 1.8 ac 0
xcbias vaux vin 0 vref pgate ngate 0 gate cgate viel_cbias
rref_f vref_source vref_f 10k
xcbias_f vaux vin 0 vref_f pgate ngate 0 gate cgate_f viel_cbias

* soft start running, the reference input held at VREF behind the bench's 10 kohm
vrefss refss 0 dc 0.6 ac 0
xsoft vin 0 vref refss ngate 0 viel_softstart

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* hold the cascode bias's output where it settles on its own
let cgate_v = 0
let cgate_error = 0
op
let cgate_v = v(cgate_f)
alter vcgate dc = cgate_v
op
let cgate_error = abs(i(vcgate))
echo "cgate_v = $&cgate_v"
echo "cgate_current_a = $&cgate_error"
if cgate_error > 10n
  echo "model_error = the held cascode gate draws current"
  quit 1
end

* cascode bias admittances, one terminal driven at a time
alter @vcgate[acmag] = 1
ac dec 10 1k 100meg
wrdata cbias_drive_cgate.txt i(vcgate) i(vgate)
alter @vcgate[acmag] = 0
alter @vgate[acmag] = 1
ac dec 10 1k 100meg
wrdata cbias_drive_gate.txt i(vcgate) i(vgate)
alter @vgate[acmag] = 0
alter @vvin[acmag] = 1
ac dec 10 1k 100meg
wrdata cbias_drive_vin.txt i(vcgate) i(vgate)
wrdata reference_drive_vin.txt i(vrefss)
alter @vvin[acmag] = 0

* reference input's source admittance
alter @vrefss[acmag] = 1
ac dec 10 1k 100meg
wrdata reference_drive.txt i(vrefss)
.endc
.end
