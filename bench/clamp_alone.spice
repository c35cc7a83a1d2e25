VIEL clamp alone at the full pull-up current

* power-up with VAUX first: VIN is still at 0 V, so the output sits at 0 V
* VIN feeds nothing in this case, so the corner's {vdd} has no source here.
vaux vaux_source 0 {vaux}
rvaux vaux_source vaux 1
vhold vout 0 0

* largest pull-up of the error amplifier, fast and hot, forced from VAUX
ipullup vaux pullup 60u
vsense pullup gate 0
xclamp gate vout 0 viel_clamp

.control
set num_threads=1
save v(gate) v(vaux) i(vsense)

* keep a failing value unless the operating point exists
let vgs_pullup_v = 999
op

* accept only the full current into the clamp, below VAUX
* A real pull-up cannot lift the gate above VAUX, so a gate there means the
* clamp did not take the current.
if $#plots > 1
  if (abs(i(vsense) - 60u) < 0.1u) and (v(gate) < v(vaux))
    let vgs_pullup_v = v(gate)
  end
end

echo "vgs_pullup_v = $&vgs_pullup_v"
.endc
.end
