* VIEL cascode bias alone, level and following
.param vgate=1.75

* supplies and reference
vin vin_source 0 {vdd}
rvin vin_source vin 0.5
vaux vaux 0 {vaux}
vref vref_source 0 0.6
rref vref_source vref 10k

* bias as from the bias generator's unit, both mirror gates
ibias ngate 0 -1u
xunitn ngate ngate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=41 ps=41
ibiasp pgate 0 1u
xunitp pgate pgate vaux vaux sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=4 as=4 pd=17 ps=17

* pass device's gate: 0.3 V up in 0.5 us at 40 us, back at 80 us; EN falls at 120 us
vgate gate 0 pwl(0 {vgate - 0.3} 40u {vgate - 0.3} 40.5u {vgate} 80u {vgate} 80.5u {vgate - 0.3})
ven en_ab 0 pwl(0 0 120u 0 120.1u {vaux})
xdut vaux vin 0 vref pgate ngate en_ab gate cgate viel_cbias

.control
set num_threads=1
save v(gate) v(cgate) i(vaux)

* failing values unless the transient reaches its end
let shift = -1
let follow = 999
let hold = -1
let i_aux = 999
tran 20n 160u
if vecmax(time) > 160u - 20n
  let cg_shift = v(cgate) - v(gate)
  meas tran shift_end find cg_shift at=79.9u
  let shift = shift_end
  * following: from the gate's rise until cgate is within 30 mV, a tenth of the step, of its settled level
  let lag = abs(cg_shift - shift_end)
  meas tran t_in when lag=0.03 fall=last from=40u to=79.9u
  let follow = (t_in - 40u) * 1e6
  meas tran i_aux_end find i(vaux) at=79.9u
  let i_aux = -i_aux_end * 1e6
  let hold = v(cgate)[length(time)-1]
end

echo "shift_v = $&shift"
echo "follow_us = $&follow"
echo "i_aux_ua = $&i_aux"
echo "hold_v = $&hold"
.endc
.end
