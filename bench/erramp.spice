VIEL error amplifier open-loop gain
.include cir/viel_pass.spice

* supplies
vin vin_source 0 {vdd}
rvin vin_source vin 0.5
vaux vaux_source 0 {vaux}
rvaux vaux_source vaux 1

* bias sink, as the bias block gives it
ibias ibn 0 4u

* reference input
vref vref_source 0 0.6
rref vref_source inp 10k

* amplifier driving the pass device's gate, the pass device sourcing 10 mA into 1.2 V
xdut vaux 0 ibn inp inn out viel_erramp
* cascode gate where the cascode bias holds it: 0.2 V above the gate, at most 1.95 V
bcgate cgate 0 v = min(v(out) + 0.2, 1.95)
xpass vin cgate drain out vsource 0 viel_pass
vsource vsource 0 1.2

* DC servo: the feedback input rises 1 V for every 10 mA above the target, through an inductor
* that opens the loop for the AC run, where the capacitor injects the test signal instead
bservo servo 0 v = 0.6 + 100*(i(vsource) - 10m)
lservo servo inn 1meg
cinject inn inject 1
vinject inject 0 dc 0 ac 1

.control
set num_threads=1
save out inp inn vsource#branch

* find the operating point and check that the pass device carries 10 mA
let gain_db = -999
let gate_v = -1
let i_pass_ma = -1
op
if length(v(out)) > 0
  let gate_v = v(out)
  let i_pass_ma = i(vsource) * 1e3
end

* read the open-loop gain from the pair's differential input to the gate
if abs(i_pass_ma - 10) < 0.1
  ac dec 10 0.1 10
  let gain = mag(v(out) / (v(inp) - v(inn)))
  let gain_db = 20 * log10(gain[0])
end

echo "gate_v = $&gate_v"
echo "i_pass_ma = $&i_pass_ma"
echo "gain_db = $&gain_db"
.endc
.end
