# VIEL core layout
source layout/viel_draw.tcl

# Straps on metal 5 carry the 30 mA of a shorted output. The kit's technology LEF gives metal 5
# 10.17 mA/um at 90 C; Black's law with 0.9 eV takes that to 3.3 mA/um at 105 C, so 10 um wide.
set strap 10.0
set gap 6.0
set row_y [expr {$strap + 2.0}]
set lane 2.5
set gds build/layout/viel_core.gds

# read the drawn blocks
puts "viel_core: reading the blocks"
foreach cell {viel_bias viel_erramp viel_pass viel_clamp viel_divider viel_outcap viel_enable viel_vinok viel_softstart viel_discharge viel_cbias} {
    gds read build/layout/$cell.gds
}
set bias [draw::outline viel_bias {vaux vss en_a en_ab ibn pgate ngate}]
set amp [draw::outline viel_erramp {vaux vss ibn inp inn out}]
set pass [draw::outline viel_pass {vin cgate drain gate vout vss}]
set clamp [draw::outline viel_clamp {gate vout vss}]
set divider [draw::outline viel_divider {vout fb vss}]
set outcap [draw::outline viel_outcap {vout vss}]
set enable [draw::outline viel_enable {en vin vaux vss ok en_a en_ab run_b}]
set vinok [draw::outline viel_vinok {vin vaux vss vref pgate en_a en_ab ok}]
set softstart [draw::outline viel_softstart {vin vss vref refss ngate run_b}]
set discharge [draw::outline viel_discharge {gate vout vss run_b}]
set cbias [draw::outline viel_cbias {vaux vin vss vref pgate ngate en_ab gate cgate}]
load viel_core
select top cell
select clear

# place a block by the lower left corner of its box, optionally flipped top to bottom
# Returns the block's ports in the core's coordinates.
proc place_block {cell outline x y {flip 0}} {
    lassign [dict get $outline box] x0 y0 x1 y1
    set dx [expr {$x - $x0}]
    if {$flip} {
        set dy [expr {$y + $y1}]
        getcell $cell v child 0 0 parent [format %.3fum $dx] [format %.3fum $dy]
    } else {
        set dy [expr {$y - $y0}]
        getcell $cell child 0 0 parent [format %.3fum $dx] [format %.3fum $dy]
    }
    set found [dict create left $x bottom $y right [expr {$x + $x1 - $x0}] top [expr {$y + $y1 - $y0}]]
    dict for {name point} $outline {
        if {$name eq "box"} continue
        lassign $point px py
        set py [expr {$flip ? $dy - $py : $dy + $py}]
        dict set found $name [list [expr {$dx + $px}] $py]
    }
    return $found
}

# drop a via stack and pad the metals between its cuts to their minimum area
proc stack {levels x y} {
    draw::via $levels $x $y
    foreach level [lrange $levels 1 end] {
        draw::rect m$level [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
}

# place the divider and the bias side by side at the left
puts "viel_core: placing the blocks"
set divider_at [place_block viel_divider $divider 0 $row_y]
set bias_x [expr {[dict get $divider_at right] + $gap}]
set bias_at [place_block viel_bias $bias $bias_x $row_y]
set column_right [dict get $bias_at right]

# place the amplifier beside them, with six lanes between for the quiet nets
set amp_x [expr {$column_right + 18.0}]
set amp_at [place_block viel_erramp $amp $amp_x $row_y]

# place the pass device beside the amplifier's gate, flipped so that VIN lies at the bottom
# edge, under the cascode, and VOUT faces the output capacitor
# It stands on the bottom edge, under the input strap, because with the cascode it is taller
# than the row.
set pass_x [expr {[dict get $amp_at right] + 2 * $gap}]
set pass_at [place_block viel_pass $pass $pass_x 0 1]

# place the clamp and the discharge above the amplifier's right end, over a ground rail and
# the output's via stacks
set clamp_rail [expr {[dict get $amp_at top] + 2.0}]
set clamp_vout [expr {$clamp_rail + 1.0}]
set clamp_x [expr {[dict get $amp_at right] - 20.0}]
set clamp_at [place_block viel_clamp $clamp $clamp_x [expr {$clamp_vout + 1.5}]]

# place the output capacitor over the whole row, clear of the pass device's output vias
# The pass device's top edge runs on beneath the capacitor's straps, which carry no plate.
set core_top [expr {max([dict get $divider_at top], [dict get $bias_at top], [dict get $amp_at top])}]
set outcap_y [expr {max($core_top + 2 * $gap, [lindex [dict get $pass_at vout] 1] + 1.5)}]
set outcap_y [expr {round($outcap_y * 200) / 200.0}]
set outcap_at [place_block viel_outcap $outcap 0 $outcap_y]
set right_edge [expr {max([dict get $pass_at right], [dict get $outcap_at right]) + 1.0}]

# gate: across on metal 2 to a metal 3 riser in the gap, which climbs past the cascode to the
# pass device's gate trunk, the clamp and the capacitor's lower edge
puts "viel_core: wiring the gate"
lassign [dict get $amp_at out] gate_x gate_y
lassign [dict get $pass_at gate] trunk_x trunk_y
set riser [expr {$gate_x + $gap}]
set riser_turn [expr {$outcap_y - 3.0}]
draw::hwire m2 [expr {$gate_x - 0.15}] [expr {$riser + 0.5}] $gate_y 1.0
lassign [dict get $clamp_at gate] clamp_gate_x clamp_gate_y
set clamp_land [expr {$clamp_gate_y + 2.0}]
draw::via 2 $riser $gate_y
draw::vwire m3 $riser $gate_y [expr {$riser_turn + 0.5}] 1.0
draw::via 2 $riser $riser_turn
draw::via 2 $riser $trunk_y
draw::hwire m2 [expr {$riser - 0.5}] [expr {$trunk_x + 0.2}] $trunk_y 1.0
draw::via 1 $trunk_x $trunk_y
draw::hwire m3 [expr {$riser + 0.5}] [expr {$clamp_gate_x - 0.5}] $clamp_land 1.0
draw::via 2 $clamp_gate_x $clamp_land
draw::vwire m2 $clamp_gate_x [expr {$clamp_gate_y - 0.15}] $clamp_land 0.5

# cascode gate: from its trunk on metal 2 to a metal 3 riser beside the gate's, up to the
# capacitor's lower edge
lassign [dict get $pass_at cgate] cascode_x cascode_y
set cgate_riser [expr {$riser + 3.0}]
draw::via 1 $cascode_x $cascode_y
draw::hwire m2 [expr {$cgate_riser - 0.25}] [expr {$cascode_x + 0.2}] $cascode_y 0.6
draw::via 2 $cgate_riser $cascode_y
draw::vwire m3 $cgate_riser [expr {$cascode_y - 0.3}] [expr {$riser_turn + 0.3}] 0.6
draw::via 2 $cgate_riser $riser_turn

# input rail: metal 5 from the bottom edge over the pass device's VIN bus
puts "viel_core: wiring the rails"
set pass_left [expr {[dict get $pass_at left] - 1.0}]
lassign [dict get $pass_at vin] vin_x vin_y
set bus_x0 [expr {[dict get $pass_at left] + 6.0}]
set bus_x1 [expr {[dict get $pass_at right] - 8.0}]
draw::via_area {2 3 4} $bus_x0 [expr {$vin_y - 1.1}] $bus_x1 [expr {$vin_y + 1.1}]
draw::rect m5 $pass_left 0 $right_edge [expr {max($vin_y + 1.5, $strap)}]

# output: metal 5 from the pass device's VOUT bus to the output capacitor and the right edge,
# reaching back over the clamp and the discharge
# The stack stops 0.2 um short of the bus's upper edge to keep its metal 3 0.4 um from the
# capacitor's wide ground strap (met3.3d).
lassign [dict get $pass_at vout] vout_x vout_y
draw::via_area {2 3 4} $bus_x0 [expr {$vout_y - 1.1}] $bus_x1 [expr {$vout_y + 0.9}]
set vout_left [expr {$clamp_x - 2.0}]
draw::rect m5 $vout_left [expr {$clamp_rail - 1.0}] $right_edge [expr {$outcap_y + 2.0}]
draw::via_area 4 $vout_left [expr {$outcap_y + 0.2}] [expr {[dict get $outcap_at right] - 2.0}] [expr {$outcap_y + 1.8}]

# ground rail from the pass device's guard ring, left along the amplifier's top edge
set ring_left [expr {[dict get $pass_at left] + 0.425}]
draw::hwire m1 [expr {$clamp_x - 0.5}] [expr {$ring_left + 0.2}] $clamp_rail 0.4

# clamp to the output strap and the ground rail
lassign [dict get $clamp_at vout] x y
draw::vwire m2 $x [expr {$clamp_vout - 0.25}] [expr {$y + 0.15}] 0.5
stack {2 3 4} $x $clamp_vout
lassign [dict get $clamp_at vss] x y
draw::vwire m1 $x [expr {$clamp_rail - 0.2}] [expr {$y + 0.15}] 0.3

# label the cascode's source in the core, so that benches can probe it
lassign [dict get $pass_at drain] x y
draw::rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
label drain c m2

# ground: metal 5 along the bottom edge and up the left edge to the output capacitor's plate
set left_strap [expr {$strap / 2.0}]
draw::rect m5 0 0 [expr {$pass_left - 2.0}] $strap
draw::rect m5 0 0 $left_strap [expr {$outcap_y - 0.6}]
draw::rect m3 1.0 [expr {$outcap_y - 3.0}] [expr {$left_strap - 1.0}] [expr {$outcap_y + 1.0}]
draw::via_area {3 4} 1.0 [expr {$outcap_y - 3.0}] [expr {$left_strap - 1.0}] [expr {$outcap_y - 1.4}]

# ground of each block, on a via stack into the bottom strap
foreach block [list $divider_at $bias_at] {
    lassign [dict get $block vss] x y
    draw::vwire m2 $x [expr {$strap - 2.0}] [expr {$y + 0.15}] 0.5
    stack {2 3} $x [expr {$strap - 1.5}]
    draw::via_area 4 [expr {$x - 0.6}] [expr {$strap - 2.1}] [expr {$x + 0.6}] [expr {$strap - 0.9}]
}

# The amplifier's ground strap along its bottom edge is bare metal 3 only between the NMOS
# ring and Cg's top plate, 160 um from the amplifier's left edge.
set x [expr {[dict get $amp_at left] + 160.0}]
set edge [dict get $amp_at bottom]
draw::rect m3 [expr {$x - 0.8}] [expr {$strap - 2.2}] [expr {$x + 0.8}] [expr {$edge + 0.5}]
draw::via_area {3 4} [expr {$x - 0.8}] [expr {$strap - 2.2}] [expr {$x + 0.8}] [expr {$strap - 0.8}]

# tie the pass device's guard ring down to the strap beside it
set x [expr {$pass_left - 3.0}]
draw::rect m1 $x [expr {[dict get $pass_at bottom] + 0.2}] [expr {$pass_left + 2.0}] [expr {[dict get $pass_at bottom] + 0.6}]
stack {1 2 3} $x [expr {$strap - 1.5}]
draw::vwire m1 $x [expr {$strap - 1.5}] [expr {[dict get $pass_at bottom] + 0.6}] 0.4
draw::via_area 4 [expr {$x - 0.6}] [expr {$strap - 2.1}] [expr {$x + 0.6}] [expr {$strap - 0.9}]

# divider output up to the output capacitor's plate on metal 5
lassign [dict get $divider_at vout] x y
set land [expr {$y + $gap / 2.0}]
draw::vwire m2 $x [expr {$y - 0.15}] $land 0.5
stack {2 3} $x $land
draw::via_area 4 [expr {$x - 0.6}] [expr {$land - 0.6}] [expr {$x + 0.6}] [expr {$land + 0.6}]
draw::vwire m5 $x [expr {$land - 0.8}] [expr {$outcap_y + 1.8}] 1.6
draw::via_area 4 [expr {$x - 0.6}] [expr {$outcap_y + 0.4}] [expr {$x + 0.6}] [expr {$outcap_y + 1.6}]

# quiet lanes beside the amplifier: reference, feedback, bias line and VAUX
puts "viel_core: wiring the quiet nets"
set lane_refss [expr {$amp_x - 1.0 * $lane}]
set lane_ref [expr {$amp_x - 2.0 * $lane}]
set lane_amp [expr {$amp_x - 3.0 * $lane}]
set lane_div [expr {$amp_x - 4.0 * $lane}]
set lane_aux [expr {$amp_x - 5.0 * $lane}]
set lane_ibn [expr {$amp_x - 6.0 * $lane}]
set lane_top [expr {$outcap_y - $gap}]

# The amplifier's reference input comes from the soft start above, and VREF goes up to it.
lassign [dict get $amp_at inp] x y
set y [expr {$y - 4.0}]
draw::hwire m3 [expr {$lane_refss - 0.25}] [expr {$x + 0.25}] $y 0.5
draw::vwire m3 $lane_refss [expr {$y - 0.25}] [expr {$lane_top + 0.25}] 0.5
stack 2 $lane_refss $lane_top
draw::vwire m3 $lane_ref 0 [expr {$lane_top + 0.25}] 0.5
stack 2 $lane_ref $lane_top
set port(vref) [list m3 $lane_ref 0.15]

lassign [dict get $amp_at inn] x y
draw::hwire m2 [expr {$lane_amp - 0.25}] [expr {$x + 0.15}] $y 0.4
draw::vwire m2 $lane_amp 0 [expr {$y + 0.2}] 0.5
set port(fb_amp) [list m2 $lane_amp 0.15]

# The divider's tap runs under the bias on metal 3, between the ground strap and the row.
lassign [dict get $divider_at fb] x y
set under [expr {$row_y - 1.0}]
draw::vwire m2 $x [expr {$under - 0.3}] [expr {$y + 0.15}] 0.4
draw::via 2 $x $under
draw::hwire m3 [expr {$x - 0.25}] [expr {$lane_div + 0.25}] $under 0.5
draw::via 2 $lane_div $under
draw::vwire m2 $lane_div 0 [expr {$under + 0.3}] 0.5
set port(fb_div) [list m2 $lane_div 0.15]

# The bias line leaves the bias generator's left edge into the gap and crosses it on metal 4.
lassign [dict get $bias_at ibn] x y
lassign [dict get $amp_at ibn] amp_ibn_x amp_ibn_y
set step [expr {$x - $gap / 2.0}]
draw::hwire m2 [expr {$step - 0.2}] [expr {$x + 0.15}] $y 0.4
stack {2 3} $step $y
draw::hwire m4 [expr {$step - 0.3}] [expr {$lane_ibn + 0.3}] $y 0.6
draw::vwire m4 $lane_ibn [expr {min($y, $amp_ibn_y) - 0.3}] [expr {max($y, $amp_ibn_y) + 0.3}] 0.6
stack {2 3} $lane_ibn $amp_ibn_y
draw::hwire m2 [expr {$lane_ibn - 0.2}] [expr {$amp_ibn_x + 0.15}] $amp_ibn_y 0.4

lassign [dict get $bias_at vaux] x y
lassign [dict get $amp_at vaux] amp_aux_x amp_aux_y
set land [expr {$outcap_y - $gap}]
draw::vwire m2 $x [expr {$y - 0.15}] $land 0.5
stack {2 3} $x $land
draw::hwire m4 0 [expr {$lane_aux + 0.4}] $land 0.8
draw::vwire m4 $lane_aux [expr {$amp_aux_y - 0.4}] [expr {$land + 0.4}] 0.8
stack {2 3} $lane_aux $amp_aux_y
draw::hwire m2 [expr {$lane_aux - 0.2}] [expr {$amp_aux_x + 0.15}] $amp_aux_y 0.5
set port(vaux) [list m4 0.15 $land]

# modes: enable, VIN detector and soft start under the output capacitor, which leaves them metal 1
# and metal 2; their nets run along a band of metal 1 tracks between its lower edge and the cells
puts "viel_core: placing the modes"
set track_pitch 1.0
set track_y0 [expr {$outcap_y + 1.0}]
set tracks {vss vin vaux en ok en_a en_ab run_b pgate ngate vref refss}
set modes_y [expr {$track_y0 + [llength $tracks] * $track_pitch + 0.7}]
set index 0
foreach net $tracks {
    set track($net) [expr {$track_y0 + $index * $track_pitch}]
    set reach($net) {}
    incr index
}
set enable_at [place_block viel_enable $enable 8.0 $modes_y]
set vinok_at [place_block viel_vinok $vinok 90.0 $modes_y]
set softstart_at [place_block viel_softstart $softstart 180.0 $modes_y]

# drop a port of a cell above the band onto its track
proc from_above {block net} {
    global track reach
    lassign [dict get $block $net] x y
    draw::vwire m2 $x [expr {$track($net) - 0.25}] [expr {$y + 0.15}] 0.5
    draw::via 1 $x $track($net)
    lappend reach($net) $x
}

# raise a wire from below the band onto its track
proc from_below {net x y} {
    global track reach
    draw::vwire m2 $x $y [expr {$track($net) + 0.25}] 0.5
    draw::via 1 $x $track($net)
    lappend reach($net) $x
}

foreach {block nets} [list $enable_at {en vin vaux vss ok en_a en_ab run_b} \
        $vinok_at {vin vaux vss vref pgate en_a en_ab ok} $softstart_at {vin vss vref refss ngate run_b}] {
    foreach net $nets {
        from_above $block $net
    }
}

# ground track: down to the left ground strap on metal 5, beside the capacitor plate's own tie
set x 2.5
set y [expr {$outcap_y - 8.8}]
stack {1 2 3} $x $y
draw::via 4 $x $y
draw::rect m4 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
draw::vwire m1 $x [expr {$y - 0.25}] [expr {$track(vss) + 0.2}] 0.4
lappend reach(vss) $x

# EN enters at the left edge on its own track
draw::hwire m1 0 0.5 $track(en) 0.4
lappend reach(en) 0.25
set port(en) [list m1 0.15 $track(en)]

# VAUX: up from its metal 4 line to the enable cell's port
lassign [dict get $enable_at vaux] x y
stack {2 3} $x $land
draw::vwire m2 $x [expr {$land - 0.25}] [expr {$track(vaux) - 0.25}] 0.5

# bias generator's enables and gates, straight up from its top edge
foreach net {en_a en_ab pgate ngate} {
    lassign [dict get $bias_at $net] x y
    from_below $net $x [expr {$y - 0.15}]
}

# VREF and the reference input, up from their lanes
from_below vref $lane_ref [expr {$lane_top - 0.25}]
from_below refss $lane_refss [expr {$lane_top - 0.25}]

# VIN: metal 4 up the pass device's left edge from the input strap, clear of its output bus
set vin_riser [expr {[dict get $pass_at left] + 2.0}]
draw::via 4 $vin_riser [expr {$vin_y - 0.5}]
draw::rect m4 [expr {$vin_riser - 0.9}] [expr {$vin_y - 1.4}] [expr {$vin_riser + 0.9}] [expr {$vin_y + 0.4}]
draw::vwire m4 $vin_riser [expr {$vin_y - 1.0}] [expr {$lane_top + 0.3}] 0.8
draw::via {2 3} $vin_riser $lane_top
draw::rect m3 [expr {$vin_riser - 0.3}] [expr {$lane_top - 0.3}] [expr {$vin_riser + 0.3}] [expr {$lane_top + 0.3}]
from_below vin $vin_riser [expr {$lane_top - 0.25}]

# discharge beside the clamp: gate from the clamp's landing, VOUT from the output strap,
# ground from the rail, run_b up to its track
puts "viel_core: placing the discharge"
set discharge_at [place_block viel_discharge $discharge [expr {[dict get $clamp_at right] + 5.0}] [dict get $clamp_at bottom]]
lassign [dict get $discharge_at gate] x y
set turn [expr {$x - 1.5}]
draw::via 2 $turn $clamp_land
draw::vwire m2 $turn [expr {$y - 0.25}] [expr {$clamp_land + 0.25}] 0.5
draw::hwire m2 [expr {$turn - 0.25}] [expr {$x + 0.15}] $y 0.5
lassign [dict get $discharge_at vout] x y
draw::vwire m2 $x [expr {$clamp_vout - 0.25}] [expr {$y + 0.15}] 0.5
stack {2 3 4} $x $clamp_vout
lassign [dict get $discharge_at vss] x y
set turn [expr {$x + 2.0}]
draw::hwire m2 [expr {$x - 0.15}] $turn $y 0.3
draw::rect m2 [expr {$turn - 0.25}] [expr {$y - 0.25}] [expr {$turn + 0.25}] [expr {$y + 0.25}]
draw::via 1 $turn $y
draw::vwire m1 $turn [expr {$clamp_rail - 0.2}] [expr {$y + 0.2}] 0.4
lassign [dict get $discharge_at run_b] x y
from_below run_b $x [expr {$y - 0.15}]

# cascode bias under the plate, above the VIN detector, its right edge inside the plate's
puts "viel_core: placing the cascode bias"
set cbias_x [expr {[dict get $outcap_at right] - 4.0 - ([lindex [dict get $cbias box] 2] - [lindex [dict get $cbias box] 0])}]
set cbias_y [expr {[dict get $vinok_at top] + 4.0}]
set cbias_at [place_block viel_cbias $cbias $cbias_x $cbias_y]
puts [format "viel_core: cascode bias at %.3f %.3f to %.3f %.3f" $cbias_x $cbias_y \
    [dict get $cbias_at right] [dict get $cbias_at top]]
foreach net {ngate en_ab} {
    from_above $cbias_at $net
}

# The supply and reference pins lie over the soft start, so each goes across on metal 1 on
# a level of its own above it, and down on metal 2 beside it.
set column [expr {[dict get $softstart_at right] + 3.0}]
set level [expr {$cbias_y - 2.0}]
foreach net {vaux vin vss vref pgate} {
    lassign [dict get $cbias_at $net] x y
    draw::vwire m2 $x [expr {$level - 0.25}] [expr {$y + 0.15}] 0.5
    draw::via 1 $x $level
    draw::hwire m1 [expr {$x - 0.2}] [expr {$column + 0.2}] $level 0.4
    draw::via 1 $column $level
    draw::vwire m2 $column [expr {$track($net) - 0.25}] [expr {$level + 0.25}] 0.5
    draw::via 1 $column $track($net)
    lappend reach($net) $column
    set column [expr {$column + 1.5}]
    set level [expr {$level - 1.0}]
}

# gate and cascode gate: metal 2 up from the turns under the plate, across on metal 1 to the pins
# The cascode gate turns lower, so that the two never cross.
foreach {net x y} [list cgate $cgate_riser [expr {$modes_y + 2.0}] gate $riser [expr {$modes_y + 4.0}]] {
    lassign [dict get $cbias_at $net] pin_x pin_y
    draw::vwire m2 $x [expr {$riser_turn - 0.25}] [expr {$y + 0.25}] 0.5
    draw::via 1 $x $y
    draw::hwire m1 [expr {$x - 0.2}] [expr {$pin_x + 0.2}] $y 0.4
    draw::via 1 $pin_x $y
    draw::vwire m2 $pin_x [expr {$y - 0.25}] [expr {$pin_y + 0.15}] 0.5
}

# label the cascode gate on its riser, so that benches can probe it
draw::rect m2 [expr {$cgate_riser - 0.15}] [expr {$modes_y - 0.15}] [expr {$cgate_riser + 0.15}] [expr {$modes_y + 0.15}]
label cgate c m2

# the tracks, each from its first to its last connection
foreach net $tracks {
    set xs [lsort -real $reach($net)]
    draw::hwire m1 [expr {[lindex $xs 0] - 0.25}] [expr {[lindex $xs end] + 0.25}] $track($net) 0.4
}

# label the ports in the order of the schematic
set port(vin) [list m5 [expr {$right_edge - 0.15}] 1.0]
set port(vout) [list m5 [expr {$right_edge - 0.15}] [expr {($vout_y + $outcap_y) / 2.0}]]
set port(vss) [list m5 [expr {$strap}] 0.15]
set ports {}
foreach name {vin vaux vref en vout vss fb_div fb_amp} {
    lappend ports [list $name {*}$port($name)]
}
draw::ports $ports
draw::write viel_core $gds
quit -noprompt
