# VIEL cascode bias layout

source layout/viel_draw.tcl

# paint a contacted tap strip, its contact along the longer side
proc tap_strip {x0 y0 x1 y1 diffusion contact} {
    draw::rect $diffusion $x0 $y0 $x1 $y1
    draw::rect m1 $x0 $y0 $x1 $y1
    if {$y1 - $y0 > $x1 - $x0} {
        set mid [expr {($x0 + $x1) / 2.0}]
        set local [list [expr {$mid - 0.085}] [expr {$y0 + 0.22}] [expr {$mid + 0.085}] [expr {$y1 - 0.22}]]
        set cut [list [expr {$mid - 0.085}] [expr {$y0 + 0.3}] [expr {$mid + 0.085}] [expr {$y1 - 0.3}]]
    } else {
        set mid [expr {($y0 + $y1) / 2.0}]
        set local [list [expr {$x0 + 0.22}] [expr {$mid - 0.085}] [expr {$x1 - 0.22}] [expr {$mid + 0.085}]]
        set cut [list [expr {$x0 + 0.3}] [expr {$mid - 0.085}] [expr {$x1 - 0.3}] [expr {$mid + 0.085}]]
    }
    draw::rect li {*}$local
    draw::rect $contact {*}$cut
    draw::rect mcon {*}$cut
}

# contact an end of poly with metal 1
proc resistor_contact {x y height} {
    draw::rect mcon [expr {$x - 0.3}] [expr {$y - $height / 2.0 + 0.25}] [expr {$x + 0.3}] [expr {$y + $height / 2.0 - 0.25}]
    draw::rect m1 [expr {$x - 0.36}] [expr {$y - $height / 2.0 + 0.19}] [expr {$x + 0.36}] [expr {$y + $height / 2.0 - 0.19}]
}

# tie a diode's drain strip up to its own gate bar
proc diode_tie {strip_x gate_x half_gate top gate_y} {
    draw::vwire m1 $strip_x [expr {$top - 0.1}] [expr {$gate_y + 0.115}] 0.23
    set inner [expr {$gate_x + ($strip_x < $gate_x ? -1 : 1) * $half_gate}]
    draw::hwire m1 [expr {min($strip_x, $inner) - 0.115}] [expr {max($strip_x, $inner) + 0.115}] $gate_y 0.23
}

# place a copy of a cell turned by 90 or 270 degrees with its origin at a point
proc place_turned {cell orientation x y} {
    set x [format %.3fum [expr {round($x * 200) / 200.0}]]
    set y [format %.3fum [expr {round($y * 200) / 200.0}]]
    getcell $cell $orientation child 0 0 parent $x $y
}

# drop a metal 1 riser to the pin row and cross the bottom ring on metal 2
proc pin_drop {x from} {
    global pin_via_y
    draw::vwire m1 $x [expr {$pin_via_y - 0.13}] $from 0.23
    draw::via 1 $x $pin_via_y
    draw::vwire m2 $x 0 [expr {$pin_via_y + 0.18}] 0.3
}

# sizes, as in cir/viel_cbias.spice
set native_w 10
set native_l 4
set follower_l 0.9
set unit_w 20
set half_unit_w 10
set unit_l 4
set replica_w 5
set lift_w 2
set lift_l 8
set lift_fingers 2
set clear_w 0.42
set clear_l 0.5
set hold_w 2
set hold_diode_l 1
set hold_switch_l 0.5

# The 18 capacitors of 100 um x 20 um are drawn as three rows of 22 fingers, each
# 27.28 um wide, which gives the same 1800 um of gate width at the same length.
# Every p-diffusion must lie within 15 um of an n-tap (LU.3), so a row stays under
# about 28 um and n-tap strips run between the rows.
set cap_rows 3
set cap_fingers 22
set cap_w 27.28
set cap_l 20

# Draw the 780 um resistor as one snake of 82 fingers of 10.08 um, which Magic extracts
# as 780.3 um, about 0.52 um less than drawn at every bend. Keep the finger length on
# a 10 nm step: an odd 5 nm step draws the bends differently and extracts about 3 um longer.
set resistor_w 1
set resistor_fingers 82
set resistor_finger_l 10.08

# drawing rules and output
# The thick-oxide marker reaches 0.185 um past the taps, so the rings start that far in.
set strip 0.29
set ring 0.6
set edge 0.185
set clearance 0.9
set well_gap 1.3
set pin_pitch 2.0
set cap_tap_gap 0.45
set gds build/layout/viel_cbias.gds

load viel_cbias
select top cell
select clear

# generate the device cells
puts "viel_cbias: generating devices"
set native sky130_fd_pr__nfet_05v0_nvt
set nfet sky130_fd_pr__nfet_g5v0d10v5
set pfet sky130_fd_pr__pfet_g5v0d10v5
set cell(native) [draw::device $native w $native_w l $native_l nf 1 topc 1 botc 0 guard 0]
set cell(follower) [draw::device $native w $native_w l $follower_l nf 1 topc 1 botc 0 guard 0]
set cell(replica) [draw::device $native w $replica_w l $follower_l nf 1 topc 1 botc 0 guard 0]
set cell(unit) [draw::device $nfet w $unit_w l $unit_l nf 1 topc 1 botc 0 guard 0]
set cell(half_unit) [draw::device $nfet w $half_unit_w l $unit_l nf 1 topc 1 botc 0 guard 0]
set cell(lift) [draw::device $pfet w $lift_w l $lift_l nf $lift_fingers topc 1 botc 0 guard 0]
set cell(clear) [draw::device $nfet w $clear_w l $clear_l nf 1 topc 1 botc 0 guard 0]
set cell(hold_diode) [draw::device $nfet w $hold_w l $hold_diode_l nf 1 topc 1 botc 0 guard 0]
set cell(hold_switch) [draw::device $nfet w $hold_w l $hold_switch_l nf 1 topc 1 botc 0 guard 0]
set cell(cap) [draw::device $pfet w $cap_w l $cap_l nf $cap_fingers topc 0 botc 1 guard 0]

# The generator's 0.35 um cell is given the schematic's width; Magic extracts the
# width, which is none of the fixed ones, as the generic res_high_po.
set cell(snake) [draw::device sky130_fd_pr__res_high_po_0p35 w $resistor_w wmax $resistor_w \
    l $resistor_finger_l nx $resistor_fingers snake 1 guard 0]

# measure channels and gate contacts
foreach kind {native follower replica} {
    set channel($kind) [draw::extent $cell($kind) mvnnfet]
    set contact($kind) [draw::extent $cell($kind) polycont]
}
foreach kind {unit half_unit clear hold_diode hold_switch} {
    set channel($kind) [draw::extent $cell($kind) mvnmos]
    set contact($kind) [draw::extent $cell($kind) polycont]
}
foreach kind {lift cap} {
    set channel($kind) [draw::extent $cell($kind) mvpmos]
    set contact($kind) [draw::extent $cell($kind) polycont]
}
set snake_box [draw::extent $cell(snake) ppolyres]
set snake_contacts [draw::extent $cell(snake) xpolycontact]
load viel_cbias

# outline: the capacitor sets the width, the device row sits under it
set cap_width [expr {$cap_fingers * $cap_l + ($cap_fingers + 1) * $strip}]
set well_left 0
set ring_left [expr {$well_left + 0.4}]
set cap_x [expr {$ring_left + $ring + 0.4 + $cap_width / 2.0}]
set ring_right [expr {$cap_x + $cap_width / 2.0 + 0.4 + $ring}]
set well_right [expr {$ring_right + 0.4}]
set inner_right [expr {$ring_right - $ring}]

# tracks of the device row, from its channel bottom
# The lower mirror units reach 0.165 um below it, so it sits 0.1 um higher than the
# other rows to keep their thick-oxide marker 0.7 um from the ring's (hvi.2a).
set row_bottom [expr {$edge + $ring + $clearance + 0.1}]
set pin_via_y [expr {$row_bottom - 0.5}]
set track(top) [expr {$row_bottom + 0.6}]
set track(lift) [expr {$row_bottom + 1.4}]
set track(vaux) [expr {$row_bottom + 3.0}]
set track(copy) [expr {$row_bottom + 4.6}]
set track(mid) [expr {$row_bottom + 5.4}]
set track(gate) [expr {$row_bottom + 6.2}]
set track(en_ab) [expr {$row_bottom + 7.0}]
set track(cgate) [expr {$row_bottom + 9.78}]

# place the devices from the right end, where the pass device's gate comes in
# Columns run right to left: pins for cgate, gate and en_ab, the off-state pair,
# the mirror units, the gate copy pair, the follower trio and the clear switch. The
# lift source, the floor device and the resistor follow from pgate's column.
puts "viel_cbias: placing the device row"
set x [expr {$inner_right - $clearance - 0.3}]
set column(cgate) $x
set column(gate) [expr {$x - $pin_pitch}]
set column(en_ab) [expr {$x - 2 * $pin_pitch}]
set x [expr {$column(en_ab) - 0.9}]

# off-state pair: xmh2 on the right, xmh1 to its left, sharing hold across the gap
# The pair stands high enough for xmh1's drain strip to reach the cgate track.
set hold_bottom [expr {$track(cgate) - 1.48}]
set half [expr {($hold_switch_l + 2 * $strip) / 2.0}]
set hold_switch_x [expr {$x - $half}]
set x [expr {$x - 2 * $half - 0.6}]
set half [expr {($hold_diode_l + 2 * $strip) / 2.0}]
set hold_diode_x [expr {$x - $half}]
set x [expr {$x - 2 * $half - 1.0}]

# mirror units on their side, two columns of two with the gates facing each other
# The lower pair (xmk1, xmk2, half units) drains into copy, the upper pair (xmk3,
# xmk4) into cgate, each on the drain strip under its own track. The sources reach
# the ring through a riser at each outer end. The facing gate contacts stand 0.37 um
# apart under a metal 1 slab that also carries ngate down to its pin.
set riser(right) $x
set unit_right [expr {$x - 0.45 - ([lindex $channel(unit) 3] + 0.29)}]
set unit_left [expr {$unit_right - 2 * ([lindex $channel(unit) 3] + 0.16) - 0.77}]
set riser(left) [expr {$unit_left + [lindex $channel(unit) 1] - 0.45}]
set column(ngate) [expr {($unit_left + $unit_right) / 2.0}]
set unit_y(lower) [expr {$track(copy) - $unit_l / 2.0 - 0.145}]
set unit_y(upper) [expr {$track(cgate) - $unit_l / 2.0 - 0.145}]
set x [expr {$riser(left) - 0.6}]
set column(cap_link) $x
set x [expr {$x - 0.6}]

# gate copy pair, xmf2 left of xmf1, both with the drain on the left
set native_half [expr {($native_l + 2 * $strip) / 2.0}]
set copy_x(xmf1) [expr {$x - $native_half}]
set copy_x(xmf2) [expr {$copy_x(xmf1) - 2 * $native_half - 1.0}]
set x [expr {$copy_x(xmf2) - $native_half - 1.0}]

# follower trio, xmf3 between xmo1 and xmo2, all with the drain on the left
set follower_half [expr {($follower_l + 2 * $strip) / 2.0}]
set follower_x(xmo2) [expr {$x - $follower_half}]
set follower_x(xmf3) [expr {$follower_x(xmo2) - 2 * $follower_half - 1.0}]
set follower_x(xmo1) [expr {$follower_x(xmf3) - 2 * $follower_half - 1.0}]
set x [expr {$follower_x(xmo1) - $follower_half - 1.0}]

# clear switch xmx
set half [expr {($clear_l + 2 * $strip) / 2.0}]
set clear_x [expr {$x - $half}]

# lift source xms1 in its own n-well right of pgate's column, an n-tap on each side
# One tap would leave the far end of the 17 um device more than 15 um from it (LU.3).
# Keep pgate, vref and vaux at the columns that the core is routed to. The row between
# the lift source and the clear switch is left open.
set column(pgate) 305.86
set lift_half [expr {($lift_fingers * $lift_l + ($lift_fingers + 1) * $strip) / 2.0}]
set lift_well_left [expr {$column(pgate) + 0.6}]
set lift_near_left [expr {$lift_well_left + 0.4}]
set lift_near_right [expr {$lift_near_left + $ring}]
set lift_x [expr {$lift_near_right + 0.4 + $lift_half}]
set lift_tap_left [expr {$lift_x + $lift_half + 0.4}]
set lift_tap_right [expr {$lift_tap_left + $ring}]
set lift_well_right [expr {$lift_tap_right + 0.4}]
set x 293.38

# floor device xmfl, vref down on its right, vaux's pin on its left
set column(vref) [expr {$x - 0.3}]
set floor_x [expr {$column(vref) - 0.6 - $native_half}]
set column(vaux) [expr {$floor_x - $native_half - $pin_pitch}]
set group_left [expr {$column(vaux) - 1.0}]

# resistor, left of the floor device
set snake_x [expr {$group_left - 1.0 - [lindex $snake_box 2]}]

# draw the mirror units and join their gates on ngate
puts "viel_cbias: drawing the mirror units"
# The half units stand in by half the difference in width, so that all four gate
# contacts line up under the slab.
foreach level {lower upper} net {copy cgate} kind {half_unit unit} width [list $half_unit_w $unit_w] {
    set y $unit_y($level)
    set half_length [expr {$width / 2.0}]
    set inset [expr {[lindex $contact(unit) 1] - [lindex $contact($kind) 1]}]
    set left [expr {$unit_left + $inset}]
    set right [expr {$unit_right - $inset}]
    place_turned $cell($kind) 90 $left $y
    place_turned $cell($kind) 270 $right $y
    foreach x [list [expr {$left - $half_length / 2.0}] [expr {$left + $half_length / 2.0}] \
            [expr {$right - $half_length / 2.0}] [expr {$right + $half_length / 2.0}]] {
        draw::via 1 $x $track($net)
    }
    set drain_end($net) [expr {$right + $half_length / 2.0}]
    set source_y [expr {$y - $unit_l / 2.0 - 0.145}]
    draw::hwire m1 [expr {$riser(left) - 0.115}] [expr {$left - $half_length + 0.5}] $source_y 0.23
    draw::hwire m1 [expr {$right + $half_length - 0.5}] [expr {$riser(right) + 0.115}] $source_y 0.23
}
foreach side {left right} {
    draw::vwire m1 $riser($side) [expr {$edge + $ring / 2.0}] [expr {$unit_y(upper) - $unit_l / 2.0 - 0.145 + 0.115}] 0.23
}
set slab_left [expr {$unit_left + [lindex $contact(unit) 1] - 0.03}]
set slab_right [expr {$unit_right - [lindex $contact(unit) 1] + 0.03}]
draw::rect m1 $slab_left [expr {$pin_via_y - 0.13}] $slab_right [expr {$unit_y(upper) + [lindex $contact(unit) 2]}]
pin_drop $column(ngate) [expr {$pin_via_y + 0.13}]
set top_gate_y [expr {$hold_bottom + $hold_w + 0.275}]

# draw the p-tap ring of the row, up to the off-state pair's gate bars
set row_ring_top [expr {$top_gate_y + 0.115 + 0.7 + $ring}]
draw::tap_ring $ring_left $edge $ring_right $row_ring_top $ring mvpsd mvpsc

# draw the gate copy pair: xmf2 a diode from mid to copy, xmf1 from vaux to copy on gate
puts "viel_cbias: drawing the natives"
set offsets [draw::strips $native_l 1]
set half_gate [expr {$native_l / 2.0 - 0.02}]
set native_top [expr {$row_bottom + $native_w}]
lassign $offsets drain source
set gate_y [draw::place_device $cell(native) $channel(native) $contact(native) $copy_x(xmf2) $row_bottom]
diode_tie [expr {$copy_x(xmf2) + $drain}] $copy_x(xmf2) $half_gate $native_top $gate_y
draw::via 1 [expr {$copy_x(xmf2) + $drain}] $track(mid)
draw::via 1 [expr {$copy_x(xmf2) + $source}] $track(copy)
set native_gate_y [draw::place_device $cell(native) $channel(native) $contact(native) $copy_x(xmf1) $row_bottom]
draw::via 1 [expr {$copy_x(xmf1) + $drain}] $track(vaux)
draw::via 1 [expr {$copy_x(xmf1) + $source}] $track(copy)
draw::vwire m1 $copy_x(xmf1) [expr {$track(gate) - 0.13}] [expr {$native_gate_y + 0.115}] 0.23
draw::via 1 $copy_x(xmf1) $track(gate)

# draw the follower trio: xmo1 and xmo2 from vaux to cgate on lift, xmf3 a diode from top to mid
# The narrower xmf3 shares the others' top edge and gate line, its drain reaching down to top.
set offsets [draw::strips $follower_l 1]
set half_gate [expr {$follower_l / 2.0 - 0.02}]
lassign $offsets drain source
set replica_drain [expr {$follower_x(xmf3) + $drain}]
foreach name {xmo1 xmf3 xmo2} {
    if {$name eq "xmf3"} {
        set replica_bottom [expr {$native_top - $replica_w}]
        set gate_y [draw::place_device $cell(replica) $channel(replica) $contact(replica) $follower_x($name) $replica_bottom]
        diode_tie $replica_drain $follower_x($name) $half_gate $native_top $gate_y
        draw::vwire m1 $replica_drain [expr {$track(top) - 0.13}] [expr {$replica_bottom + 0.1}] 0.23
        draw::via 1 $replica_drain $track(top)
        draw::via 1 [expr {$follower_x($name) + $source}] $track(mid)
    } else {
        set gate_y [draw::place_device $cell(follower) $channel(follower) $contact(follower) $follower_x($name) $row_bottom]
        draw::via 1 [expr {$follower_x($name) + $drain}] $track(vaux)
        draw::via 1 [expr {$follower_x($name) + $source}] $track(cgate)
        draw::vwire m1 $follower_x($name) [expr {$track(lift) - 0.13}] [expr {$gate_y + 0.115}] 0.23
        draw::via 1 $follower_x($name) $track(lift)
    }
}

# draw the floor device xmfl from vin to cgate on vref
set gate_y [draw::place_device $cell(native) $channel(native) $contact(native) $floor_x $row_bottom]
set offsets [draw::strips $native_l 1]
lassign $offsets drain source
set vin_x [expr {$floor_x + $drain}]
pin_drop $vin_x [expr {$row_bottom + 0.1}]
draw::via 1 [expr {$floor_x + $source}] $track(cgate)
draw::hwire m1 $floor_x [expr {$column(vref) + 0.115}] $gate_y 0.23
pin_drop $column(vref) [expr {$gate_y + 0.115}]

# draw the clear switch xmx from lift to vss on en_ab
puts "viel_cbias: drawing the switches and the lift source"
set clear_bottom [expr {$track(lift) - $clear_w / 2.0}]
set gate_y [draw::place_device $cell(clear) $channel(clear) $contact(clear) $clear_x $clear_bottom]
lassign [draw::strips $clear_l 1] drain source
draw::via 1 [expr {$clear_x + $drain}] $track(lift)
draw::vwire m1 [expr {$clear_x + $source}] [expr {$edge + $ring / 2.0}] [expr {$clear_bottom + 0.1}] 0.23
draw::vwire m1 $clear_x [expr {$gate_y - 0.115}] [expr {$track(en_ab) + 0.13}] 0.23
draw::via 1 $clear_x $track(en_ab)

# draw the off-state pair: xmh1 a diode from cgate to hold, xmh2 from hold to vss on en_ab
set gate_y [draw::place_device $cell(hold_diode) $channel(hold_diode) $contact(hold_diode) $hold_diode_x $hold_bottom]
lassign [draw::strips $hold_diode_l 1] drain source
diode_tie [expr {$hold_diode_x + $drain}] $hold_diode_x [expr {$hold_diode_l / 2.0 - 0.02}] [expr {$hold_bottom + $hold_w}] $gate_y
draw::via 1 [expr {$hold_diode_x + $drain}] $track(cgate)
set hold_left [expr {$hold_diode_x + $source}]
set gate_y [draw::place_device $cell(hold_switch) $channel(hold_switch) $contact(hold_switch) $hold_switch_x $hold_bottom]
lassign [draw::strips $hold_switch_l 1] drain source
draw::hwire m1 [expr {$hold_left - 0.115}] [expr {$hold_switch_x + $drain + 0.115}] [expr {$hold_bottom + $hold_w / 2.0 - 0.3}] 0.23
draw::vwire m1 [expr {$hold_switch_x + $source}] [expr {$edge + $ring / 2.0}] [expr {$hold_bottom + 0.1}] 0.23
draw::hwire m1 $hold_switch_x [expr {$column(en_ab) + 0.115}] $gate_y 0.23
draw::vwire m1 $column(en_ab) [expr {$track(en_ab) - 0.13}] [expr {$gate_y + 0.115}] 0.23

# draw the lift source xms1 from vaux to lift on pgate, in its own n-well on vaux
# Two fingers of the bias mirror's 2 um, so that both fall in one model bin: the outer
# strips on vaux, the middle one on lift. The device stands 0.5 um higher than the
# lift track, which its middle strip reaches down to.
set lift_bottom [expr {$row_bottom + 1.5}]
set gate_y [draw::place_device $cell(lift) $channel(lift) $contact(lift) $lift_x $lift_bottom]
lassign [draw::strips $lift_l $lift_fingers] outer middle far
draw::rect nwell $lift_well_left [expr {$lift_bottom - 0.4}] $lift_well_right [expr {$gate_y + 0.5}]
tap_strip $lift_near_left $lift_bottom $lift_near_right [expr {$lift_bottom + $lift_w}] mvnsd mvnsc
tap_strip $lift_tap_left $lift_bottom $lift_tap_right [expr {$lift_bottom + $lift_w}] mvnsd mvnsc
draw::hwire m1 [expr {$lift_near_right - 0.1}] [expr {$lift_x + $outer}] [expr {$lift_bottom + $lift_w / 2.0}] 0.23
draw::hwire m1 [expr {$lift_x + $far}] [expr {$lift_tap_left + 0.1}] [expr {$lift_bottom + $lift_w / 2.0}] 0.23
draw::via 1 [expr {$lift_x + $outer}] $track(vaux)
draw::via 1 [expr {$lift_x + $far}] $track(vaux)
draw::vwire m1 [expr {$lift_x + $middle}] [expr {$track(lift) - 0.13}] [expr {$lift_bottom + 0.2}] 0.23
draw::via 1 [expr {$lift_x + $middle}] $track(lift)
draw::hwire m1 [expr {$column(pgate) - 0.115}] [expr {$lift_x + $lift_half - 0.29 - $lift_l / 2.0}] $gate_y 0.23
pin_drop $column(pgate) [expr {$gate_y + 0.115}]

# draw the resistor, lift on its left end and top on its right
puts "viel_cbias: drawing the resistor"
set snake_y [expr {$row_bottom - [lindex $snake_box 1]}]
draw::place $cell(snake) $snake_x $snake_y
set contact_h [expr {[lindex $snake_contacts 3] - [lindex $snake_contacts 1]}]
set contact_y [expr {$row_bottom + $contact_h / 2.0}]
set lift_end [expr {$snake_x + [lindex $snake_contacts 0] + $resistor_w / 2.0}]
set top_end [expr {$snake_x + [lindex $snake_contacts 2] - $resistor_w / 2.0}]
resistor_contact $lift_end $contact_y $contact_h
resistor_contact $top_end $contact_y $contact_h
draw::via 1 $lift_end $track(lift)
draw::via 1 $top_end $track(top)

# run the tracks between their end points
set span(top) [list $top_end $replica_drain]
set span(lift) [list $lift_end $follower_x(xmo2)]
set span(vaux) [list $column(vaux) $copy_x(xmf1)]
set span(cgate) [list $floor_x $column(cgate)]
set span(copy) [list $copy_x(xmf2) $drain_end(copy)]
set span(mid) [list [expr {$follower_x(xmf3)}] $copy_x(xmf2)]
set span(gate) [list $copy_x(xmf1) $column(gate)]
set span(en_ab) [list $clear_x $column(en_ab)]
foreach net [array names span] {
    lassign $span($net) x0 x1
    draw::hwire m2 [expr {$x0 - 0.3}] [expr {$x1 + 0.3}] $track($net) 0.3
}

# bring vaux, en_ab, gate and cgate down to their pins
draw::via 1 $column(vaux) $track(vaux)
pin_drop $column(vaux) [expr {$track(vaux) + 0.13}]
foreach net {en_ab gate} {
    draw::via 1 $column($net) $track($net)
    pin_drop $column($net) [expr {$track($net) + 0.13}]
}

# draw the capacitor rows, each between two n-tap strips on vss
puts "viel_cbias: drawing the capacitor"
set well_bottom [expr {$row_ring_top + $well_gap}]
set cap_ring_bottom [expr {$well_bottom + 0.4}]
set contact_offset [expr {[lindex $channel(cap) 1] - ([lindex $contact(cap) 1] + [lindex $contact(cap) 3]) / 2.0}]
set cap_gates [draw::gates $cap_l $cap_fingers]
set half_gate [expr {$cap_l / 2.0 - 0.02}]
set tap_bottom $cap_ring_bottom
set cap_gate_rows {}
for {set row 0} {$row < $cap_rows} {incr row} {
    set cap_gate_y [expr {$tap_bottom + $ring + 0.7 + 0.115}]
    set cap_bottom [expr {$cap_gate_y + $contact_offset}]
    set cap_top [expr {$cap_bottom + $cap_w}]
    lappend cap_gate_rows $cap_gate_y
    draw::place_device $cell(cap) $channel(cap) $contact(cap) $cap_x $cap_bottom
    draw::hwire m1 [expr {$cap_x + [lindex $cap_gates 0] - $half_gate}] [expr {$cap_x + [lindex $cap_gates end] + $half_gate}] $cap_gate_y 0.23
    set tap_bottom [expr {$cap_top + $cap_tap_gap}]
    foreach offset [draw::strips $cap_l $cap_fingers] {
        draw::vwire m1 [expr {$cap_x + $offset}] [expr {$cap_top - 0.1}] [expr {$tap_bottom + $ring / 2.0}] 0.23
    }
    if {$row < $cap_rows - 1} {
        tap_strip $ring_left $tap_bottom $ring_right [expr {$tap_bottom + $ring}] mvnsd mvnsc
    }
}
set cap_ring_top [expr {$tap_bottom + $ring}]
set well_top [expr {$cap_ring_top + 0.4}]
draw::rect nwell $well_left $well_bottom $well_right $well_top
draw::tap_ring $ring_left $cap_ring_bottom $ring_right $cap_ring_top $ring mvnsd mvnsc

# join the gate bars of the rows on metal 2 over every fourth finger
for {set finger 1} {$finger < $cap_fingers} {incr finger 4} {
    set x [expr {$cap_x + [lindex $cap_gates $finger]}]
    draw::vwire m2 $x [expr {[lindex $cap_gate_rows 0] - 0.18}] [expr {[lindex $cap_gate_rows end] + 0.18}] 0.3
    foreach y $cap_gate_rows {
        draw::via 1 $x $y
    }
}
set cap_gate_y [lindex $cap_gate_rows 0]

# tie the two rings together along the gap
set ring_mid [expr {$row_ring_top - $ring / 2.0}]
set cap_ring_mid [expr {$cap_ring_bottom + $ring / 2.0}]
for {set link_x [expr {$ring_left + $ring / 2.0}]} {$link_x < $group_left} {set link_x [expr {$link_x + 40.0}]} {
    draw::vwire m1 $link_x $ring_mid $cap_ring_mid 0.6
}
draw::vwire m1 [expr {$ring_right - $ring / 2.0}] $ring_mid $cap_ring_mid 0.6

# lift cgate from its track to the capacitor's gate bar, over both rings on metal 2
set link_via_y [expr {$row_ring_top - $ring - 0.45}]
foreach x [list $column(cap_link) $column(cgate)] {
    draw::via 1 $x $track(cgate)
    draw::vwire m1 $x [expr {$track(cgate) - 0.13}] [expr {$link_via_y + 0.13}] 0.23
    draw::via 1 $x $link_via_y
    draw::vwire m2 $x [expr {$link_via_y - 0.18}] [expr {$cap_gate_y + 0.18}] 0.3
    draw::via 1 $x $cap_gate_y
}
pin_drop $column(cgate) [expr {$track(cgate) + 0.13}]

# bring vss down through the bottom ring between vin and vref
set vss_x $floor_x
draw::via 1 $vss_x [expr {$edge + $ring / 2.0}]
draw::vwire m2 $vss_x 0 [expr {$edge + $ring / 2.0 + 0.18}] 0.3

# label the ports
draw::ports [list \
    [list vaux m2 $column(vaux) 0.15] \
    [list vin m2 $vin_x 0.15] \
    [list vss m2 $vss_x 0.15] \
    [list vref m2 $column(vref) 0.15] \
    [list pgate m2 $column(pgate) 0.15] \
    [list ngate m2 $column(ngate) 0.15] \
    [list en_ab m2 $column(en_ab) 0.15] \
    [list gate m2 $column(gate) 0.15] \
    [list cgate m2 $column(cgate) 0.15]]

# write the GDS
draw::write viel_cbias $gds
quit -noprompt
