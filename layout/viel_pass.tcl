# VIEL pass device layout

proc draw_viel_pass {} {

    # set the rows and the generator geometry
    # Offsets below are those of the kit's nfet_01v8_lvt generator at w = 10, l = 0.5,
    # measured from the lower left centre line of each device's own p-tap ring.
    set follower_rows 5
    set cascode_rows 7
    set fingers 60
    set finger_pitch 0.79
    set first_column 0.57
    set column_bottom 0.785
    set column_top 10.785
    set pad_low {0.395 0.625}
    set pad_high {10.945 11.175}
    set pad_left 0.735
    set pad_width 0.46
    set ring_x [expr {($fingers - 1) * $finger_pitch + 1.93}]
    set ring_y 11.57

    # plan the wells
    # The follower sits at the bottom in its deep n-well on VOUT, the cascode above it in its
    # own deep n-well on its source, and the two deep n-wells stand 6.3 um apart (dnwell.3).
    set well_left -2.6
    set well_margin 1.2
    set nwell_ring 2.0
    set dnwell_inset 0.5
    set dnwell_space 6.3
    set guard_gap 1.0
    set tap_width 0.6
    set follower_top [expr {$follower_rows * $ring_y}]
    set cascode_base [expr {$follower_top + 2 * ($well_margin + $nwell_ring - $dnwell_inset) + $dnwell_space}]
    set cascode_top [expr {$cascode_base + $cascode_rows * $ring_y}]

    # plan the wiring
    # The drain bus fills the gap between the arrays and, being wider than 3 um, stands 0.28 um
    # from the follower's source columns and the cascode's input columns (met2.3b).
    set strip_half 0.25
    set trunk {-1.6 -0.6}
    set vout_bus {-3.6 -0.6}
    set drain_bus [list [expr {$follower_top - 0.305}] [expr {$cascode_base + $column_bottom - 0.48}]]
    set vin_bus [list [expr {$cascode_top - 0.35}] [expr {$cascode_top + 2.65}]]
    set bus_left [expr {$first_column - 0.5}]
    set bus_right [expr {$ring_x - 0.4}]

    # paint one rectangle given in microns
    set rect {{layer x1 y1 x2 y2} {
        box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
        paint $layer
    }}

    # draw a tap ring of diffusion, contacts, li and metal 1 on a centre line
    # Contacts stop 0.4 um short of the corners, which keeps them clear of the crossing sides.
    set tap_ring {{rect diff contact x1 y1 x2 y2 width} {
        set half [expr {$width / 2.0}]
        set sides [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2]
        foreach {sx1 sy1 sx2 sy2} $sides {
            apply $rect $diff [expr {$sx1 - $half}] [expr {$sy1 - $half}] \
                [expr {$sx2 + $half}] [expr {$sy2 + $half}]
            foreach layer {li m1} {
                apply $rect $layer [expr {$sx1 - 0.2}] [expr {$sy1 - 0.2}] \
                    [expr {$sx2 + 0.2}] [expr {$sy2 + 0.2}]
            }
        }
        foreach {sx1 sy1 sx2 sy2} $sides {
            if {$sy1 == $sy2} {
                set cut [list [expr {$sx1 + 0.4}] [expr {$sy1 - 0.085}] [expr {$sx2 - 0.4}] [expr {$sy2 + 0.085}]]
            } else {
                set cut [list [expr {$sx1 - 0.085}] [expr {$sy1 + 0.4}] [expr {$sx2 + 0.085}] [expr {$sy2 - 0.4}]]
            }
            apply $rect $contact {*}$cut
            apply $rect mcon {*}$cut
        }
    }}

    # paint an isolated p-well over rows from base to top, with its n-well ring and deep n-well
    # Returns the n-well's outer edge and the centre line of its ring.
    set isolated_well {{rect tap_ring base top} {
        upvar 1 well_left px1 well_margin margin nwell_ring ring dnwell_inset inset tap_width tap ring_x ring_x
        set py1 [expr {$base - $margin}]
        set px2 [expr {$ring_x + $margin}]
        set py2 [expr {$top + $margin}]
        apply $rect pwell $px1 $py1 $px2 $py2
        set nx1 [expr {$px1 - $ring}]
        set ny1 [expr {$py1 - $ring}]
        set nx2 [expr {$px2 + $ring}]
        set ny2 [expr {$py2 + $ring}]
        apply $rect nwell $nx1 $ny1 $nx2 $py1
        apply $rect nwell $nx1 $py2 $nx2 $ny2
        apply $rect nwell $nx1 $py1 $px1 $py2
        apply $rect nwell $px2 $py1 $nx2 $py2
        apply $rect dnwell [expr {$nx1 + $inset}] [expr {$ny1 + $inset}] \
            [expr {$nx2 - $inset}] [expr {$ny2 - $inset}]
        set half [expr {$ring / 2.0}]
        set centre [list [expr {$nx1 + $half}] [expr {$ny1 + $half}] [expr {$nx2 - $half}] [expr {$ny2 - $half}]]
        apply $tap_ring $rect nsd nsc {*}$centre $tap
        return [list $nx1 $ny1 $nx2 $ny2 {*}$centre]
    }}

    # start the cell
    load viel_pass -force
    box values 0 0 0 0

    # place the follower rows, then the cascode rows, rings shared between neighbours
    magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xm1 w 10 l 0.5 nf $fingers guard 1 viagr 100
    set device [instance list celldef xm1]
    set placements {}
    for {set row 1} {$row < $follower_rows} {incr row} {
        lappend placements xm[expr {$row + 1}] [expr {$row * $ring_y}]
    }
    for {set row 0} {$row < $cascode_rows} {incr row} {
        lappend placements xc[expr {$row + 1}] [expr {$cascode_base + $row * $ring_y}]
    }
    foreach {name y} $placements {
        box values 0um [format %.3fum $y] 0um [format %.3fum $y]
        getcell $device
        identify $name
    }

    # paint both wells
    set follower_well [apply $isolated_well $rect $tap_ring 0 $follower_top]
    set cascode_well [apply $isolated_well $rect $tap_ring $cascode_base $cascode_top]
    lassign $follower_well nx1 ny1 nx2 - - follower_ring_bottom
    lassign $cascode_well - cascode_ny1 - ny2 - cascode_ring_bottom

    # surround both wells with the substrate guard ring, with a tap strip between them
    set gx1 [expr {$nx1 - $guard_gap - $tap_width / 2.0}]
    set gy1 [expr {$ny1 - $guard_gap - $tap_width / 2.0}]
    set gx2 [expr {$nx2 + $guard_gap + $tap_width / 2.0}]
    set gy2 [expr {$ny2 + $guard_gap + $tap_width / 2.0}]
    apply $tap_ring $rect psd psc $gx1 $gy1 $gx2 $gy2 $tap_width
    set middle [expr {([lindex $follower_well 3] + $cascode_ny1) / 2.0}]
    set half_tap [expr {$tap_width / 2.0}]
    apply $rect psd $gx1 [expr {$middle - $half_tap}] $gx2 [expr {$middle + $half_tap}]
    foreach layer {li m1} {
        apply $rect $layer $gx1 [expr {$middle - 0.2}] $gx2 [expr {$middle + 0.2}]
    }
    foreach layer {psc mcon} {
        apply $rect $layer [expr {$gx1 + 0.4}] [expr {$middle - 0.085}] [expr {$gx2 - 0.4}] [expr {$middle + 0.085}]
    }

    # widen source and drain columns for via 1 and strap them on metal 2
    # Follower: drains (even columns) up to the drain bus, sources (odd) down to the VOUT bus.
    # Cascode: drains (even) up to the VIN bus, sources (odd) down to the drain bus.
    set follower_last [expr {($follower_rows - 1) * $ring_y + $column_top}]
    set cascode_last [expr {$cascode_base + ($cascode_rows - 1) * $ring_y + $column_top}]
    for {set column 0} {$column <= $fingers} {incr column} {
        set x [expr {$first_column + $column * $finger_pitch}]
        foreach {name y0} [concat [list xm1 0] $placements] {
            apply $rect m1 [expr {$x - 0.13}] [expr {$y0 + $column_bottom}] \
                [expr {$x + 0.13}] [expr {$y0 + $column_top}]
            apply $rect via1 [expr {$x - 0.13}] [expr {$y0 + $column_bottom + 0.03}] \
                [expr {$x + 0.13}] [expr {$y0 + $column_top - 0.03}]
        }
        set x1 [expr {$x - $strip_half}]
        set x2 [expr {$x + $strip_half}]
        if {$column % 2 == 0} {
            apply $rect m2 $x1 [expr {$column_bottom - 0.2}] $x2 [lindex $drain_bus 0]
            apply $rect m2 $x1 [expr {$cascode_base + $column_bottom - 0.2}] $x2 [lindex $vin_bus 0]
        } else {
            apply $rect m2 $x1 [lindex $vout_bus 1] $x2 [expr {$follower_last + 0.2}]
            apply $rect m2 $x1 [lindex $drain_bus 1] $x2 [expr {$cascode_last + 0.2}]
        }
    }

    # paint the buses
    apply $rect m2 $bus_left [lindex $vin_bus 0] $bus_right [lindex $vin_bus 1]
    apply $rect m2 $bus_left [lindex $drain_bus 0] $bus_right [lindex $drain_bus 1]
    apply $rect m2 [lindex $trunk 0] [lindex $vout_bus 0] \
        [expr {$ring_x + 0.6}] [lindex $vout_bus 1]

    # tie the follower's body rings and n-well ring to the VOUT bus
    apply $rect m1 [expr {$ring_x - 0.13}] [expr {[lindex $vout_bus 0] + 0.3}] \
        [expr {$ring_x + 0.13}] [expr {$follower_top - 0.025}]
    apply $rect via1 [expr {$ring_x - 0.13}] [expr {[lindex $vout_bus 0] + 0.35}] \
        [expr {$ring_x + 0.13}] [expr {[lindex $vout_bus 1] - 0.05}]
    apply $rect via1 $first_column [expr {$follower_ring_bottom - 0.13}] \
        [expr {$ring_x - 0.6}] [expr {$follower_ring_bottom + 0.13}]

    # tie the cascode's body rings and n-well ring to the drain bus
    # Its deep n-well goes on its own source too, which keeps VIN's ripple off the drain
    # through the well junction and leaves that junction without bias.
    apply $rect m1 [expr {$ring_x - 0.13}] [expr {$cascode_ring_bottom - 0.2}] \
        [expr {$ring_x + 0.13}] [expr {$cascode_top - 0.025}]
    apply $rect via1 $first_column [expr {$cascode_ring_bottom - 0.13}] \
        [expr {$ring_x - 0.6}] [expr {$cascode_ring_bottom + 0.13}]

    # join the poly contacts with gate bars and a trunk on the left, one for each array
    set bar_right [expr {$pad_left + ($fingers - 1) * $finger_pitch + $pad_width}]
    foreach {name y0} [concat [list xm1 0] $placements] {
        foreach pad [list $pad_low $pad_high] {
            apply $rect m1 [lindex $trunk 0] [expr {$y0 + [lindex $pad 0]}] \
                $bar_right [expr {$y0 + [lindex $pad 1]}]
        }
    }
    set follower_trunk [list [lindex $pad_low 0] [expr {($follower_rows - 1) * $ring_y + [lindex $pad_high 1]}]]
    set cascode_trunk [list [expr {$cascode_base + [lindex $pad_low 0]}] \
        [expr {$cascode_base + ($cascode_rows - 1) * $ring_y + [lindex $pad_high 1]}]]
    foreach span [list $follower_trunk $cascode_trunk] {
        apply $rect m1 [lindex $trunk 0] [lindex $span 0] [lindex $trunk 1] [lindex $span 1]
    }

    # label the ports in the order of the schematic
    set middle_x [expr {($bus_left + $bus_right) / 2.0}]
    set trunk_x [expr {([lindex $trunk 0] + [lindex $trunk 1]) / 2.0}]
    set ports [list \
        vin   m2 $middle_x [expr {([lindex $vin_bus 0] + [lindex $vin_bus 1]) / 2.0}] \
        cgate m1 $trunk_x [expr {([lindex $cascode_trunk 0] + [lindex $cascode_trunk 1]) / 2.0}] \
        drain m2 $middle_x [expr {([lindex $drain_bus 0] + [lindex $drain_bus 1]) / 2.0}] \
        gate  m1 $trunk_x [expr {([lindex $follower_trunk 0] + [lindex $follower_trunk 1]) / 2.0}] \
        vout  m2 -0.1 [expr {([lindex $vout_bus 0] + [lindex $vout_bus 1]) / 2.0}] \
        vss   m1 [expr {($gx1 + $gx2) / 2.0}] [expr {$gy1 - 0.15}]]
    set index 1
    foreach {name layer x y} $ports {
        box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
        label $name c $layer
        port make $index
        incr index
    }

    # report the outline and write the GDS
    select top cell
    lassign [lmap value [box values] {magic::i2u $value}] x0 y0 x1 y1
    puts [format "viel_pass: %.3f x %.3f um, %.0f um2" [expr {$x1 - $x0}] [expr {$y1 - $y0}] \
        [expr {($x1 - $x0) * ($y1 - $y0)}]]
    file mkdir build/layout
    gds write build/layout/viel_pass.gds
}

draw_viel_pass
quit -noprompt
