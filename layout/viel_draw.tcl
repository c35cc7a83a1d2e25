# VIEL drawing steps
# Coordinates are in um and snap to the 5 nm grid.

namespace eval draw {}

# paint a rectangle given by two corners
proc draw::rect {layer x0 y0 x1 y1} {
    set corners {}
    foreach value [list [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]] {
        lappend corners [format %.3fum [expr {round($value * 200) / 200.0}]]
    }
    box values {*}$corners
    paint $layer
}

# paint a wire by its centre line
proc draw::hwire {layer x0 x1 y width} {
    draw::rect $layer $x0 [expr {$y - $width / 2.0}] $x1 [expr {$y + $width / 2.0}]
}

proc draw::vwire {layer x y0 y1 width} {
    draw::rect $layer [expr {$x - $width / 2.0}] $y0 [expr {$x + $width / 2.0}] $y1
}

# drop a stack of single vias centred on a point, levels from {1 2 3 4}
proc draw::via {levels x y} {
    # Snap the centre first, so that rounding never leaves a cut under its minimum size.
    set column [expr {round($x * 200)}]
    set row [expr {round($y * 200)}]
    foreach level $levels {
        set half [dict get {1 26 2 28 3 32 4 118} $level]
        set corners {}
        foreach value [list [expr {$column - $half}] [expr {$row - $half}] [expr {$column + $half}] [expr {$row + $half}]] {
            lappend corners [format %.3fum [expr {$value / 200.0}]]
        }
        box values {*}$corners
        sky130::via${level}_draw
    }
}

# generate a kit device as a cell definition and return its name
# The generator places an instance, which is deleted so that the caller places its own copies.
proc draw::device {model args} {
    box values 0 0 0 0
    magic::gencell sky130::$model draw_new {*}$args
    set cell [instance list celldef draw_new]
    select clear
    select cell draw_new
    delete
    select clear
    return $cell
}

# place a copy of a cell with its origin at a point
proc draw::place {cell x y} {
    set x [format %.3fum [expr {round($x * 200) / 200.0}]]
    set y [format %.3fum [expr {round($y * 200) / 200.0}]]
    getcell $cell child 0 0 parent $x $y
}

# measure the extent of a layer in a generated cell, in um
proc draw::extent {cell layer} {
    load $cell
    select top cell
    select area $layer
    set found [lmap value [select bbox] {magic::i2u $value}]
    select clear
    return $found
}

# place a device with its channel's bottom at a height, return the gate contact line
proc draw::place_device {cell channel contact x bottom} {
    set y [expr {$bottom - [lindex $channel 1]}]
    draw::place $cell $x $y
    return [expr {$y + ([lindex $contact 1] + [lindex $contact 3]) / 2.0}]
}

# source-drain strip centres of a generated device, from its centre
proc draw::strips {l nf} {
    set half [expr {($nf * $l + ($nf + 1) * 0.29) / 2.0}]
    set found {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend found [expr {-$half + 0.145 + $i * ($l + 0.29)}]
    }
    return $found
}

# gate centres of a generated device, from its centre
proc draw::gates {l nf} {
    set half [expr {($nf * $l + ($nf + 1) * 0.29) / 2.0}]
    set found {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend found [expr {-$half + 0.29 + $l / 2.0 + $i * ($l + 0.29)}]
    }
    return $found
}

# paint a contacted tap ring of width w inside a rectangle
proc draw::tap_ring {x0 y0 x1 y1 w diffusion contact} {
    foreach {a0 b0 a1 b1 across} [list \
            $x0 $y0 $x1 [expr {$y0 + $w}] 0 \
            $x0 [expr {$y1 - $w}] $x1 $y1 0 \
            $x0 $y0 [expr {$x0 + $w}] $y1 1 \
            [expr {$x1 - $w}] $y0 $x1 $y1 1] {
        draw::rect $diffusion $a0 $b0 $a1 $b1
        draw::rect m1 $a0 $b0 $a1 $b1

        # Keep the contacts off the corners, where the sides overlap
        if {$across} {
            set mid [expr {($a0 + $a1) / 2.0}]
            set local [list [expr {$mid - 0.085}] [expr {$b0 + $w + 0.22}] [expr {$mid + 0.085}] [expr {$b1 - $w - 0.22}]]
            set cut [list [expr {$mid - 0.085}] [expr {$b0 + $w + 0.3}] [expr {$mid + 0.085}] [expr {$b1 - $w - 0.3}]]
        } else {
            set mid [expr {($b0 + $b1) / 2.0}]
            set local [list [expr {$a0 + $w + 0.22}] [expr {$mid - 0.085}] [expr {$a1 - $w - 0.22}] [expr {$mid + 0.085}]]
            set cut [list [expr {$a0 + $w + 0.3}] [expr {$mid - 0.085}] [expr {$a1 - $w - 0.3}] [expr {$mid + 0.085}]]
        }
        draw::rect li {*}$local
        draw::rect $contact {*}$cut
        draw::rect mcon {*}$cut
    }
}

# label the ports in the order of the schematic, each as {name layer x y}
# Each label sits on a 0.3 um square of its own metal.
proc draw::ports {ports} {
    set index 0
    foreach item $ports {
        lassign $item name layer x y
        draw::rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        label $name c $layer
        port make [incr index]
    }
}

# report the open cell's outline and write its GDS
proc draw::write {cell gds} {
    select top cell
    lassign [box values] x0 y0 x1 y1
    set width [magic::i2u [expr {$x1 - $x0}]]
    set height [magic::i2u [expr {$y1 - $y0}]]
    puts [format "%s: %.3f x %.3f um, %.0f um2" $cell $width $height [expr {$width * $height}]]
    file mkdir [file dirname $gds]
    gds write $gds
    puts "$cell: wrote $gds"
}

# fill a rectangle with via arrays, levels from {1 2 3 4}
# Magic cuts a via area into the kit's array of cuts when it writes the GDS.
proc draw::via_area {levels x0 y0 x1 y1} {
    foreach level $levels {
        set corners {}
        foreach value [list $x0 $y0 $x1 $y1] {
            lappend corners [format %.3fum [expr {round($value * 200) / 200.0}]]
        }
        box values {*}$corners
        sky130::via${level}_draw
    }
}

# read a drawn cell's box and the centres of the named port labels in um
proc draw::outline {cell names} {
    load $cell
    select top cell
    set found [dict create box [lmap value [box values] {magic::i2u $value}]]
    foreach name $names {
        findlabel $name
        lassign [lmap value [box values] {magic::i2u $value}] x0 y0 x1 y1
        dict set found $name [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
    }
    return $found
}
