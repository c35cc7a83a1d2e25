# VIEL error amplifier layout
source layout/viel_draw.tcl

proc draw_viel_erramp {} {
    # Sizes, as in cir/viel_erramp.spice
    set bias_w 4
    set bias_l 2
    set tail_units 10
    set diode_units 1
    set load_units 8
    set pair_w 36
    set pair_source_l 3.5
    set pair_drain_l 0.5
    set mirror_w 4
    set mirror_l 8
    set mirror_units 5
    set stage_l 4
    set stage_units 8
    set cc_side 90
    set cg_side 77
    # Cg stands in the corner that the 24 pF plate of 109 um took, right-aligned on the
    # bottom edge, so that the gate resistor and the gate's port keep their places.
    set cg_frame 109
    set cf_side 50
    set gate_resistor_w 2.85
    set gate_resistor_l 3

    # Draw the 350 um filter resistor as one snake of eight fingers. Each finger is 0.41 um
    # longer than 350/8 because Magic extracts the bends about 3.3 um short.
    set filter_w 0.35
    set filter_fingers 8
    set filter_finger_l 44.16

    # Pair gate wiring, one line a unit
    set pair_input(A1) inp
    set pair_input(A2) inp
    set pair_input(B1) inn
    set pair_input(B2) inn

    # Pair placement: every unit is drawn as two slices of half its width on a diagonal,
    # units A on the reference side (splitr, out1) and units B on the feedback side (splitf, diode)
    set pair_rows {{A1 B1 B2 A2} {B1 A1 A2 B2}}
    set pair_gate_buses {inp inn inp}

    # Drawing rules and output
    set strip 0.29
    set gap 0.6
    set ring 0.6
    set gds build/layout/viel_erramp.gds

    set wire_strips {{x offsets nets diode_net dummy strip_bottom gate_y buses} {
        # Diode-connect the strips of diode_net, and all of a dummy's, up to the gate bar; the rest go onto their buses
        set diode_strips {}
        foreach offset $offsets net $nets {
            set strip_x [expr {$x + $offset}]
            if {$net eq $diode_net || $dummy} {
                draw::vwire m1 $strip_x $strip_bottom [expr {$gate_y + 0.115}] 0.23
            }
            if {$net eq $diode_net} {
                lappend diode_strips $strip_x
            } else {
                draw::via 1 $strip_x [dict get $buses $net]
            }
        }
        if {$dummy} {
            draw::hwire m1 [expr {$x + [lindex $offsets 0] - 0.115}] [expr {$x + [lindex $offsets end] + 0.115}] $gate_y 0.23
        }
        return $diode_strips
    }}
    load viel_erramp
    select top cell
    select clear

    # Generate the device cells
    puts "viel_erramp: generating devices"
    set slice_w [expr {$pair_w / 2.0}]
    set pfet sky130_fd_pr__pfet_g5v0d10v5
    set nfet sky130_fd_pr__nfet_g5v0d10v5
    set mim sky130_fd_pr__cap_mim_m3_1
    set cell(source) [draw::device $pfet w $slice_w l $pair_source_l nf 1 guard 0]
    set cell(drain) [draw::device $pfet w $slice_w l $pair_drain_l nf 1 guard 0]
    set cell(tail) [draw::device $pfet w $bias_w l $bias_l nf $tail_units guard 0]
    set cell(diode) [draw::device $pfet w $bias_w l $bias_l nf $diode_units guard 0]
    set cell(load) [draw::device $pfet w $bias_w l $bias_l nf $load_units guard 0]
    set cell(pdummy) [draw::device $pfet w $bias_w l $bias_l nf 1 guard 0]
    set cell(island) [draw::device $nfet w $mirror_w l $mirror_l nf 2 guard 0]
    set cell(ndummy) [draw::device $nfet w $mirror_w l $mirror_l nf 1 guard 0]
    set cell(stage) [draw::device $nfet w $mirror_w l $stage_l nf $stage_units guard 0]
    set cell(cc) [draw::device $mim w $cc_side l $cc_side wmax [expr {$cc_side + 1}] lmax [expr {$cc_side + 1}]]
    set cell(cg) [draw::device $mim w $cg_side l $cg_side wmax [expr {$cg_side + 1}] lmax [expr {$cg_side + 1}]]
    set cell(cf) [draw::device $mim w $cf_side l $cf_side wmax [expr {$cf_side + 1}] lmax [expr {$cf_side + 1}]]
    set cell(filter) [draw::device sky130_fd_pr__res_high_po_0p35 w $filter_w l $filter_finger_l nx $filter_fingers snake 1 guard 0]
    set cell(gate_resistor) [draw::device sky130_fd_pr__res_high_po_2p85 w $gate_resistor_w l $gate_resistor_l guard 0]

    # Lay out the pair rows from the left, sharing a strip where both neighbours put the same net on it
    set row_strips {}
    set row_gates {}
    set row_slots {}
    set pair_end 0.0
    foreach units $pair_rows {
        set x 0.0
        set last ""
        set column 0
        set found_strips {}
        set found_gates {}
        set found_slots {}
        foreach unit $units {
            if {[string index $unit 0] eq "A"} {
                set split splitr
                set drain out1
            } else {
                set split splitf
                set drain diode
            }
            if {$column % 2 == 0} {
                set sequence [list $drain drain $split source tail]
            } else {
                set sequence [list tail source $split drain $drain]
            }
            if {$last eq [lindex $sequence 0]} {
                set x [expr {$x - $strip}]
            } else {
                if {$last ne ""} {set x [expr {$x + $gap}]}
                lappend found_strips [list [expr {$x + $strip / 2.0}] [lindex $sequence 0]]
            }
            set x [expr {$x + $strip}]
            set left $x
            foreach {kind net} [lrange $sequence 1 end] {
                set l [expr {$kind eq "source" ? $pair_source_l : $pair_drain_l}]
                lappend found_gates [list [expr {$x + $l / 2.0}] $kind]
                set x [expr {$x + $l}]
                set right $x
                lappend found_strips [list [expr {$x + $strip / 2.0}] $net]
                set x [expr {$x + $strip}]
            }
            lappend found_slots [list $unit $left $right]
            set last [lindex $sequence end]
            incr column
        }
        lappend row_strips $found_strips
        lappend row_gates $found_gates
        lappend row_slots $found_slots
        set pair_end [expr {max($pair_end, $x)}]
    }

    # Pair block outline, relative to the first strip and the top gate bus
    set rows [llength $pair_rows]
    set pair_contact [expr {$slice_w / 2.0 + 0.32}]
    set pair_pitch [expr {2 * ($pair_contact + 0.765)}]
    set dummy_width [expr {$pair_drain_l + 2 * $strip}]
    set dummy_x [list [expr {-$gap - $dummy_width / 2.0}] [expr {$pair_end + $gap + $dummy_width / 2.0}]]
    set pair_first [expr {-$gap - $dummy_width}]
    set pair_last [expr {$pair_end + $gap + $dummy_width}]
    set inner_left [expr {$pair_first - 1.5}]
    set inner_right [expr {$pair_last + 1.0}]
    set inner_top 0.8
    set inner_bottom [expr {-$rows * $pair_pitch - 0.8}]

    # NMOS row height, which sets how high the pair sits
    set mirror_contact [expr {$mirror_w / 2.0 + 0.275}]
    set nmos_half [expr {$ring + $mirror_contact + 0.115 + 0.6}]
    set nmos_top [expr {2 * $nmos_half}]

    # Place the pair block above the NMOS row, with room on its left for the input riser
    set pair_x [expr {4.6 + $ring - $inner_left}]
    set pair_y [expr {$nmos_top + 3.1 + $ring - $inner_bottom}]
    set pair_left [expr {$pair_x + $inner_left - $ring}]
    set pair_right [expr {$pair_x + $inner_right + $ring}]
    set pair_bottom [expr {$pair_y + $inner_bottom - $ring}]
    set pair_top [expr {$pair_y + $inner_top + $ring}]

    # Draw the pair well and its tap ring on tail
    puts "viel_erramp: drawing the pair"
    draw::rect nwell [expr {$pair_left - 0.6}] [expr {$pair_bottom - 0.6}] [expr {$pair_right + 0.6}] [expr {$pair_top + 0.6}]
    draw::tap_ring $pair_left $pair_bottom $pair_right $pair_top $ring mvnsd mvnsc

    set bus_y {}
    for {set b 0} {$b <= $rows} {incr b} {
        lappend bus_y [expr {$pair_y - $b * $pair_pitch}]
    }
    set drain_nets {tail splitr splitf out1 diode}
    for {set r 0} {$r < $rows} {incr r} {
        set row_y [expr {$pair_y - ($r + 0.5) * $pair_pitch}]
        set contact_y [expr {$row_y + $pair_contact}]

        # Place the slices and the dummies at the row ends
        foreach gate [lindex $row_gates $r] {
            lassign $gate x kind
            draw::place $cell($kind) [expr {$pair_x + $x}] $row_y
        }
        foreach x $dummy_x {
            draw::place $cell(drain) [expr {$pair_x + $x}] $row_y
        }

        # Spread the row's source-drain nets over metal 2 buses and drop a via from each strip
        set present {}
        foreach net $drain_nets {
            if {[lsearch -index 1 [lindex $row_strips $r] $net] >= 0} {lappend present $net}
        }
        set span [expr {$slice_w - 1.2}]
        set k 0
        foreach net $present {
            set drain_bus_y($r,$net) [expr {$row_y + $span / 2.0 - ($k + 0.5) * $span / [llength $present]}]
            incr k
        }
        foreach item [lindex $row_strips $r] {
            lassign $item x net
            draw::via 1 [expr {$pair_x + $x}] $drain_bus_y($r,$net)
        }

        # Tie each dummy's strips and gate to tail
        foreach x $dummy_x {
            set left_strip [expr {$pair_x + $x - $pair_drain_l / 2.0 - $strip / 2.0}]
            set right_strip [expr {$pair_x + $x + $pair_drain_l / 2.0 + $strip / 2.0}]
            foreach strip_x [list $left_strip $right_strip] {
                draw::via 1 $strip_x $drain_bus_y($r,tail)
                draw::vwire m1 $strip_x [expr {$row_y + $slice_w / 2.0 - 0.1}] [expr {$contact_y + 0.115}] 0.23
            }
            draw::hwire m1 [expr {$left_strip - 0.115}] [expr {$right_strip + 0.115}] $contact_y 0.23
        }

        # Join both gates of each slice, top and bottom, and run a stub to the bus of its unit's input
        foreach slot [lindex $row_slots $r] {
            lassign $slot unit left right
            set x0 [expr {$pair_x + $left + 0.02}]
            set x1 [expr {$pair_x + $right - 0.02}]
            foreach sign {1 -1} {
                set y [expr {$row_y + $sign * $pair_contact}]
                draw::rect m1 $x0 [expr {$y - 0.115}] $x1 [expr {$y + 0.115}]
            }
            set net $pair_input($unit)
            if {[lindex $pair_gate_buses $r] eq $net} {
                set sign 1
            } elseif {[lindex $pair_gate_buses [expr {$r + 1}]] eq $net} {
                set sign -1
            } else {
                error "viel_erramp: no $net gate bus next to pair row $r"
            }
            set target [expr {$row_y + $sign * $pair_pitch / 2.0}]
            set stub_x [expr {($x0 + $x1) / 2.0}]
            draw::rect m1 [expr {$stub_x - 0.15}] [expr {$row_y + $sign * $pair_contact}] [expr {$stub_x + 0.15}] $target
        }
    }

    # Draw the gate buses and take them out to the left edge on metal 2
    set bus_x0 [expr {$pair_x + $pair_first - 0.8}]
    set bus_x1 [expr {$pair_x + $pair_last + 0.2}]
    set input_riser [expr {$pair_left - 1.2}]
    for {set b 0} {$b <= $rows} {incr b} {
        set y [lindex $bus_y $b]
        draw::rect m1 $bus_x0 [expr {$y - 0.2}] $bus_x1 [expr {$y + 0.2}]
        draw::via 1 [expr {$bus_x0 + 0.2}] $y
        draw::rect m2 0 [expr {$y - 0.2}] [expr {$bus_x0 + 0.2}] [expr {$y + 0.2}]
    }

    # Join the buses of one input with a metal 3 riser
    foreach net [lsort -unique $pair_gate_buses] {
        set ys {}
        foreach name $pair_gate_buses y $bus_y {
            if {$name eq $net} {lappend ys $y}
        }
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        if {[llength $ys] > 1} {
            draw::rect m3 [expr {$input_riser - 0.25}] $low [expr {$input_riser + 0.25}] $high
            foreach y $ys {draw::via 2 $input_riser $y}
            set port($net) [list m3 $input_riser [expr {($low + $high) / 2.0}]]
        } else {
            set port($net) [list m2 0.3 $low]
        }
    }

    # Run the source-drain buses right: tail onto the ring, the others to metal 3 risers
    set riser_x {}
    set k 0
    foreach net {splitf diode out1 splitr} {
        dict set riser_x $net [expr {$pair_right + 1.0 + $k * 1.2}]
        incr k
    }
    for {set r 0} {$r < $rows} {incr r} {
        foreach net $drain_nets {
            if {![info exists drain_bus_y($r,$net)]} continue
            set y $drain_bus_y($r,$net)
            if {$net eq "tail"} {
                set x1 [expr {$pair_right - $ring / 2.0}]
                draw::via 1 $x1 $y
            } else {
                set x1 [dict get $riser_x $net]
                draw::via 2 $x1 $y
            }
            draw::rect m2 [expr {$pair_x + $pair_first}] [expr {$y - 0.3}] [expr {$x1 + 0.14}] [expr {$y + 0.3}]
        }
    }
    foreach net {splitf splitr} {
        set ys {}
        for {set r 0} {$r < $rows} {incr r} {lappend ys $drain_bus_y($r,$net)}
        set x [dict get $riser_x $net]
        draw::rect m3 [expr {$x - 0.25}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.25}] [tcl::mathfunc::max {*}$ys]
    }

    # NMOS row: dummy, mirror islands (unit A left, unit B right of a shared source), dummy, second stage, dummy
    puts "viel_erramp: drawing the mirror and the second stage"
    set island_width [expr {2 * $mirror_l + 3 * $strip}]
    set ndummy_width [expr {$mirror_l + 2 * $strip}]
    set stage_width [expr {$stage_units * $stage_l + ($stage_units + 1) * $strip}]
    set items [list [list ndummy $ndummy_width]]
    for {set i 0} {$i < $mirror_units} {incr i} {lappend items [list island $island_width]}
    lappend items [list ndummy $ndummy_width] [list stage $stage_width] [list ndummy $ndummy_width]
    set x [expr {$pair_left + $ring + 1.0}]
    set placed {}
    foreach item $items {
        lassign $item kind width
        lappend placed [list $kind [expr {$x + $width / 2.0}]]
        set x [expr {$x + $width + $gap}]
    }
    set n_left $pair_left
    set n_right [expr {$x - $gap + 1.0 + $ring}]
    draw::tap_ring $n_left 0 $n_right $nmos_top $ring mvpsd mvpsc

    set row_y $nmos_half
    set nmos_gate_y [expr {$row_y + $mirror_contact}]
    set nmos_bus(out1) [expr {$row_y + $mirror_w / 2.0 - 0.6}]
    set nmos_bus(vss) $row_y
    set nmos_bus(out) [expr {$row_y - $mirror_w / 2.0 + 0.6}]
    set mirror_gates {}
    set stage_gates {}
    set diode_strips {}
    foreach item $placed {
        lassign $item kind x
        draw::place $cell($kind) $x $row_y
        switch $kind {
            ndummy {
                set nets {vss vss}
                set offsets [draw::strips $mirror_l 1]
            }
            island {
                set nets {diode vss out1}
                set offsets [draw::strips $mirror_l 2]
                foreach g [draw::gates $mirror_l 2] {lappend mirror_gates [expr {$x + $g}]}
            }
            stage {
                set nets {}
                for {set i 0} {$i <= $stage_units} {incr i} {lappend nets [expr {$i % 2 ? "out" : "vss"}]}
                set offsets [draw::strips $stage_l $stage_units]
                foreach g [draw::gates $stage_l $stage_units] {lappend stage_gates [expr {$x + $g}]}
            }
        }

        # Diode-connect the A strips up to the gate bar, the rest onto their buses
        lappend diode_strips {*}[apply $wire_strips $x $offsets $nets diode \
            [expr {$kind eq "ndummy"}] [expr {$row_y + $mirror_w / 2.0 - 0.1}] $nmos_gate_y [array get nmos_bus]]
    }
    set half_gate [expr {$mirror_l / 2.0 - 0.02}]
    draw::rect m1 [expr {min([lindex $diode_strips 0] - 0.115, [lindex $mirror_gates 0] - $half_gate)}] [expr {$nmos_gate_y - 0.115}] \
        [expr {[lindex $mirror_gates end] + $half_gate}] [expr {$nmos_gate_y + 0.115}]
    set half_gate [expr {$stage_l / 2.0 - 0.02}]
    draw::hwire m1 [expr {[lindex $stage_gates 0] - $half_gate}] [expr {[lindex $stage_gates end] + $half_gate}] $nmos_gate_y 0.23

    # Tie the vss bus to the ring, climb from the out1 bus to the stage gates, take out to the right
    draw::hwire m2 [expr {$n_left + $ring / 2.0}] [expr {$n_right - $ring / 2.0}] $nmos_bus(vss) 0.5
    draw::via 1 [expr {$n_left + $ring / 2.0}] $nmos_bus(vss)
    draw::via 1 [expr {$n_right - $ring / 2.0}] $nmos_bus(vss)
    set jog [lindex $stage_gates 0]
    draw::hwire m2 [expr {[lindex $placed 0 1] - $ndummy_width / 2.0}] [expr {$jog + 0.14}] $nmos_bus(out1) 0.5
    draw::rect m2 [expr {$jog - 0.14}] $nmos_bus(out1) [expr {$jog + 0.14}] $nmos_gate_y
    draw::via 1 $jog $nmos_gate_y
    set out_riser [expr {$n_right + 1.0}]
    draw::hwire m2 [expr {[lindex $stage_gates 0] - $stage_l / 2.0}] [expr {$out_riser + 0.14}] $nmos_bus(out) 0.5
    draw::via 2 $out_riser $nmos_bus(out)

    # Bring the pair's out1 down onto its bus and its diode down onto the mirror gates
    set x [dict get $riser_x out1]
    draw::rect m3 [expr {$x - 0.25}] $nmos_bus(out1) [expr {$x + 0.25}] $drain_bus_y(0,out1)
    draw::via 2 $x $nmos_bus(out1)
    set x [dict get $riser_x diode]
    draw::rect m3 [expr {$x - 0.25}] $nmos_gate_y [expr {$x + 0.25}] $drain_bus_y(0,diode)
    draw::via {1 2} $x $nmos_gate_y
    set port(vss) [list m1 [expr {$n_left + $ring / 2.0}] [expr {$nmos_top / 2.0}]]

    # PMOS row: dummy, reference diode, tail, load, dummy, in one well on vaux
    puts "viel_erramp: drawing the reference diode, tail and load"
    set pmos_contact [expr {$bias_w / 2.0 + 0.32}]
    set pmos_half [expr {$pmos_contact + 0.115 + 0.6}]
    set p_bottom [expr {$pair_top + 0.6 + 3.0 + 0.6}]
    set row_y [expr {$p_bottom + $ring + $pmos_half}]
    set pmos_gate_y [expr {$row_y + $pmos_contact}]
    set p_top [expr {$row_y + $pmos_half + $ring}]
    set items [list [list pdummy 1] [list diode $diode_units] [list tail $tail_units] [list load $load_units] [list pdummy 1]]
    set x [expr {$pair_left + $ring + 1.0}]
    set placed {}
    foreach item $items {
        lassign $item kind nf
        set width [expr {$nf * $bias_l + ($nf + 1) * $strip}]
        lappend placed [list $kind $nf [expr {$x + $width / 2.0}] $width]
        set x [expr {$x + $width + $gap}]
    }
    set p_left $pair_left
    set p_right [expr {$x - $gap + 1.0 + $ring}]
    draw::rect nwell [expr {$p_left - 0.6}] [expr {$p_bottom - 0.6}] [expr {$p_right + 0.6}] [expr {$p_top + 0.6}]
    draw::tap_ring $p_left $p_bottom $p_right $p_top $ring mvnsd mvnsc

    set pmos_bus(tail) [expr {$row_y + $bias_w / 2.0 - 0.6}]
    set pmos_bus(vaux) $row_y
    set pmos_bus(out) [expr {$row_y - $bias_w / 2.0 + 0.6}]
    set bias_gates(ibn) {}
    set bias_gates(pbias) {}
    foreach item $placed {
        lassign $item kind nf x width
        draw::place $cell($kind) $x $row_y
        set offsets [draw::strips $bias_l $nf]
        set nets {}
        for {set i 0} {$i <= $nf} {incr i} {
            switch $kind {
                tail {lappend nets [expr {$i % 2 ? "tail" : "vaux"}]}
                diode {lappend nets [expr {$i % 2 ? "ibn" : "vaux"}]}
                load {lappend nets [expr {$i % 2 ? "out" : "vaux"}]}
                pdummy {lappend nets vaux}
            }
        }

        # Diode-connect the reference strip up to its gate bar, the rest onto their buses
        set found [apply $wire_strips $x $offsets $nets ibn \
            [expr {$kind eq "pdummy"}] [expr {$row_y + $bias_w / 2.0 - 0.1}] $pmos_gate_y [array get pmos_bus]]
        if {[llength $found]} {set ibn_strip [lindex $found end]}
        if {$kind ne "pdummy"} {
            set net [expr {$kind eq "diode" ? "ibn" : "pbias"}]
            foreach g [draw::gates $bias_l $nf] {lappend bias_gates($net) [expr {$x + $g}]}
        }
        set extent($kind) [list [expr {$x - $width / 2.0}] [expr {$x + $width / 2.0}]]
    }

    # Draw the ibn bar over the diode alone and the pbias bar across tail and load
    set half_gate [expr {$bias_l / 2.0 - 0.02}]
    set ibn_x0 [expr {[lindex $bias_gates(ibn) 0] - $half_gate}]
    draw::rect m1 $ibn_x0 [expr {$pmos_gate_y - 0.115}] [expr {$ibn_strip + 0.115}] [expr {$pmos_gate_y + 0.115}]
    set pbias_x0 [expr {[lindex $bias_gates(pbias) 0] - $half_gate}]
    draw::rect m1 $pbias_x0 [expr {$pmos_gate_y - 0.115}] [expr {[lindex $bias_gates(pbias) end] + $half_gate}] [expr {$pmos_gate_y + 0.115}]
    draw::via 1 [expr {$ibn_x0 + 0.2}] $pmos_gate_y
    draw::rect m2 0 [expr {$pmos_gate_y - 0.2}] [expr {$ibn_x0 + 0.33}] [expr {$pmos_gate_y + 0.2}]
    set port(ibn) [list m2 0.3 $pmos_gate_y]
    set port(vaux) [list m1 [expr {$p_left + $ring / 2.0}] [expr {($p_bottom + $p_top) / 2.0}]]

    # Tie the vaux bus to the ring and bring tail down onto the pair's ring
    draw::hwire m2 [expr {$p_left + $ring / 2.0}] [expr {$p_right - $ring / 2.0}] $pmos_bus(vaux) 0.5
    draw::via 1 [expr {$p_left + $ring / 2.0}] $pmos_bus(vaux)
    draw::via 1 [expr {$p_right - $ring / 2.0}] $pmos_bus(vaux)
    lassign $extent(tail) tail_x0 tail_x1
    draw::rect m2 $tail_x0 [expr {$pmos_bus(tail) - 0.25}] $tail_x1 [expr {$pmos_bus(tail) + 0.25}]
    set tail_riser [expr {(max($tail_x0, $pair_left) + min($tail_x1, $pair_right)) / 2.0}]
    set ring_y [expr {$pair_top - $ring / 2.0}]
    draw::rect m3 [expr {$tail_riser - 0.25}] $ring_y [expr {$tail_riser + 0.25}] $pmos_bus(tail)
    draw::via 2 $tail_riser $pmos_bus(tail)
    draw::via {1 2} $tail_riser $ring_y

    # Take the load's drains out to the right
    set load_riser [expr {$p_right + 1.0}]
    draw::rect m2 [lindex $extent(load) 0] [expr {$pmos_bus(out) - 0.25}] [expr {$load_riser + 0.14}] [expr {$pmos_bus(out) + 0.25}]
    draw::via 2 $load_riser $pmos_bus(out)

    # Place the filter resistor above the diode, with its pbias end over the start of the pbias bar
    puts "viel_erramp: drawing the bias filter"
    set filter_half_w [expr {($filter_fingers * $filter_w + ($filter_fingers - 1) * 0.48) / 2.0}]
    set filter_end [expr {$filter_half_w - $filter_w / 2.0}]
    set filter_x [expr {$pbias_x0 + 0.5 - $filter_end}]
    set filter_y [expr {$p_top + 2.5 + $filter_finger_l / 2.0}]
    set contact_y [expr {$filter_y - $filter_finger_l / 2.0 + 1.08}]
    draw::place $cell(filter) $filter_x $filter_y

    # Contact the li ends and drop them on metal 2 onto the ibn line and the pbias bar
    foreach {net side} {ibn -1 pbias 1} {
        set x [expr {$filter_x + $side * $filter_end}]
        draw::rect mcon [expr {$x - 0.085}] [expr {$contact_y - 0.5}] [expr {$x + 0.085}] [expr {$contact_y + 0.5}]
        draw::rect m1 [expr {$x - 0.145}] [expr {$contact_y - 0.56}] [expr {$x + 0.145}] [expr {$contact_y + 0.56}]
        draw::via 1 $x $contact_y
        draw::vwire m2 $x $pmos_gate_y $contact_y 0.26
        set filter_contact($net) $x
    }
    draw::via 1 $filter_contact(pbias) $pmos_gate_y

    # Place Cf right of the resistor, its top plate on the pbias end by metal 4, its bottom plate on the ring
    set cf_half_w [expr {$cf_side / 2.0 + 0.93}]
    set cf_half_h [expr {$cf_side / 2.0 + 0.2}]
    set cf_x [expr {$filter_x + $filter_half_w + 2.0 + $cf_half_w}]
    set cf_y [expr {$contact_y - 2.0 + $cf_half_h}]
    draw::place $cell(cf) $cf_x $cf_y
    set x $filter_contact(pbias)
    draw::via {2 3} $x $contact_y
    draw::rect m3 [expr {$x - 0.25}] [expr {$contact_y - 0.25}] [expr {$x + 0.25}] [expr {$contact_y + 0.25}]
    draw::rect m4 [expr {$x - 0.3}] [expr {$contact_y - 0.5}] [expr {$cf_x - $cf_half_w + 1.5}] [expr {$contact_y + 0.5}]
    set y [expr {$p_top - $ring / 2.0}]
    draw::via {1 2} $cf_x $y
    draw::rect m3 [expr {$cf_x - 0.25}] $y [expr {$cf_x + 0.25}] [expr {$cf_y - $cf_half_h + 0.5}]

    # Place Cc right of the transistors above the NMOS row, the gate resistor and Cg right of Cc
    puts "viel_erramp: placing Cc, Cg and the gate resistor"
    set column_right [expr {max($p_right, $cf_x + $cf_half_w, [dict get $riser_x splitr] + 0.25, $load_riser + 0.2)}]
    set cc_half_w [expr {$cc_side / 2.0 + 0.93}]
    set cc_half_h [expr {$cc_side / 2.0 + 0.2}]
    set cg_half_w [expr {$cg_side / 2.0 + 0.93}]
    set cg_half_h [expr {$cg_side / 2.0 + 0.2}]
    set gate_resistor_half_w [expr {$gate_resistor_w / 2.0 + 0.2}]
    set cc_x [expr {$column_right + 2.5 + $cc_half_w}]
    set cc_y [expr {$nmos_top + 2.0 + $cc_half_h}]
    set gate_resistor_x [expr {$cc_x + $cc_half_w + 1.0 + $gate_resistor_half_w}]
    set cg_frame_half_w [expr {$cg_frame / 2.0 + 0.93}]
    set cg_x [expr {$gate_resistor_x + $gate_resistor_half_w + 1.0 + 2 * $cg_frame_half_w - $cg_half_w}]
    set cg_y $cg_half_h
    draw::place $cell(cc) $cc_x $cc_y
    draw::place $cell(cg) $cg_x $cg_y
    set cc_left [expr {$cc_x - $cc_half_w}]
    set cc_right [expr {$cc_x + $cc_half_w}]
    set cc_bottom [expr {$cc_y - $cc_half_h}]
    set cc_top [expr {$cc_y + $cc_half_h}]
    set cg_left [expr {$cg_x - $cg_half_w}]
    set gate_resistor_y [expr {($cc_bottom + min($cc_top, $cg_frame + 0.4)) / 2.0}]
    draw::place $cell(gate_resistor) $gate_resistor_x $gate_resistor_y
    set channel [expr {$cc_left - 1.5}]

    # Join splitr to the top plate of Cc on metal 4, stepping down in the channel if Cc ends lower
    set x [dict get $riser_x splitr]
    set y [expr {($drain_bus_y(0,splitr) + $drain_bus_y([expr {$rows - 1}],splitr)) / 2.0}]
    set land [expr {min($y, $cc_top - 2.0)}]
    draw::via 3 $x $y
    draw::rect m4 [expr {$x - 0.3}] [expr {$y - 0.5}] [expr {$channel + 0.5}] [expr {$y + 0.5}]
    draw::rect m4 [expr {$channel - 0.5}] $land [expr {$channel + 0.5}] $y
    draw::rect m4 [expr {$channel - 0.5}] [expr {$land - 0.5}] [expr {$cc_left + 1.5}] [expr {$land + 0.5}]

    # Join the second stage and the load to the bottom plate of Cc on metal 3
    set land [expr {min(max($out_riser, $cc_left + 1.0), $cc_right - 3.0)}]
    draw::hwire m3 [expr {min($out_riser, $land) - 0.25}] [expr {max($out_riser, $land) + 0.25}] $nmos_bus(out) 0.5
    draw::rect m3 [expr {$land - 0.25}] $nmos_bus(out) [expr {$land + 0.25}] [expr {$cc_bottom + 0.5}]
    set y $pmos_bus(out)
    set land [expr {min($y, $cc_top - 1.0)}]
    draw::rect m3 [expr {$load_riser - 0.25}] [expr {$y - 0.25}] [expr {$channel + 0.25}] [expr {$y + 0.25}]
    draw::rect m3 [expr {$channel - 0.25}] $land [expr {$channel + 0.25}] $y
    draw::rect m3 [expr {$channel - 0.25}] [expr {$land - 0.25}] [expr {$cc_left + 0.5}] [expr {$land + 0.25}]

    # Join the bottom plate of Cc to the gate resistor on metal 3 and the resistor to the top plate of Cg on metal 4
    set y [expr {$gate_resistor_y + $gate_resistor_l / 2.0 + 1.0}]
    draw::via {1 2} $gate_resistor_x $y
    draw::hwire m3 [expr {$cc_right - 1.0}] [expr {$gate_resistor_x + 0.25}] $y 1.0

    # Bring the gate out to the right edge on metal 2, beneath Cg, for a short route to the pass device
    set right_edge [expr {$cg_x + $cg_half_w}]
    draw::hwire m2 [expr {$gate_resistor_x - 0.14}] $right_edge $y 1.0
    set port(out) [list m2 [expr {$right_edge - 0.15}] $y]
    set y [expr {$gate_resistor_y - $gate_resistor_l / 2.0 - 1.0}]
    draw::via {1 2 3} $gate_resistor_x $y
    draw::rect m3 [expr {$gate_resistor_x - 0.25}] [expr {$y - 0.25}] [expr {$gate_resistor_x + 0.25}] [expr {$y + 0.25}]
    draw::hwire m4 [expr {$gate_resistor_x - 0.25}] [expr {$cg_left + 1.5}] $y 1.0

    # Strap the NMOS ring to the bottom plate of Cg along the bottom edge
    draw::via {1 2} [expr {$n_right - $ring / 2.0}] [expr {$ring / 2.0}]
    draw::rect m3 [expr {$n_right - $ring / 2.0 - 0.2}] 0 [expr {$cg_left + 0.5}] $ring

    # Label the ports in the order of the schematic
    set ports {}
    foreach name {vaux vss ibn inp inn out} {
        lappend ports [list $name {*}$port($name)]
    }
    draw::ports $ports
    draw::write viel_erramp $gds
}

draw_viel_erramp
quit -noprompt
