* VIEL bias start-up on a VAUX ramp
.param ramp_us=10

* final-current window
* Corners and crossings give 2.76 to 5.73 uA. The window leaves 20 % below and
* 30 % above for mismatch, and a dead or stuck bias falls far outside it.
.param ib_low_ua=2.2 ib_high_ua=7.5

* VIN up first, VAUX and VREF ramp from zero
vin vin_source 0 {vdd}
rvin vin_source vin 0.5
vaux vaux_source 0 pwl(0 0 1u 0 {1u+ramp_us*1u} {vaux})
rvaux vaux_source vaux 1
vref vref_source 0 pwl(0 0 1u 0 {1u+ramp_us*1u} 0.6)
rref vref_source vref 10k
rload vout 0 24k
cload vout 0 10p

* bias with its amplifier and the rest of the regulator as load
xbias vaux 0 vaux 0 ibn_bias pgate ngate viel_bias
vmeas ibn ibn_bias 0
xamp vaux 0 ibn vref fb gate viel_erramp
* cascode gate where the cascode bias holds it: 0.2 V above the gate, at most 1.95 V
bcgate cgate 0 v = min(v(gate) + 0.2, 1.95)
xpass vin cgate drain gate vout 0 viel_pass
xclamp gate vout 0 viel_clamp
xdivider vout fb 0 viel_divider
xoutcap vout 0 viel_outcap

.csparam ramp_end={1u+ramp_us*1u}
.csparam ib_low_ua={ib_low_ua}
.csparam ib_high_ua={ib_high_ua}
.tran 10n {1u+ramp_us*1u+40u} 0 {ramp_us*2.5n+20n} uic

.control
set num_threads=1
save i(vmeas) vout

* keep failing values if the transient does not run
let settle = 999
let ib_ua = -1
run

* final bias current and output
let settle = 999
let ib_final = i(vmeas)[length(i(vmeas))-1]
let ib_ua = ib_final*1e6
let vout_final = v(vout)[length(v(vout))-1]

* last time outside 5 % after the ramp, only for a live bias and output
if (ib_ua ge ib_low_ua) and (ib_ua le ib_high_ua) and (vout_final ge 1.164) and (vout_final le 1.236)
  let outside = abs(i(vmeas) - ib_final) gt (0.05*ib_final)
  let late = time gt ramp_end
  let last = vecmax(time*outside*late)
  let settle = (last - ramp_end)*1e6
  if settle lt 0
    let settle = 0
  end
end

echo "settle_us = $&settle"
echo "ib_ua = $&ib_ua"
echo "vout_final_v = $&vout_final"
.endc
.end
