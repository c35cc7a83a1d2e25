# VIEL VIN-present detector layout

source layout/viel_draw.tcl

# join a terminal to its track with a metal 2 stub
proc stub {x y track_y} {
    draw::via 1 $x $y
    draw::vwire m2 $x [expr {min($y, $track_y) - 0.18}] [expr {max($y, $track_y) + 0.18}] 0.3
    draw::via 1 $x $track_y
}

# sizes, as in cir/viel_vinok.spice
set unit_w 0.35
set unit_l 57
set unit_count 32

# transistors: w, l, left strip, gate, right strip
# Each drain is the left strip, so that both halves of a pair face the same way.
array set device {
    xmsw {1 0.5 bot en_a vss}
    xmhy {1 0.5 hys ok vdiv}
    xmn1 {2 4 d1 d1 vss}
    xmn2 {2 4 d2 d1 vss}
    xmn3 {2 4 cmp d2 vss}
    xmoff {0.42 0.5 cmp en_ab vss}
    xmo1n {0.42 1 okb cmp vss}
    xmo2n {0.5 0.5 ok okb vss}
    xmt {2 8 tail pgate vaux}
    xmp1 {4 2 d1 vref tail}
    xmp2 {4 2 d2 vdiv tail}
    xmp3 {2 8 cmp pgate vaux}
    xmo1p {0.42 1 okb cmp vaux}
    xmo2p {1 0.5 ok okb vaux}
}
set nmos {xmsw xmhy xmn1 xmn2 xmn3 xmoff xmo1n xmo2n}
set pmos {xmt xmp1 xmp2 xmp3 xmo1p xmo2p}

# columns from the left, nmos row below and pmos row above
# The first device of each row starts on the column's line, so that the pmos drains
# stand right over the nmos drains of the same net and no two stubs cross.
set columns {
    {{xmsw xmhy} {xmt}}
    {{xmn1} {xmp1}}
    {{xmn2} {xmp2}}
    {{xmn3 xmoff} {xmp3}}
    {{xmo1n} {xmo1p}}
    {{xmo2n} {xmo2p}}
}

# channel tracks from the bottom: nmos nets, shared nets, pmos nets
set tracks {bot hys en_a en_ab vdiv ok d1 d2 cmp okb tail vref pgate}

# port risers after vin, and the divider taps between the row and the risers
set risers {vaux vss vref pgate en_a en_ab ok}
set taps {bot vdiv hys}

# drawing rules and output
set ring 0.6
set edge 0.185
set clear 1.0
set gap 1.5
set pitch 0.83
set track_pitch 0.6
set riser_pitch 0.8
set well_gap 2.5
set gds build/layout/viel_vinok.gds

load viel_vinok
select top cell
select clear

# generate the device cells
puts "viel_vinok: generating devices"
set unit [draw::device sky130_fd_pr__res_high_po_0p35 w $unit_w l $unit_l guard 0]
foreach name [concat $nmos $pmos] {
    lassign $device($name) w l
    set type [expr {$name in $nmos ? "nfet" : "pfet"}]
    set key "$type $w $l"
    if {![info exists generated($key)]} {
        set contacts [expr {$type eq "nfet" ? {topc 1 botc 0} : {topc 0 botc 1}}]
        set generated($key) [draw::device sky130_fd_pr__${type}_g5v0d10v5 w $w l $l nf 1 guard 0 {*}$contacts]
    }
    set cell($name) $generated($key)
}

# measure each device's outline, channel, poly and gate contact from its centre
foreach name [concat $nmos $pmos] {
    set channel($name) [draw::extent $cell($name) [expr {$name in $nmos ? "mvnmos" : "mvpmos"}]]
    set contact($name) [draw::extent $cell($name) polycont]
    set poly($name) [draw::extent $cell($name) poly]
    load $cell($name)
    select top cell
    set outline($name) [lmap value [box values] {magic::i2u $value}]
}
set head [draw::extent $unit xpolycontact]
set head_metal [draw::extent $unit metal1]
set body [draw::extent $unit ppolyres]
load viel_vinok

# find each device's reach and gate via from its left strip
# A gate under 2 um long leaves no room for a via between the strips, so its contact
# bar runs out over the right strip to a via beyond it.
foreach name [concat $nmos $pmos] {
    lassign $device($name) w l
    lassign [draw::strips $l 1] left right
    set offset($name) $left
    set right_strip($name) [expr {$right - $left}]
    set gate_via($name) [expr {$l >= 2 ? -$left : $right - $left + 0.6}]
    set low($name) [expr {[lindex $outline($name) 0] - $left}]
    set high($name) [expr {max([lindex $outline($name) 2] - $left, $gate_via($name) + 0.18)}]
}

# plan the divider row inside the ring
set inner [expr {$edge + $ring}]
set row_y [expr {$inner + $clear - [lindex $head 1]}]
set first_x [expr {$inner + $clear + $unit_w / 2.0}]
set row_x {}
for {set i 0} {$i <= $unit_count + 1} {incr i} {
    lappend row_x [expr {$first_x + $i * $pitch}]
}

# find the metal 1 of the lower and upper heads
# The kit's metal stops 0.03 um inside the contact's end and 0.025 um past the body.
set band [expr {[lindex $head 3] - [lindex $body 3] - 0.055}]
set low_band [list [expr {$row_y + [lindex $head_metal 1]}] [expr {$row_y + [lindex $head_metal 1] + $band}]]
set high_band [list [expr {$row_y + [lindex $head_metal 3] - $band}] [expr {$row_y + [lindex $head_metal 3]}]]
set band_y [expr {([lindex $low_band 0] + [lindex $low_band 1]) / 2.0}]
set top_inner [expr {$row_y + [lindex $head 3] + $clear}]

# plan the taps beside the row, each on its own level in the lower heads
# The leftmost tap turns up first, so it takes the highest level and no two cross.
set x [expr {[lindex $row_x end] + $unit_w / 2.0 + 0.8}]
set level [expr {$band_y + 0.6}]
foreach net $taps {
    set tap_x($net) $x
    set tap_y($net) $level
    set x [expr {$x + 0.7}]
    set level [expr {$level - 0.6}]
}

# plan the port risers in the order of the schematic
set x [expr {$x + 0.2}]
foreach net $risers {
    set riser($net) $x
    set x [expr {$x + $riser_pitch}]
}

# place the columns, aligning the left strips of each column's first devices
set line [expr {$x + $gap}]
foreach column $columns {
    set strip_line $line
    foreach names $column {
        set strip_line [expr {max($strip_line, $line - $low([lindex $names 0]))}]
    }
    set right $line
    foreach names $column {
        set x $strip_line
        set previous ""
        foreach name $names {
            if {$previous ne ""} {
                set x [expr {$x + $high($previous) + $gap - $low($name)}]
            }
            set strip_x($name) $x
            set previous $name
        }
        set right [expr {max($right, $x + $high($previous))}]
    }
    set line [expr {$right + $gap}]
}
set devices_right [expr {$line - $gap}]

# stand the nmos row on the bottom ring, channels level
set nmos_bottom 0
foreach name $nmos {
    set depth [expr {[lindex $channel($name) 1] - [lindex $poly($name) 1]}]
    set nmos_bottom [expr {max($nmos_bottom, $inner + $clear + $depth)}]
}
set nmos_top 0
foreach name $nmos {
    set centre_y($name) [expr {$nmos_bottom - [lindex $channel($name) 1]}]
    set gate_y($name) [expr {$centre_y($name) + ([lindex $contact($name) 1] + [lindex $contact($name) 3]) / 2.0}]
    set nmos_top [expr {max($nmos_top, $gate_y($name) + 0.18)}]
}

# stack the tracks over the nmos row
set y [expr {$nmos_top + 0.55}]
foreach net $tracks {
    set track_y($net) $y
    set y [expr {$y + $track_pitch}]
}
set tracks_top [expr {$y - $track_pitch + 0.15}]

# put the n-tap ring over the tracks and the pmos row inside it, channels level
set well_bottom [expr {$tracks_top + 0.45}]
set pmos_bottom 0
foreach name $pmos {
    set depth [expr {[lindex $channel($name) 1] - [lindex $poly($name) 1]}]
    set pmos_bottom [expr {max($pmos_bottom, $well_bottom + $ring + $clear + $depth)}]
}
set pmos_top 0
set pmos_left 1e9
set pmos_right 0
foreach name $pmos {
    set centre_y($name) [expr {$pmos_bottom - [lindex $channel($name) 1]}]
    set gate_y($name) [expr {$centre_y($name) + ([lindex $contact($name) 1] + [lindex $contact($name) 3]) / 2.0}]
    set pmos_top [expr {max($pmos_top, $centre_y($name) + [lindex $poly($name) 3])}]
    set pmos_left [expr {min($pmos_left, $strip_x($name) + $low($name))}]
    set pmos_right [expr {max($pmos_right, $strip_x($name) + $high($name))}]
}
set well_left [expr {$pmos_left - $clear - $ring}]
set well_right [expr {$pmos_right + $clear + $ring}]
set well_top [expr {$pmos_top + $clear + $ring}]

# outline of the block
set ring_right [expr {max($devices_right, $well_right + $ring) + $well_gap + $ring}]
set ring_top [expr {$top_inner + $ring}]

# place the units in one row, a dummy at each end
puts "viel_vinok: drawing the divider"
foreach x $row_x {
    draw::place $unit $x $row_y
}

# link the units in series: tops of 1 and 2, 3 and 4 and so on, bottoms of 2 and 3 and so on
for {set i 1} {$i < $unit_count} {incr i} {
    lassign [expr {$i % 2 ? $high_band : $low_band}] y0 y1
    draw::rect m1 [expr {[lindex $row_x $i] - 0.125}] $y0 [expr {[lindex $row_x [expr {$i + 1}]] + 0.125}] $y1
}

# tie both ends of each dummy to the ring
foreach x [list [lindex $row_x 0] [lindex $row_x end]] {
    draw::vwire m1 $x [expr {$edge + $ring / 2.0}] [expr {[lindex $low_band 0] + 0.3}] 0.25
    draw::vwire m1 $x [expr {[lindex $high_band 1] - 0.3}] [expr {$ring_top - $ring / 2.0}] 0.25
}

# take vin down from unit 1 to the bottom edge
set vin_x [lindex $row_x 1]
draw::via 1 $vin_x $band_y
draw::vwire m2 $vin_x 0 [expr {$band_y + 0.18}] 0.3

# run the taps out of the row and up to their tracks: hys after unit 14, vdiv after 18, bot after 32
set head_x(hys) [expr {([lindex $row_x 14] + [lindex $row_x 15]) / 2.0}]
set head_x(vdiv) [expr {([lindex $row_x 18] + [lindex $row_x 19]) / 2.0}]
set head_x(bot) [lindex $row_x $unit_count]
foreach net $taps {
    draw::via 1 $head_x($net) $tap_y($net)
    draw::hwire m2 [expr {$head_x($net) - 0.13}] [expr {$tap_x($net) + 0.15}] $tap_y($net) 0.3
    draw::vwire m2 $tap_x($net) [expr {$tap_y($net) - 0.15}] [expr {$track_y($net) + 0.18}] 0.3
    draw::via 1 $tap_x($net) $track_y($net)
    lappend track_x($net) $tap_x($net)
}

# place the transistors
puts "viel_vinok: drawing the comparator and the inverters"
foreach name [concat $nmos $pmos] {
    draw::place $cell($name) [expr {$strip_x($name) - $offset($name)}] $centre_y($name)
}

# wire each device: supply strips to their rings, the rest by stubs to the tracks
foreach name [concat $nmos $pmos] {
    lassign $device($name) w l left gate right
    set x $strip_x($name)
    set middle [expr {$centre_y($name) + ([lindex $channel($name) 1] + [lindex $channel($name) 3]) / 2.0}]
    foreach net [list $left $right] strip [list $x [expr {$x + $right_strip($name)}]] {
        switch $net {
            vss {
                draw::vwire m1 $strip [expr {$edge + $ring / 2.0}] [expr {$centre_y($name) + [lindex $channel($name) 1] + 0.1}] 0.23
            }
            vaux {
                draw::vwire m1 $strip [expr {$centre_y($name) + [lindex $channel($name) 3] - 0.1}] [expr {$well_top - $ring / 2.0}] 0.23
            }
            default {
                stub $strip $middle $track_y($net)
                lappend track_x($net) $strip
            }
        }
    }
    set via_x [expr {$x + $gate_via($name)}]
    if {$l < 2} {
        draw::hwire m1 [expr {$x - $offset($name)}] [expr {$via_x + 0.1}] $gate_y($name) 0.23
    }
    stub $via_x $gate_y($name) $track_y($gate)
    lappend track_x($gate) $via_x
}

# draw the n-well and its n-tap ring on vaux
draw::rect nwell [expr {$well_left - $ring}] [expr {$well_bottom - $ring}] [expr {$well_right + $ring}] [expr {$well_top + $ring}]
draw::tap_ring $well_left $well_bottom $well_right $well_top $ring mvnsd mvnsc

# draw the substrate ring on vss
puts "viel_vinok: drawing the rings and the ports"
draw::tap_ring $edge $edge $ring_right $ring_top $ring mvpsd mvpsc

# bring the port risers up from the bottom edge: vss to the ring, vaux to the n-tap ring, the rest to their tracks
draw::vwire m2 $riser(vss) 0 [expr {$edge + $ring / 2.0 + 0.18}] 0.3
draw::via 1 $riser(vss) [expr {$edge + $ring / 2.0}]
set vaux_y [expr {$well_bottom + $ring / 2.0}]
draw::vwire m2 $riser(vaux) 0 [expr {$vaux_y + 0.18}] 0.3
draw::via 1 $riser(vaux) $vaux_y
draw::hwire m1 [expr {$riser(vaux) - 0.18}] [expr {$well_left + $ring / 2.0}] $vaux_y 0.3
foreach net [lrange $risers 2 end] {
    draw::vwire m2 $riser($net) 0 [expr {$track_y($net) + 0.18}] 0.3
    draw::via 1 $riser($net) $track_y($net)
    lappend track_x($net) $riser($net)
}

# draw the tracks
foreach net $tracks {
    set xs [lsort -real $track_x($net)]
    draw::hwire m1 [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] $track_y($net) 0.3
}

# label the ports along the bottom edge
set ports [list [list vin m2 $vin_x 0.15]]
foreach net $risers {
    lappend ports [list $net m2 $riser($net) 0.15]
}
draw::ports $ports

# write the GDS
draw::write viel_vinok $gds
quit -noprompt
