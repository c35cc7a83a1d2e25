* VIEL pass device intrinsic gain
.param iload=10m
.csparam iload_a={iload}
.csparam gate_top={vaux}

* input rail on the drain, source held at the output level
vsupply supply 0 dc {vdd} ac 0
rsupply supply vin 0.5
vgate gate 0 dc 1.2 ac 0
vhold vout 0 1.2
* cascode gate where the cascode bias holds it: 0.2 V above the gate, at most 1.95 V
bcgate cgate 0 v = min(v(gate) + 0.2, 1.95)
xdut vin cgate drain gate vout 0 viel_pass

.control
set num_threads=1
save v(vin) v(gate) i(vhold)
let gain = 0
set gain_text = 0

* find the gate voltage for the load current, at most VAUX
let gate_op = -1
dc vgate 1.2 $&gate_top 1m
meas dc gate_op find v(gate) when i(vhold)=$&iload_a
echo "gate measured at $&gate_op V"

* check the operating point before the small-signal runs
if gate_op > 1.2
  alter vgate dc = $&gate_op
  op
  let current_error = abs(i(vhold)/$&iload_a - 1)
  if current_error < 0.01

    * read gds with the gate still, then gm with the drain nearly still
    alter @vsupply[acmag] = 1
    ac lin 1 10 10
    let gds = real(i(vhold)/v(vin))
    let gds_us = gds*1e6
    set gds_text = "$&gds"
    echo "gds_us = $&gds_us"
    alter @vsupply[acmag] = 0
    alter @vgate[acmag] = 1
    ac lin 1 10 10
    let gm = real((i(vhold) - $gds_text*v(vin))/v(gate))
    let gm_ms = gm*1e3
    set gm_text = "$&gm"
    echo "gm_ms = $&gm_ms"
    if $gds_text > 0
      let ratio = $gm_text/$gds_text
      set gain_text = "$&ratio"
    end
  end
end

let vgs = gate_op - 1.2
echo "vgs_v = $&vgs"
echo "gain = $gain_text"
.endc
.end
