* VIEL soft start alone, reference ramp after run rises

* supplies and reference
vin vin_source 0 {vdd}
rvin vin_source vin 0.5
vaux vaux 0 {vaux}
vref vref_source 0 0.6
rref vref_source vref 10k

* bias as from the bias generator's unit
ibias vaux ngate 1u
xunit ngate ngate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=41 ps=41

* run_b held at VAUX, falling at 5 us
vrun run_source 0 pwl(0 {vaux} 5u {vaux} 5.1u 0)
rrun run_source run_b 1k

* amplifier's reference input
cin refss 0 1p
xdut vin 0 vref refss ngate run_b viel_softstart

.csparam run_half={vaux/2}

.control
set num_threads=1
save v(refss) v(run_b)

* failing values unless the transient reaches its end
let ramp = 999
let refss_final = -1
tran 10n 60u
if vecmax(time) > 60u - 10n
  let t_run = 999
  let t_ramp = 999
  meas tran t_run when v(run_b)=$&run_half fall=1
  * 98 % of VREF
  meas tran t_ramp when v(refss)=0.588 rise=1 from=5u
  if t_ramp < 999
    let ramp = (t_ramp - t_run)*1e6
  end
  let refss_final = v(refss)[length(time)-1]
end

echo "ramp_us = $&ramp"
echo "refss_final_v = $&refss_final"
.endc
.end
