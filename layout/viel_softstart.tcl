# VIEL soft start layout

source layout/viel_draw.tcl

# sizes, as in cir/viel_softstart.spice
set mirror_w 2
set mirror_l 4
set sink_w 5
set sink_l 4
set reset_w 0.42
set reset_l 0.5
set switch_w 15
set switch_l 0.5
set switch_fingers 2
set ramp_w 27
set ramp_l 20
set reference_w 20
set reference_l 20
set reference_units 9

# drawing rules and output
# The cell lies under the output capacitor, whose bottom plate is metal 3, so the
# wiring stays on li, metal 1 and metal 2.
set strip 0.29
set ring 0.6
set well_gap 1.5
set clearance 1.0
set gds build/layout/viel_softstart.gds

# The thick-oxide marker reaches 0.185 um past the substrate ring, so the ring
# starts that far in and the marker starts at zero.
set marker 0.185

# Every point of a capacitor's diffusion must lie within 15 um of an n-tap contact (LU.3),
# so the ramp capacitor's 27 um leaves 0.7 um between the well's ring and its gate contacts.
set cap_clearance 0.7

load viel_softstart
select top cell
select clear

# generate the device cells
puts "viel_softstart: generating devices"
set nfet sky130_fd_pr__nfet_g5v0d10v5
set pfet sky130_fd_pr__pfet_g5v0d10v5
set cell(mirror) [draw::device $pfet w $mirror_w l $mirror_l nf 2 topc 1 botc 0 guard 0]
set cell(sink) [draw::device $nfet w $sink_w l $sink_l nf 1 topc 1 botc 0 guard 0]
set cell(reset) [draw::device $nfet w $reset_w l $reset_l nf 1 topc 0 botc 1 guard 0]
# The switch is drawn as two fingers of half its width, which keeps its diffusion
# within 15 um of the substrate ring (LU.2).
set cell(switch) [draw::device sky130_fd_pr__nfet_01v8 w [expr {double($switch_w) / $switch_fingers}] l $switch_l \
    nf $switch_fingers topc 1 botc 0 guard 0]
set cell(ramp) [draw::device $pfet w $ramp_w l $ramp_l nf 1 topc 0 botc 1 guard 0]
set cell(reference) [draw::device $pfet w $reference_w l $reference_l nf $reference_units topc 0 botc 1 guard 0]

# measure channels and gate contacts, which one-sided contacts move off the cell centre
foreach {kind layer} {mirror mvpmos sink mvnmos reset mvnmos switch nmos ramp mvpmos reference mvpmos} {
    set channel($kind) [draw::extent $cell($kind) $layer]
    set contact($kind) [draw::extent $cell($kind) polycont]
}
load viel_softstart

# widths of the generated devices
foreach {kind l nf} [list mirror $mirror_l 2 sink $sink_l 1 reset $reset_l 1 switch $switch_l $switch_fingers \
        ramp $ramp_l 1 reference $reference_l $reference_units] {
    set width($kind) [expr {$nf * $l + ($nf + 1) * $strip}]
}

# plan the columns: VIN well, ramp reset, switch, reference reset, current sink
# The capacitor row above sets the cell's width. The reference reset sits under the first
# reference unit and the ramp reset under the ramp capacitor, so both gates climb straight up.
set inside_left [expr {$marker + $ring}]
set inside_bottom [expr {$marker + $ring}]
set vin_well_left [expr {$inside_left + $well_gap}]
set vin_ring_left [expr {$vin_well_left + $ring}]
set mirror_x [expr {$vin_ring_left + $ring + $clearance + $width(mirror) / 2.0}]
set vin_ring_right [expr {$mirror_x + $width(mirror) / 2.0 + $clearance + $ring}]
set vin_well_right [expr {$vin_ring_right + $ring}]
set ramp_reset_x [expr {$vin_well_right + $clearance + $width(reset) / 2.0}]
set switch_x [expr {$ramp_reset_x + $width(reset) / 2.0 + 2.0 + $width(switch) / 2.0}]
set cap_ring_left [expr {$inside_left + $well_gap + $ring}]
set ramp_x [expr {$cap_ring_left + $ring + $clearance + $width(ramp) / 2.0}]
set reference_x [expr {$ramp_x + $width(ramp) / 2.0 + 0.6 + $width(reference) / 2.0}]
set reference_gates [lmap g [draw::gates $reference_l $reference_units] {expr {$reference_x + $g}}]
set reference_strips [lmap s [draw::strips $reference_l $reference_units] {expr {$reference_x + $s}}]
set half_gate [expr {$reference_l / 2.0 - 0.02}]
set reference_reset_x [expr {max($switch_x + 4.5, [lindex $reference_gates 0] - $half_gate + 0.7 + $strip)}]
set sink_x [expr {$reference_reset_x + $width(reset) / 2.0 + 1.5 + $width(sink) / 2.0}]

# source-drain strips of the small devices
lassign [draw::strips $mirror_l 2] mirror_pd mirror_vin mirror_ssg
lassign [draw::strips $reset_l 1] reset_left reset_right
lassign [draw::strips $switch_l $switch_fingers] switch_left switch_vref switch_right
lassign [draw::strips $sink_l 1] sink_left sink_right
set spine_x [expr {$ramp_reset_x + $reset_right}]
set vref_x [expr {$switch_x + $switch_vref}]
set refss_x [expr {$reference_reset_x + $reset_left}]
set refss_port_x [expr {$switch_x + $switch_right + 1.2}]
set ngate_port_x [expr {($refss_port_x + $refss_x) / 2.0}]
set vss_port_x [expr {$ramp_reset_x + $reset_left - 0.6}]

# place the VIN well with the mirror xmsd and xmso, sharing their source strip
puts "viel_softstart: drawing the mirror, the switches and the sink"
set vin_well_bottom [expr {$inside_bottom + $well_gap}]
set vin_ring_bottom [expr {$vin_well_bottom + $ring}]
set mirror_bottom [expr {$vin_ring_bottom + $ring + $clearance}]
set mirror_gate_y [draw::place_device $cell(mirror) $channel(mirror) $contact(mirror) $mirror_x $mirror_bottom]
set vin_ring_top [expr {$mirror_gate_y + 0.115 + 0.7 + $ring}]
set vin_well_top [expr {$vin_ring_top + $ring}]
draw::rect nwell $vin_well_left $vin_well_bottom [expr {$vin_ring_right + $ring}] $vin_well_top
draw::tap_ring $vin_ring_left $vin_ring_bottom $vin_ring_right $vin_ring_top $ring mvnsd mvnsc

# wire the mirror: pd strip up to the gate bar, vin strip down to the ring
set mirror_gates [lmap g [draw::gates $mirror_l 2] {expr {$mirror_x + $g}}]
set half_mirror [expr {$mirror_l / 2.0 - 0.02}]
draw::vwire m1 [expr {$mirror_x + $mirror_pd}] [expr {$mirror_bottom + $mirror_w - 0.1}] [expr {$mirror_gate_y + 0.115}] 0.23
draw::hwire m1 [expr {$mirror_x + $mirror_pd - 0.115}] [expr {[lindex $mirror_gates end] + $half_mirror}] $mirror_gate_y 0.23
draw::vwire m1 [expr {$mirror_x + $mirror_vin}] [expr {$vin_ring_bottom + $ring / 2.0}] [expr {$mirror_bottom + 0.1}] 0.23

# place the switches and the sink on one bottom line
set device_bottom [expr {$inside_bottom + 1.8}]
set reset_gate_y [draw::place_device $cell(reset) $channel(reset) $contact(reset) $ramp_reset_x $device_bottom]
draw::place_device $cell(reset) $channel(reset) $contact(reset) $reference_reset_x $device_bottom
set switch_gate_y [draw::place_device $cell(switch) $channel(switch) $contact(switch) $switch_x $device_bottom]
set sink_gate_y [draw::place_device $cell(sink) $channel(sink) $contact(sink) $sink_x $device_bottom]
set reset_middle [expr {$device_bottom + $reset_w / 2.0}]

# tie the sources of both resets and the sink to the ring
# The resets' gate contacts lie under them, so their source strips step aside first.
foreach {x side} [list [expr {$ramp_reset_x + $reset_left}] -1 [expr {$reference_reset_x + $reset_right}] 1] {
    set drop [expr {$x + $side * 0.6}]
    draw::hwire m1 [expr {min($x, $drop) - 0.115}] [expr {max($x, $drop) + 0.115}] $reset_middle 0.23
    draw::vwire m1 $drop [expr {$inside_bottom - $ring / 2.0}] [expr {$reset_middle + 0.115}] 0.23
}
draw::vwire m1 [expr {$sink_x + $sink_left}] [expr {$inside_bottom - $ring / 2.0}] [expr {$device_bottom + 0.1}] 0.23

# join both reset gates on run_b under the switch
draw::hwire m1 [expr {$ramp_reset_x - 0.2}] [expr {$reference_reset_x + 0.2}] $reset_gate_y 0.23

# join the switch's outer refss strips over its vref strip, then to the reference reset
set join_y [expr {$device_bottom + double($switch_w) / $switch_fingers / 2.0}]
draw::via 1 [expr {$switch_x + $switch_left}] $join_y
draw::via 1 [expr {$switch_x + $switch_right}] $join_y
draw::hwire m2 [expr {$switch_x + $switch_left - 0.13}] [expr {$switch_x + $switch_right + 0.13}] $join_y 0.3
draw::hwire m1 [expr {$switch_x + $switch_right - 0.115}] [expr {$refss_x + 0.115}] $reset_middle 0.23

# take ssg from the mirror's output strip onto the spine above the ramp reset
draw::via 1 [expr {$mirror_x + $mirror_ssg}] [expr {$mirror_bottom + $mirror_w / 2.0}]
draw::hwire m2 [expr {$mirror_x + $mirror_ssg - 0.13}] [expr {$spine_x + 0.13}] [expr {$mirror_bottom + $mirror_w / 2.0}] 0.3
draw::via 1 $spine_x [expr {$mirror_bottom + $mirror_w / 2.0}]
set switch_gates [draw::gates $switch_l $switch_fingers]
draw::hwire m1 $spine_x [expr {$switch_x + [lindex $switch_gates end] + $switch_l / 2.0 - 0.02}] $switch_gate_y 0.23

# join the sink's gate bar, then run ngate to it over the reference reset
draw::hwire m1 [expr {$sink_x - $sink_l / 2.0 + 0.02}] [expr {$sink_x + $sink_l / 2.0 - 0.02}] $sink_gate_y 0.23
set ngate_via_x [expr {$sink_x - $sink_l / 2.0 + 0.5}]
draw::via 1 $ngate_via_x $sink_gate_y
draw::hwire m2 [expr {$ngate_port_x - 0.15}] [expr {$ngate_via_x + 0.13}] $sink_gate_y 0.3
draw::vwire m2 $ngate_port_x 0 [expr {$sink_gate_y + 0.15}] 0.3

# run pd from the sink's drain over the switches to the mirror's gate bar
set pd_y [expr {max($vin_well_top, $sink_gate_y + 0.3) + 0.7}]
set pd_strip_x [expr {$sink_x + $sink_right}]
set pd_via_y [expr {$device_bottom + $sink_w - 0.6}]
draw::via 1 $pd_strip_x $pd_via_y
draw::vwire m2 $pd_strip_x [expr {$pd_via_y - 0.18}] [expr {$pd_y + 0.15}] 0.3
set pd_gate_x [lindex $mirror_gates 0]
draw::via 1 $pd_gate_x $mirror_gate_y
draw::vwire m2 $pd_gate_x [expr {$mirror_gate_y - 0.18}] [expr {$pd_y + 0.15}] 0.3
draw::hwire m2 [expr {$pd_gate_x - 0.15}] [expr {$pd_strip_x + 0.15}] $pd_y 0.3

# place the capacitors in one n-well on vss, gate contacts down towards the switches
puts "viel_softstart: drawing the capacitors"
set cap_well_bottom [expr {$switch_gate_y + 0.115 + 1.6}]
set cap_ring_bottom [expr {$cap_well_bottom + $ring}]
set cap_bottom [expr {$cap_ring_bottom + $ring + $cap_clearance + [lindex $channel(ramp) 1] - [lindex $contact(ramp) 1]}]
set cap_gate_y [draw::place_device $cell(ramp) $channel(ramp) $contact(ramp) $ramp_x $cap_bottom]
draw::place_device $cell(reference) $channel(reference) $contact(reference) $reference_x $cap_bottom
set cap_top [expr {$cap_bottom + max($ramp_w, $reference_w)}]
set cap_ring_top [expr {$cap_top + $cap_clearance + $ring}]
set cap_ring_right [expr {[lindex $reference_strips end] + $strip / 2.0 + $clearance + $ring}]
draw::rect nwell [expr {$cap_ring_left - $ring}] $cap_well_bottom [expr {$cap_ring_right + $ring}] [expr {$cap_ring_top + $ring}]
draw::tap_ring $cap_ring_left $cap_ring_bottom $cap_ring_right $cap_ring_top $ring mvnsd mvnsc

# add an n-tap bar over the shorter reference units, within reach of their middle
set bar_y [expr {$cap_bottom + $reference_w + $cap_clearance + $ring / 2.0}]
set bar_left [expr {[lindex $reference_strips 0] - $strip / 2.0}]
set bar_right [expr {$cap_ring_right - $ring}]
draw::rect mvnsd $bar_left [expr {$bar_y - $ring / 2.0}] $bar_right [expr {$bar_y + $ring / 2.0}]
draw::rect m1 $bar_left [expr {$bar_y - $ring / 2.0}] $bar_right [expr {$bar_y + $ring / 2.0}]
draw::rect li [expr {$bar_left + 0.22}] [expr {$bar_y - 0.085}] [expr {$bar_right - 0.22}] [expr {$bar_y + 0.085}]
foreach layer {mvnsc mcon} {
    draw::rect $layer [expr {$bar_left + 0.3}] [expr {$bar_y - 0.085}] [expr {$bar_right - 0.3}] [expr {$bar_y + 0.085}]
}

# tie every capacitor strip up to the well's ring
foreach x [concat [lmap s [draw::strips $ramp_l 1] {expr {$ramp_x + $s}}] $reference_strips] \
        top [concat [list [expr {$cap_bottom + $ramp_w}] [expr {$cap_bottom + $ramp_w}]] [lrepeat [llength $reference_strips] [expr {$cap_bottom + $reference_w}]]] {
    draw::vwire m1 $x [expr {$top - 0.1}] [expr {$cap_ring_top - $ring / 2.0}] 0.23
}

# join the gates: ssg across the ramp capacitor, refss across the reference units
set half_ramp [expr {$ramp_l / 2.0 - 0.02}]
draw::hwire m1 [expr {$ramp_x - $half_ramp}] [expr {$ramp_x + $half_ramp}] $cap_gate_y 0.23
draw::hwire m1 [expr {[lindex $reference_gates 0] - $half_gate}] [expr {[lindex $reference_gates end] + $half_gate}] $cap_gate_y 0.23

# climb from the switches to the gate bars, crossing the well's ring on metal 2
set turn_y [expr {$cap_well_bottom - 0.4}]
draw::vwire m1 $spine_x [expr {$device_bottom + 0.1}] [expr {$turn_y + 0.13}] 0.23
draw::vwire m1 $refss_x [expr {$device_bottom + 0.1}] [expr {$turn_y + 0.13}] 0.23
foreach x [list $spine_x $refss_x] {
    draw::via 1 $x $turn_y
    draw::vwire m2 $x [expr {$turn_y - 0.18}] [expr {$cap_gate_y + 0.18}] 0.3
    draw::via 1 $x $cap_gate_y
}

# draw the p-tap ring around the cell and tie the capacitor well to it
set ring_right [expr {$cap_ring_right + $ring + $well_gap + $ring}]
set ring_top [expr {$cap_ring_top + $ring + $well_gap + $ring}]
draw::tap_ring $marker $marker $ring_right $ring_top $ring mvpsd mvpsc
set bridge_count 6
for {set i 0} {$i < $bridge_count} {incr i} {
    set x [expr {$cap_ring_left + 2.0 + $i * ($cap_ring_right - $cap_ring_left - 4.0) / ($bridge_count - 1)}]
    draw::vwire m1 $x [expr {$cap_ring_top - $ring / 2.0}] [expr {$ring_top - $ring / 2.0}] 1.0
}

# bring the ports down to the bottom edge on metal 2
set ring_y [expr {$marker + $ring / 2.0}]
draw::via 1 $mirror_x [expr {$vin_ring_bottom + $ring / 2.0}]
draw::vwire m2 $mirror_x 0 [expr {$vin_ring_bottom + $ring / 2.0 + 0.18}] 0.3
draw::via 1 $vss_port_x $ring_y
draw::vwire m2 $vss_port_x 0 [expr {$ring_y + 0.18}] 0.3
draw::via 1 $vref_x [expr {$device_bottom + 0.4}]
draw::vwire m2 $vref_x 0 [expr {$device_bottom + 0.58}] 0.3
draw::via 1 $refss_port_x $reset_middle
draw::vwire m2 $refss_port_x 0 [expr {$reset_middle + 0.18}] 0.3
draw::via 1 $reference_reset_x $reset_gate_y
draw::vwire m2 $reference_reset_x 0 [expr {$reset_gate_y + 0.18}] 0.3

# label the ports
draw::ports [list \
    [list vin m2 $mirror_x 0.15] \
    [list vss m2 $vss_port_x 0.15] \
    [list vref m2 $vref_x 0.15] \
    [list refss m2 $refss_port_x 0.15] \
    [list ngate m2 $ngate_port_x 0.15] \
    [list run_b m2 $reference_reset_x 0.15]]

# write the GDS
draw::write viel_softstart $gds
quit -noprompt
