# VIEL enable layout

source layout/viel_draw.tcl

# paint a contacted tap strip
proc tap_strip {x0 y0 x1 y1 diffusion contact} {
    draw::rect $diffusion $x0 $y0 $x1 $y1
    draw::rect m1 $x0 $y0 $x1 $y1
    set mid [expr {($y0 + $y1) / 2.0}]
    draw::rect li [expr {$x0 + 0.22}] [expr {$mid - 0.085}] [expr {$x1 - 0.22}] [expr {$mid + 0.085}]
    draw::rect $contact [expr {$x0 + 0.3}] [expr {$mid - 0.085}] [expr {$x1 - 0.3}] [expr {$mid + 0.085}]
    draw::rect mcon [expr {$x0 + 0.3}] [expr {$mid - 0.085}] [expr {$x1 - 0.3}] [expr {$mid + 0.085}]
}

# run a gate contact to a track on local interconnect and drop a contact to metal 1 there
proc gate_drop {x from track} {
    draw::vwire li $x $from $track 0.17
    draw::rect li [expr {$x - 0.085}] [expr {$track - 0.085}] [expr {$x + 0.085}] [expr {$track + 0.085}]
    draw::rect mcon [expr {$x - 0.085}] [expr {$track - 0.085}] [expr {$x + 0.085}] [expr {$track + 0.085}]
}

# sizes, as in cir/viel_enable.spice
set pulldown_w 0.42
set pulldown_l 20
set input_p_w 0.42
set input_p_l 1
set input_n_w 2
set shifter_n_w 2
set shifter_p_w 0.42
set shifter_p_l 2
set gate_p_w 1
set gate_n_w 0.5
set run_w 1
set length 0.5

# columns from the left: name, PMOS, NMOS, drain side (1 right, -1 left), well, then
# the nets of the PMOS gate, the NMOS gate, the PMOS drain and the NMOS drain
# A PMOS and an NMOS in one column share the x of their drains. xmr1n's source (nand)
# faces xmr2n's drain across the gap between the last two columns.
set columns {
    {inv1 xmi1p xmi1n 1 vin en en enb_v enb_v}
    {inv2 xmi2p xmi2n 1 vin enb_v enb_v en_v en_v}
    {shift1 xmls1p xmls1n 1 vaux lsy en_v lsx lsx}
    {shift2 xmls2p xmls2n 1 vaux lsx enb_v lsy lsy}
    {buffer2 xmb2p xmb2n -1 vaux en_ab en_ab en_a en_a}
    {buffer1 xmb1p xmb1n -1 vaux lsy lsy en_ab en_ab}
    {run1 xmr1p xmr1n -1 vaux en_a en_a run_b run_b}
    {run2 xmr2p xmr2n -1 vaux ok ok run_b nand}
}

# space after each column, and the lane for vaux before the first VAUX column
# The wells on VIN and VAUX must stand 2 um apart, and the vaux lane lies inside its own well.
set column_gap {1.5 4.5 1.5 2.0 1.5 1.5 1.1 0}
set vaux_lane 0.7

# channel tracks between the rows, from the bottom: the nets on each
# Nets that share a track never overlap along it.
set tracks {
    {en en_v en_ab run_b}
    {vin enb_v en_a}
    {lsx ok}
    {lsy}
}

# drawing rules and output
# The thick-oxide marker reaches 0.185 um past the tap ring, so the ring starts
# that far in and the ports end on the marker's edge.
set edge 0.185
set ring 0.6

# Magic bridges gaps in the thick-oxide marker under 0.7 um, and its hierarchical GDS
# then leaves notches that KLayout refuses, so every gap between marked areas is wider.
set clearance 1.1
set well_clearance 0.9
set track_pitch 0.8
set track_width 0.3
set well_margin 0.33
set tap 0.6
set gds build/layout/viel_enable.gds

load viel_enable
select top cell
select clear

# generate the device cells
puts "viel_enable: generating devices"
set nfet sky130_fd_pr__nfet_g5v0d10v5
set pfet sky130_fd_pr__pfet_g5v0d10v5
set size(pulldown) [list $pulldown_w $pulldown_l]
set size(xmi1p) [list $input_p_w $input_p_l]
set size(xmi1n) [list $input_n_w $length]
set size(xmi2p) [list $gate_p_w $length]
set size(xmi2n) [list $gate_n_w $length]
set size(xmls1p) [list $shifter_p_w $shifter_p_l]
set size(xmls2p) [list $shifter_p_w $shifter_p_l]
set size(xmls1n) [list $shifter_n_w $length]
set size(xmls2n) [list $shifter_n_w $length]
foreach name {xmb1p xmb2p} {set size($name) [list $gate_p_w $length]}
foreach name {xmb1n xmb2n} {set size($name) [list $gate_n_w $length]}
foreach name {xmr1p xmr2p xmr1n xmr2n} {set size($name) [list $run_w $length]}

# The two pull-downs are one two-finger device: en, pdmid and vss strips from the left.
set cell(pulldown) [draw::device $nfet w $pulldown_w l $pulldown_l nf 2 topc 1 botc 0 guard 0]
foreach name [array names size] {
    if {$name eq "pulldown"} continue
    lassign $size($name) w l
    if {[string index $name end] eq "p"} {
        set cell($name) [draw::device $pfet w $w l $l nf 1 topc 0 botc 1 guard 0]
    } else {
        set cell($name) [draw::device $nfet w $w l $l nf 1 topc 1 botc 0 guard 0]
    }
}

# measure channels and gate contacts, which one-sided contacts move off the cell centre
foreach name [array names size] {
    set channel($name) [draw::extent $cell($name) [expr {[string index $name end] eq "p" ? "mvpmos" : "mvnmos"}]]
    set contact($name) [draw::extent $cell($name) polycont]
}

# take the wells down past the generator's own, which cover the gate contacts
set well_drop 0
foreach name [array names size] {
    if {[string index $name end] eq "p"} {
        set drop [expr {[lindex $channel($name) 1] - [lindex [draw::extent $cell($name) nwell] 1]}]
        set well_drop [expr {max($well_drop, $drop)}]
    }
}
load viel_enable

# plan the rows: NMOS at the bottom, the channel tracks, PMOS in their wells at the top
# The gate contacts' metal reaches 0.39 um past an NMOS channel and 0.435 um past a PMOS one.
set inner_left [expr {$edge + $ring}]
set pulldown_left [expr {$inner_left + $clearance}]
set nmos_bottom [expr {$inner_left + $clearance}]
set link_y [expr {$inner_left + 0.3}]
set nmos_top [expr {$nmos_bottom + max($input_n_w, $shifter_n_w)}]
set first_track [expr {$nmos_top + 0.39 + 0.14 + $track_width / 2.0 + 0.15}]
set index 0
foreach nets $tracks {
    foreach net $nets {
        set track($net) [expr {$first_track + $index * $track_pitch}]
    }
    incr index
}
set last_track [expr {$first_track + ($index - 1) * $track_pitch}]
set pmos_bottom [expr {$last_track + $track_width / 2.0 + 0.14 + 0.435 + 0.1}]
set pmos_top [expr {$pmos_bottom + max($input_p_w, $gate_p_w, $shifter_p_w, $run_w)}]
set tap_bottom [expr {$pmos_top + 0.6}]
set tap_top [expr {$tap_bottom + $tap}]
set tap_y [expr {$tap_bottom + $tap / 2.0}]
set well_bottom [expr {$pmos_bottom - max($well_margin, $well_drop)}]
set well_top [expr {$tap_top + $well_margin}]
set ring_top [expr {$well_top + $well_clearance + $ring}]

# place the pull-down pair at the left of the NMOS row, gates joined on vin
puts "viel_enable: drawing the pull-down pair"
set pulldown_width [expr {2 * $pulldown_l + 3 * 0.29}]
set pulldown_x [expr {$pulldown_left + $pulldown_width / 2.0}]
set pulldown_gate_y [draw::place_device $cell(pulldown) $channel(pulldown) $contact(pulldown) $pulldown_x $nmos_bottom]
lassign [lmap offset [draw::strips $pulldown_l 2] {expr {$pulldown_x + $offset}}] en_x - pulldown_vss_x
set pulldown_gates [lmap offset [draw::gates $pulldown_l 2] {expr {$pulldown_x + $offset}}]
set half_gate [expr {$pulldown_l / 2.0 - 0.02}]
draw::hwire m1 [expr {[lindex $pulldown_gates 0] - $half_gate}] \
    [expr {[lindex $pulldown_gates 1] + $half_gate}] $pulldown_gate_y 0.23
set pulldown_middle [expr {$nmos_bottom + $pulldown_w / 2.0}]
draw::vwire m1 $pulldown_vss_x [expr {$edge + $ring / 2.0}] [expr {$nmos_bottom + 0.1}] 0.23

# take en up from its strip and vin down from the gate bar, both on metal 2
# Each reaches its track in the channel and the bottom edge.
set vin_x [expr {$en_x + 4.0}]
draw::via 1 $en_x $pulldown_middle
draw::vwire m2 $en_x 0 [expr {$track(en) + 0.15}] 0.3
draw::via 1 $en_x $track(en)
lappend reach(en) $en_x
draw::via 1 $vin_x $pulldown_gate_y
draw::vwire m2 $vin_x 0 [expr {$track(vin) + 0.15}] 0.3
draw::via 1 $vin_x $track(vin)
lappend reach(vin) $vin_x

# place the columns left to right, each drain strip shared in x by its two devices
puts "viel_enable: drawing the columns"
set cursor [expr {$pulldown_left + $pulldown_width + 2.0}]
foreach column $columns gap $column_gap {
    lassign $column name pmos nmos side well p_gate n_gate p_drain n_drain
    if {$name eq "shift1"} {
        set vaux_x [expr {$cursor - $vaux_lane}]
    }

    # find the drain's x from the column's left edge
    set left {}
    set right {}
    foreach device [list $pmos $nmos] {
        set l [lindex $size($device) 1]
        set shift($device) [expr {$side * ($l / 2.0 + 0.145)}]
        lappend left [expr {-$shift($device) - $l / 2.0 - 0.29}]
        lappend right [expr {-$shift($device) + $l / 2.0 + 0.29}]
    }
    set drain_x [expr {$cursor - min([lindex $left 0], [lindex $left 1])}]
    set column_right [expr {$drain_x + max([lindex $right 0], [lindex $right 1])}]
    lappend well_x($well) $cursor $column_right
    set cursor [expr {$column_right + $gap}]

    # place the two devices
    set p_x [expr {$drain_x - $shift($pmos)}]
    set n_x [expr {$drain_x - $shift($nmos)}]
    set p_gate_y [draw::place_device $cell($pmos) $channel($pmos) $contact($pmos) $p_x $pmos_bottom]
    set n_gate_y [draw::place_device $cell($nmos) $channel($nmos) $contact($nmos) $n_x $nmos_bottom]
    set p_source [expr {$drain_x - 2 * $shift($pmos)}]
    set n_source [expr {$drain_x - 2 * $shift($nmos)}]
    set p_w [lindex $size($pmos) 0]
    set n_w [lindex $size($nmos) 0]

    # run both gates to their tracks, joined on local interconnect when they share a net
    gate_drop $n_x [expr {$n_gate_y - 0.085}] $track($n_gate)
    lappend reach($n_gate) $n_x
    if {$p_gate eq $n_gate} {
        draw::vwire li $p_x $track($p_gate) [expr {$p_gate_y + 0.085}] 0.17
        draw::hwire li [expr {min($n_x, $p_x) - 0.085}] [expr {max($n_x, $p_x) + 0.085}] $track($p_gate) 0.17
    } else {
        gate_drop $p_x [expr {$p_gate_y + 0.085}] $track($p_gate)
        lappend reach($p_gate) $p_x
    }

    # join the drains on metal 2, or take each to its own track
    set p_drain_y [expr {$pmos_bottom + $p_w / 2.0}]
    set n_drain_y [expr {$nmos_bottom + $n_w / 2.0}]
    draw::via 1 $drain_x $p_drain_y
    if {$p_drain eq $n_drain} {
        draw::via 1 $drain_x $n_drain_y
        draw::vwire m2 $drain_x [expr {$n_drain_y - 0.15}] [expr {$p_drain_y + 0.15}] 0.3
    } else {
        draw::vwire m2 $drain_x [expr {$track($p_drain) - 0.15}] [expr {$p_drain_y + 0.15}] 0.3
    }
    draw::via 1 $drain_x $track($p_drain)
    lappend reach($p_drain) $drain_x
    set column_drain($name) $drain_x

    # tie the PMOS source up to the well's tap strip
    draw::vwire m1 $p_source [expr {$pmos_bottom + $p_w - 0.1}] $tap_y 0.23

    # tie the NMOS source down to the ring, or to the nand link
    if {$nmos eq "xmr1n"} {
        set nand_x $n_source
        draw::vwire m1 $n_source [expr {$link_y - 0.115}] [expr {$nmos_bottom + 0.1}] 0.23
    } else {
        draw::vwire m1 $n_source [expr {$edge + $ring / 2.0}] [expr {$nmos_bottom + 0.1}] 0.23
    }
    if {$n_drain eq "nand"} {
        draw::vwire m1 $drain_x [expr {$link_y - 0.115}] [expr {$nmos_bottom + 0.1}] 0.23
        draw::hwire m1 [expr {$nand_x - 0.115}] [expr {$drain_x + 0.115}] $link_y 0.23
    }

    # note the place of the ok lane, right of the level shifter
    if {$name eq "shift2"} {
        set ok_x [expr {$column_right + $gap / 2.0}]
    }
}
set inner_right [expr {$cursor + $well_margin + $well_clearance}]
set ring_right [expr {$inner_right + $ring}]

# bring en_a, en_ab and run_b down from their NMOS drains to the bottom edge
foreach name {buffer2 buffer1 run1} {
    set x $column_drain($name)
    draw::vwire m2 $x 0 [expr {$nmos_bottom + 0.5}] 0.3
}

# take ok from its track down to the bottom edge
draw::vwire m2 $ok_x 0 [expr {$track(ok) + 0.15}] 0.3
draw::via 1 $ok_x $track(ok)
lappend reach(ok) $ok_x

# draw the tracks from end to end of what each net reaches
puts "viel_enable: drawing the channel"
set vin_riser [expr {[lindex $well_x(vin) 0] - 0.7}]
lappend reach(vin) $vin_riser
draw::via 1 $vin_riser $track(vin)
foreach net [array names reach] {
    set xs [lsort -real $reach($net)]
    draw::hwire m1 [expr {[lindex $xs 0] - 0.25}] [expr {[lindex $xs end] + 0.25}] $track($net) $track_width
}

# draw both wells with their tap strips, and bring vin and vaux to them on metal 2
puts "viel_enable: drawing the wells and the ring"
foreach well {vin vaux} riser [list $vin_riser $vaux_x] low [list [expr {$track(vin) - 0.15}] 0] {
    set x0 [expr {min($riser - 0.3, [lindex $well_x($well) 0])}]
    set x1 [lindex [lsort -real $well_x($well)] end]
    tap_strip $x0 $tap_bottom $x1 $tap_top mvnsd mvnsc
    draw::rect nwell [expr {$x0 - $well_margin}] $well_bottom [expr {$x1 + $well_margin}] $well_top
    draw::via 1 $riser $tap_y
    draw::vwire m2 $riser $low [expr {$tap_y + 0.15}] 0.3
}

# draw the substrate ring on vss and bring it to the bottom edge
draw::tap_ring $edge $edge $ring_right $ring_top $ring mvpsd mvpsc
set vss_x [expr {($vaux_x + $ok_x) / 2.0}]
draw::via 1 $vss_x [expr {$edge + $ring / 2.0}]
draw::vwire m2 $vss_x 0 [expr {$edge + $ring / 2.0 + 0.15}] 0.3

# widen the ring's metal 1 out to the marker's edge, so that the cell has one box in every view
set cell_right [expr {$ring_right + $edge}]
set cell_top [expr {$ring_top + $edge}]
set inner_top [expr {$ring_top - $ring}]
draw::rect m1 0 0 $cell_right $inner_left
draw::rect m1 0 $inner_top $cell_right $cell_top
draw::rect m1 0 0 $inner_left $cell_top
draw::rect m1 $inner_right 0 $cell_right $cell_top

# label the ports
draw::ports [list \
    [list en m2 $en_x 0.15] \
    [list vin m2 $vin_x 0.15] \
    [list vaux m2 $vaux_x 0.15] \
    [list vss m2 $vss_x 0.15] \
    [list ok m2 $ok_x 0.15] \
    [list en_a m2 $column_drain(buffer2) 0.15] \
    [list en_ab m2 $column_drain(buffer1) 0.15] \
    [list run_b m2 $column_drain(run1) 0.15]]

# write the GDS
draw::write viel_enable $gds
quit -noprompt
