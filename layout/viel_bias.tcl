# VIEL bias generator layout

source layout/viel_draw.tcl

# contact an end of poly with metal 1
proc resistor_contact {x y height} {
    draw::rect mcon [expr {$x - 0.3}] [expr {$y - $height / 2.0 + 0.25}] [expr {$x + 0.3}] [expr {$y + $height / 2.0 - 0.25}]
    draw::rect m1 [expr {$x - 0.36}] [expr {$y - $height / 2.0 + 0.19}] [expr {$x + 0.36}] [expr {$y + $height / 2.0 - 0.19}]
}

# sizes, as in cir/viel_bias.spice
set unit_w 20
set unit_l 4
set mirror_l 8
set mirror_finger_w 2
set cascode_w 10
set cascode_l 1
set weak_w 0.42
set weak_l 20
set kick_switch_w 1
set kick_switch_l 1
set hold_w 0.42
set hold_l 0.5

# Draw the 170 um resistor as one snake of sixteen fingers. Magic extracts the
# snake 10.08 um short of sixteen finger lengths, so each finger is 11.255 um
# long and the extracted length comes to 170 um.
set resistor_w 1
set resistor_fingers 16
set resistor_finger_l 11.255

# A straight strip gets its contacts outside its length, so 7.1 um matches the snake's outline.
set resistor_dummy_l 7.1

# main row of units: name, left strip, right strip
# xm1 sits in the centre, the units of xm2 and xm7 around it on both sides.
set units {
    {dummy vss vss}
    {xm7a vss tap}
    {xm7b vss tap}
    {xm2a degen pgate}
    {xm2b degen pgate}
    {xm1 vss ngate}
    {xm2c pgate degen}
    {xm2d pgate degen}
    {xm7c tap vss}
    {xm7d tap vss}
    {xm10 kick vss}
    {dummy vss vss}
}

# mirror rows: xm3 on ngate, xm4 on pgate, xm5 on cascode, two fingers a row each,
# in mirrored order so that all three share one centroid
set upper_row {vaux vaux ngate vaux pgate vaux cascode vaux vaux}
set lower_row {vaux vaux cascode vaux pgate vaux ngate vaux vaux}

# drawing rules and output
set strip 0.29
set gap 0.6
set ring 0.6
set clearance 0.9
set well_gap 2.5
set gds build/layout/viel_bias.gds

load viel_bias
select top cell
select clear

# generate the device cells
puts "viel_bias: generating devices"
set nfet sky130_fd_pr__nfet_g5v0d10v5
set pfet sky130_fd_pr__pfet_g5v0d10v5
set cell(unit) [draw::device $nfet w $unit_w l $unit_l nf 1 topc 1 botc 0 guard 0]
set cell(cascode) [draw::device $nfet w $cascode_w l $cascode_l nf 4 topc 1 botc 0 guard 0]
set cell(weak) [draw::device $nfet w $weak_w l $weak_l nf 1 topc 1 botc 0 guard 0]
set cell(switch) [draw::device $nfet w $kick_switch_w l $kick_switch_l nf 1 topc 1 botc 0 guard 0]
set cell(upper) [draw::device $pfet w $mirror_finger_w l $mirror_l nf 8 topc 1 botc 0 guard 0]
set cell(lower) [draw::device $pfet w $mirror_finger_w l $mirror_l nf 8 topc 0 botc 1 guard 0]
set cell(stack) [draw::device $pfet w $weak_w l $weak_l nf 3 topc 0 botc 1 guard 0]

# The off-state devices come in pairs that share a gate and a source strip:
# xm13 and xm16 on en_a, xm14 and xm15 on en_ab.
set cell(hold) [draw::device $pfet w $hold_w l $hold_l nf 1 topc 1 botc 0 guard 0]
set cell(hold_pair) [draw::device $pfet w $hold_w l $hold_l nf 2 topc 1 botc 0 guard 0]
set cell(clear_pair) [draw::device $nfet w $hold_w l $hold_l nf 2 topc 1 botc 0 guard 0]

# The generator's 0.35 um cell is given the schematic's width; Magic extracts the
# width, which is none of the fixed ones, as the generic res_high_po.
set cell(snake) [draw::device sky130_fd_pr__res_high_po_0p35 w $resistor_w wmax $resistor_w \
    l $resistor_finger_l nx $resistor_fingers snake 1 guard 0]
set cell(strip) [draw::device sky130_fd_pr__res_high_po_0p35 w $resistor_w wmax $resistor_w \
    l $resistor_dummy_l nx 1 guard 0]

# measure channels and gate contacts, which one-sided contacts move off the cell centre
foreach kind {unit cascode weak switch clear_pair} {
    set channel($kind) [draw::extent $cell($kind) mvnmos]
    set contact($kind) [draw::extent $cell($kind) polycont]
}
foreach kind {upper lower stack hold hold_pair} {
    set channel($kind) [draw::extent $cell($kind) mvpmos]
    set contact($kind) [draw::extent $cell($kind) polycont]
}
set snake_box [draw::extent $cell(snake) ppolyres]
set snake_contacts [draw::extent $cell(snake) xpolycontact]
set strip_box [draw::extent $cell(strip) xpolycontact]
load viel_bias

# outline of the block
# The thick-oxide marker reaches 0.185 um past the bottom tap ring, so the ring
# starts that far up and the cell's box starts at zero.
set ring_bottom 0.185
set mirror_width [expr {8 * $mirror_l + 9 * $strip}]
set x_left $ring
set inner_left [expr {$x_left + $ring}]
set inner_right [expr {$inner_left + 1.0 + $mirror_width + 1.0}]
set x_right [expr {$inner_right + $ring}]
set middle [expr {($inner_left + $inner_right) / 2.0}]

# plan the vertical risers on metal 3
set unit_width [expr {$unit_l + 2 * $strip}]
set cascode_half [expr {($cascode_l * 4 + 5 * $strip) / 2.0}]
set weak_half [expr {($weak_l + 2 * $strip) / 2.0}]
set switch_half [expr {($kick_switch_l + 2 * $strip) / 2.0}]
set cascode_x [expr {$inner_left + $clearance + $cascode_half}]
set riser(tap) $cascode_x
set riser(cascode) [expr {$cascode_x + $cascode_half + 1.05}]
set weak_x [expr {$riser(cascode) + 1.0 + $weak_half}]
set switch_x [expr {$weak_x + $weak_half + 1.5 + $switch_half}]
set riser(pgate) [expr {$switch_x - 1.6}]
set riser(kick) $switch_x
set riser(ngate) [expr {$switch_x + 1.6}]

# draw the main row: twelve islands of one unit each
puts "viel_bias: drawing the main row"
set row_width [expr {[llength $units] * $unit_width + ([llength $units] - 1) * $gap}]
set row_bottom [expr {$ring_bottom + $ring + $clearance}]
set row_top [expr {$row_bottom + $unit_w}]
set bus(pgate) [expr {$row_bottom + 18.0}]
set bus(kick) [expr {$row_bottom + 14.0}]
set bus(degen) [expr {$row_bottom + 10.0}]
set bus(tap) [expr {$row_bottom + 6.0}]
set first_x [expr {$middle - $row_width / 2.0 + $unit_width / 2.0}]
set offsets [draw::strips $unit_l 1]
set half_gate [expr {$unit_l / 2.0 - 0.02}]
set index 0
foreach item $units {
    lassign $item name left right
    set x [expr {$first_x + $index * ($unit_width + $gap)}]
    set gate_y [draw::place_device $cell(unit) $channel(unit) $contact(unit) $x $row_bottom]
    foreach offset $offsets net [list $left $right] {
        set strip_x [expr {$x + $offset}]
        switch $net {
            vss {draw::vwire m1 $strip_x [expr {$ring_bottom + $ring / 2.0}] [expr {$row_bottom + 0.1}] 0.23}
            ngate {draw::vwire m1 $strip_x [expr {$row_top - 0.1}] [expr {$gate_y + 0.115}] 0.23}
            default {
                draw::via 1 $strip_x $bus($net)
                lappend bus_x($net) $strip_x
            }
        }
    }

    # tie a dummy's gate to its outer strip
    if {$name eq "dummy"} {
        set outer [expr {$x + ($index == 0 ? -1 : 1) * [lindex $offsets end]}]
        set inner [expr {$x - ($index == 0 ? -1 : 1) * $half_gate}]
        draw::vwire m1 $outer $row_bottom [expr {$gate_y + 0.115}] 0.23
        draw::hwire m1 [expr {min($outer, $inner) - 0.115}] [expr {max($outer, $inner) + 0.115}] $gate_y 0.23
    } else {
        lappend gate_x $x
    }
    incr index
}
set row_gate_y $gate_y

# join the gates on the ngate bar and run the buses to their risers
draw::hwire m1 [expr {[lindex $gate_x 0] - $half_gate}] [expr {[lindex $gate_x end] + $half_gate}] $row_gate_y 0.23
draw::via {1 2} $riser(ngate) $row_gate_y
foreach net {pgate kick tap} {
    lappend bus_x($net) $riser($net)
}

# draw the p-tap ring of the main row
set row_ring_top [expr {$row_gate_y + 0.115 + 0.7 + $ring}]
draw::tap_ring $x_left $ring_bottom $x_right $row_ring_top $ring mvpsd mvpsc

# place the cascode xm8 at the left of the second row, its four fingers on tap and ibn
puts "viel_bias: drawing the cascode, the weak diode and the kick switch"
set second_bottom [expr {$row_ring_top + $clearance}]
set cascode_gate_y [draw::place_device $cell(cascode) $channel(cascode) $contact(cascode) $cascode_x $second_bottom]
set ibn_y [expr {$second_bottom + 7.5}]
set second_tap_y [expr {$second_bottom + 2.5}]
set k 0
foreach offset [draw::strips $cascode_l 4] {
    set net [expr {$k % 2 ? "ibn" : "tap"}]
    set strip_x [expr {$cascode_x + $offset}]
    draw::via 1 $strip_x [expr {$net eq "ibn" ? $ibn_y : $second_tap_y}]
    lappend cascode_strips($net) $strip_x
    incr k
}
draw::hwire m2 0 [expr {[lindex $cascode_strips(ibn) end] + 0.2}] $ibn_y 0.4
draw::hwire m2 [expr {[lindex $cascode_strips(tap) 0] - 0.2}] [expr {[lindex $cascode_strips(tap) end] + 0.2}] $second_tap_y 0.4
draw::via 2 $riser(tap) $second_tap_y
set cascode_gates [draw::gates $cascode_l 4]
draw::hwire m1 [expr {$cascode_x + [lindex $cascode_gates 0] - $cascode_l / 2.0 + 0.02}] $riser(cascode) $cascode_gate_y 0.23
draw::via {1 2} $riser(cascode) $cascode_gate_y

# place the weak diode xm6, drain up to its gate, source down to the ring
# Magic bridges thick-oxide marker gaps under 0.7 um, and its hierarchical GDS
# then disagrees with the flat one along this long device, so it sits 0.3 um higher.
set weak_bottom [expr {$second_bottom + 0.3}]
set weak_gate_y [draw::place_device $cell(weak) $channel(weak) $contact(weak) $weak_x $weak_bottom]
lassign [draw::strips $weak_l 1] weak_drain weak_source
draw::vwire m1 [expr {$weak_x + $weak_drain}] [expr {$weak_bottom + $weak_w - 0.1}] [expr {$weak_gate_y + 0.115}] 0.23
draw::hwire m1 [expr {$riser(cascode) - 0.18}] [expr {$weak_x + $weak_l / 2.0 - 0.02}] $weak_gate_y 0.23
draw::via {1 2} $riser(cascode) $weak_gate_y
draw::vwire m1 [expr {$weak_x + $weak_source}] [expr {$row_ring_top - $ring / 2.0}] [expr {$weak_bottom + 0.1}] 0.23

# place the kick switch xm11 from pgate to ngate, its gate on kick
set switch_gate_y [draw::place_device $cell(switch) $channel(switch) $contact(switch) $switch_x $second_bottom]
lassign [draw::strips $kick_switch_l 1] switch_drain switch_source
set stub_y [expr {$second_bottom + $kick_switch_w / 2.0}]
foreach offset [list $switch_drain $switch_source] net {pgate ngate} {
    set strip_x [expr {$switch_x + $offset}]
    draw::via 1 $strip_x $stub_y
    draw::hwire m2 [expr {min($strip_x, $riser($net)) - 0.15}] [expr {max($strip_x, $riser($net)) + 0.15}] $stub_y 0.3
    draw::via 2 $riser($net) $stub_y
}
draw::via {1 2} $riser(kick) $switch_gate_y

# place the resistor at the right of the second row, a dummy strip on each side
puts "viel_bias: drawing the resistor"
set snake_width [expr {[lindex $snake_box 2] - [lindex $snake_box 0]}]
set snake_height [expr {[lindex $snake_box 3] - [lindex $snake_box 1]}]
set resistor_bottom [expr {$row_ring_top + 0.6}]
set snake_x [expr {$inner_right - 0.7 - $resistor_w - 0.48 - $snake_width / 2.0}]
set snake_y [expr {$resistor_bottom - [lindex $snake_box 1]}]
draw::place $cell(snake) $snake_x $snake_y
set contact_h [expr {[lindex $snake_contacts 3] - [lindex $snake_contacts 1]}]
set contact_y [expr {$resistor_bottom + $contact_h / 2.0}]
set degen_x [expr {$snake_x + [lindex $snake_contacts 0] + $resistor_w / 2.0}]
set end_x [expr {$snake_x + [lindex $snake_contacts 2] - $resistor_w / 2.0}]
set riser(degen) $degen_x
lappend bus_x(degen) $degen_x

resistor_contact $degen_x $contact_y $contact_h
draw::via {1 2} $degen_x $contact_y
resistor_contact $end_x $contact_y $contact_h
draw::vwire m1 $end_x [expr {$row_ring_top - $ring / 2.0}] $contact_y 0.72

# tie both ends of each dummy strip to the rings
# The kit draws a straight strip with its own contacts and metal, unlike a snake.
set second_top [expr {max($resistor_bottom + $snake_height, $cascode_gate_y + 0.115) + 0.7}]
set second_ring_top [expr {$second_top + $ring}]
set dummy_offset [expr {$snake_width / 2.0 + 0.48 + $resistor_w / 2.0}]
foreach side {-1 1} {
    set x [expr {$snake_x + $side * $dummy_offset}]
    draw::place $cell(strip) $x [expr {$resistor_bottom - [lindex $strip_box 1]}]
    set low [expr {$resistor_bottom + $contact_h / 2.0}]
    set high [expr {$resistor_bottom + $snake_height - $contact_h / 2.0}]
    draw::vwire m1 $x [expr {$row_ring_top - $ring / 2.0}] $low 0.72
    draw::vwire m1 $x $high [expr {$second_top + $ring / 2.0}] 0.72
}

# draw the p-tap ring of the second row on top of the first
draw::tap_ring $x_left [expr {$row_ring_top - $ring}] $x_right $second_ring_top $ring mvpsd mvpsc

# draw the main row's buses now that every riser is known
foreach net {pgate kick degen tap} {
    set xs [lsort -real $bus_x($net)]
    draw::hwire m2 [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] $bus($net) 0.4
    draw::via 2 $riser($net) $bus($net)
}

# draw the n-well, its n-tap ring on vaux and the bar between the mirror rows
puts "viel_bias: drawing the mirror and the start-up stack"
set well_bottom [expr {$second_ring_top + $well_gap}]
set well_ring_bottom [expr {$well_bottom + $ring}]
set well_inner [expr {$well_ring_bottom + $ring}]
set lower_bottom [expr {$well_inner + 1.07}]
set lower_top [expr {$lower_bottom + $mirror_finger_w}]
set vaux_bar_y [expr {$lower_top + 0.5}]
set upper_bottom [expr {$vaux_bar_y + 0.5}]
set lower_gate_y [draw::place_device $cell(lower) $channel(lower) $contact(lower) $middle $lower_bottom]
set upper_gate_y [draw::place_device $cell(upper) $channel(upper) $contact(upper) $middle $upper_bottom]
set stack_gate_y [expr {$upper_gate_y + 0.71}]
set stack_bottom [expr {$stack_gate_y - ([lindex $contact(stack) 1] + [lindex $contact(stack) 3]) / 2.0 + [lindex $channel(stack) 1]}]
draw::place_device $cell(stack) $channel(stack) $contact(stack) $middle $stack_bottom
set stack_top [expr {$stack_bottom + $weak_w}]
set kick_y [expr {$stack_top + 0.55}]
set well_ring_top [expr {$kick_y + 0.65 + $ring}]
set well_top [expr {$well_ring_top + $ring}]
draw::rect nwell [expr {$x_left - $ring}] $well_bottom [expr {$x_right + $ring}] $well_top
draw::tap_ring $x_left $well_ring_bottom $x_right $well_ring_top $ring mvnsd mvnsc
draw::hwire m1 [expr {$inner_left - 0.1}] [expr {$inner_right + 0.1}] $vaux_bar_y 0.5

# wire both mirror rows: vaux strips to the bar, drains to buses over the row, gates to pgate
set mirror_offsets [draw::strips $mirror_l 8]
set mirror_gates [draw::gates $mirror_l 8]
set half_gate [expr {$mirror_l / 2.0 - 0.02}]
foreach nets [list $upper_row $lower_row] bottom [list $upper_bottom $lower_bottom] \
        gate_y [list $upper_gate_y $lower_gate_y] side {1 -1} {
    set centre [expr {$bottom + $mirror_finger_w / 2.0}]
    set row_bus(ngate) [expr {$centre + 0.6}]
    set row_bus(pgate) $centre
    set row_bus(cascode) [expr {$centre - 0.6}]
    set strip_end [expr {$side > 0 ? $bottom + 0.1 : $bottom + $mirror_finger_w - 0.1}]
    foreach offset $mirror_offsets net $nets {
        set strip_x [expr {$middle + $offset}]
        if {$net eq "vaux"} {
            draw::vwire m1 $strip_x $vaux_bar_y $strip_end 0.23
        } else {
            draw::via 1 $strip_x $row_bus($net)
        }
    }
    foreach net {ngate pgate cascode} {
        draw::hwire m2 [expr {$middle + [lindex $mirror_offsets 0]}] [expr {$middle + [lindex $mirror_offsets end]}] $row_bus($net) 0.3
        draw::via 2 $riser($net) $row_bus($net)
    }

    # tie each dummy's gate to its outer strip
    foreach outer [list [lindex $mirror_offsets 0] [lindex $mirror_offsets end]] \
            gate [list [lindex $mirror_gates 0] [lindex $mirror_gates end]] {
        set strip_x [expr {$middle + $outer}]
        set inner [expr {$middle + $gate - ($outer < 0 ? -1 : 1) * $half_gate}]
        draw::vwire m1 $strip_x $vaux_bar_y [expr {$gate_y + $side * 0.115}] 0.23
        draw::hwire m1 [expr {min($strip_x, $inner) - 0.115}] [expr {max($strip_x, $inner) + 0.115}] $gate_y 0.23
    }
    draw::hwire m1 [expr {$middle + [lindex $mirror_gates 1] - $half_gate}] \
        [expr {$middle + [lindex $mirror_gates end-1] + $half_gate}] $gate_y 0.23
    draw::via {1 2} $riser(pgate) $gate_y
}

# wire the stack: gates to cascode, kick strip on the left to its riser
# Its pull0 strip on the right meets xm12 in the gap beside the stack.
lassign [draw::strips $weak_l 3] stack_kick - - stack_pull
set stack_gates [draw::gates $weak_l 3]
set half_gate [expr {$weak_l / 2.0 - 0.02}]
draw::hwire m1 [expr {$middle + [lindex $stack_gates 0] - $half_gate}] [expr {$middle + [lindex $stack_gates end] + $half_gate}] $stack_gate_y 0.23
draw::via {1 2} $riser(cascode) $stack_gate_y
set x [expr {$middle + $stack_kick}]
draw::vwire m1 $x [expr {$stack_top - 0.1}] [expr {$kick_y + 0.13}] 0.23
draw::via 1 $x $kick_y
draw::hwire m2 [expr {$x - 0.15}] [expr {$riser(kick) + 0.15}] $kick_y 0.3
draw::via 2 $riser(kick) $kick_y

# place the off-state PMOS in the gaps at both ends of the stack, level with it
puts "viel_bias: drawing the off-state devices"
set stack_half [expr {(3 * $weak_l + 4 * $strip) / 2.0}]
set gap_width [expr {$inner_right - $middle - $stack_half}]
set hold_y [expr {$stack_bottom + $hold_w / 2.0}]
set pair_x [expr {$middle - $stack_half - $gap_width / 2.0}]
set pull_x [expr {$middle + $stack_half + $gap_width / 2.0}]
set pair_gate_y [draw::place_device $cell(hold_pair) $channel(hold_pair) $contact(hold_pair) $pair_x $stack_bottom]
set pull_gate_y [draw::place_device $cell(hold) $channel(hold) $contact(hold) $pull_x $stack_bottom]

# wire xm12: pull0 to the stack, vaux to the ring's right side
lassign [draw::strips $hold_l 1] pull_left pull_right
draw::hwire m1 [expr {$middle + $stack_pull - 0.115}] [expr {$pull_x + $pull_left + 0.115}] $hold_y 0.23
draw::hwire m1 [expr {$pull_x + $pull_right - 0.115}] [expr {$inner_right + $ring / 2.0}] $hold_y 0.23

# wire xm13 and xm16: vaux strip down to the dummy's gate tie, pgate round the
# end of the upper row's ngate bus onto its pgate bus, ibn to its own riser
lassign [draw::strips $hold_l 2] pair_pgate pair_vaux pair_ibn
set x [expr {$pair_x + $pair_vaux}]
draw::vwire m1 $x [expr {$upper_gate_y - 0.115}] [expr {$stack_bottom + 0.1}] 0.23
set x [expr {$pair_x + $pair_pgate}]
set jog_x [expr {$inner_left + 0.45}]
set upper_pgate_y [expr {$upper_bottom + $mirror_finger_w / 2.0}]
draw::via 1 $x $hold_y
draw::hwire m2 [expr {$jog_x - 0.15}] [expr {$x + 0.13}] $hold_y 0.3
draw::vwire m2 $jog_x $upper_pgate_y $hold_y 0.3
draw::hwire m2 [expr {$jog_x - 0.15}] [expr {$middle + [lindex $mirror_offsets 0] + 0.2}] $upper_pgate_y 0.3
set x [expr {$pair_x + $pair_ibn}]
set riser(ibn) [expr {$x + 0.5}]
draw::via 1 $x $hold_y
draw::hwire m2 [expr {$x - 0.13}] [expr {$riser(ibn) + 0.15}] $hold_y 0.3
draw::via 2 $riser(ibn) $hold_y
draw::via 2 $riser(ibn) $ibn_y
set hold_gates [draw::gates $hold_l 2]
draw::hwire m1 [expr {$pair_x + [lindex $hold_gates 0] - $hold_l / 2.0 + 0.02}] \
    [expr {$pair_x + [lindex $hold_gates end] + $hold_l / 2.0 - 0.02}] $pair_gate_y 0.23

# place xm14 and xm15 in the second row between the kick switch's risers and the resistor
set clear_x [expr {($riser(ngate) + $snake_x - $dummy_offset - $resistor_w / 2.0) / 2.0}]
set clear_bottom [expr {$second_bottom + 2.0}]
set clear_gate_y [draw::place_device $cell(clear_pair) $channel(clear_pair) $contact(clear_pair) $clear_x $clear_bottom]
lassign [draw::strips $hold_l 2] clear_kick clear_vss clear_ngate
draw::vwire m1 [expr {$clear_x + $clear_vss}] [expr {$row_ring_top - $ring / 2.0}] [expr {$clear_bottom + 0.1}] 0.23
draw::hwire m1 [expr {$clear_x + [lindex $hold_gates 0] - $hold_l / 2.0 + 0.02}] \
    [expr {$clear_x + [lindex $hold_gates end] + $hold_l / 2.0 - 0.02}] $clear_gate_y 0.23

# run kick and ngate left to their risers, ngate from below its strip
set x [expr {$clear_x + $clear_kick}]
set y [expr {$clear_bottom + $hold_w / 2.0}]
draw::via 1 $x $y
draw::hwire m2 [expr {$riser(kick) - 0.15}] [expr {$x + 0.13}] $y 0.3
draw::via 2 $riser(kick) $y
set x [expr {$clear_x + $clear_ngate}]
set y [expr {$clear_bottom - 0.6}]
draw::vwire m1 $x [expr {$y - 0.13}] [expr {$clear_bottom + 0.1}] 0.23
draw::via 1 $x $y
draw::hwire m2 [expr {$riser(ngate) - 0.15}] [expr {$x + 0.13}] $y 0.3
draw::via 2 $riser(ngate) $y

# run en_ab from xm12 down its own riser, across under the n-well and down to xm14 and xm15
set en_ab_y [expr {($second_ring_top + $well_bottom) / 2.0}]
set riser(en_ab) $pull_x
draw::via {1 2} $pull_x $pull_gate_y
draw::via 2 $pull_x $en_ab_y
draw::hwire m2 [expr {$clear_x - 0.15}] [expr {$pull_x + 0.15}] $en_ab_y 0.3
draw::vwire m2 $clear_x [expr {$clear_gate_y - 0.18}] $en_ab_y 0.3
draw::via 1 $clear_x $clear_gate_y

# draw the risers
set riser_span(tap) [list $bus(tap) $second_tap_y]
set riser_span(degen) [list $bus(degen) $contact_y]
set riser_span(pgate) [list $bus(pgate) $upper_gate_y]
set riser_span(kick) [list $bus(kick) $kick_y]
set riser_span(ngate) [list $row_gate_y [expr {$upper_bottom + $mirror_finger_w / 2.0 + 0.6}]]
set riser_span(cascode) [list $weak_gate_y $stack_gate_y]
set riser_span(ibn) [list $ibn_y $hold_y]
set riser_span(en_ab) [list $en_ab_y $pull_gate_y]

# extend pgate and ngate to the top edge
set port_y [expr {$well_top - 0.6}]
lset riser_span(pgate) 1 $port_y
lset riser_span(ngate) 1 $port_y
foreach net [array names riser_span] {
    lassign $riser_span($net) low high
    draw::vwire m3 $riser($net) [expr {$low - 0.2}] [expr {$high + 0.2}] 0.5
}

# bring vss and vaux to the bottom and top edges on metal 2
set port_x 20.0
draw::via 1 $port_x [expr {$ring_bottom + $ring / 2.0}]
draw::vwire m2 $port_x 0 [expr {$ring_bottom + $ring / 2.0 + 0.2}] 0.3
draw::via 1 $port_x [expr {$well_ring_top - $ring / 2.0}]
draw::vwire m2 $port_x [expr {$well_ring_top - $ring / 2.0 - 0.2}] $well_top 0.3

# bring pgate, ngate, en_a and en_ab to the top edge on metal 2
foreach net {pgate ngate} {
    draw::via 2 $riser($net) $port_y
    draw::vwire m2 $riser($net) [expr {$port_y - 0.18}] $well_top 0.3
}
draw::via 1 $pair_x $pair_gate_y
draw::vwire m2 $pair_x [expr {$pair_gate_y - 0.18}] $well_top 0.3
draw::vwire m2 $pull_x [expr {$pull_gate_y - 0.18}] $well_top 0.3

# label the ports
set top_y [expr {$well_top - 0.15}]
draw::ports [list \
    [list vaux m2 $port_x $top_y] \
    [list vss m2 $port_x 0.15] \
    [list en_a m2 $pair_x $top_y] \
    [list en_ab m2 $pull_x $top_y] \
    [list ibn m2 0.15 $ibn_y] \
    [list pgate m2 $riser(pgate) $top_y] \
    [list ngate m2 $riser(ngate) $top_y]]

# write the GDS
draw::write viel_bias $gds
quit -noprompt
