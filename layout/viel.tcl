# VIEL macro layout
source layout/viel_draw.tcl
set gds build/layout/viel.gds
set lef build/layout/viel.lef

# read the core with its blocks
puts "viel: reading the core"
gds read build/layout/viel_core.gds
set core [draw::outline viel_core {vin vaux vref en vout vss fb_div fb_amp}]
load viel
select top cell
select clear
getcell viel_core child 0 0 parent 0 0

# join the two feedback pins along the bottom edge
puts "viel: joining the feedback pins"
lassign [dict get $core fb_div] divider_x divider_y
lassign [dict get $core fb_amp] amp_x amp_y
draw::rect m2 [expr {min($divider_x, $amp_x) - 0.25}] 0 [expr {max($divider_x, $amp_x) + 0.25}] 0.6

# label the pins where the core has them
set ports {}
foreach {name layer} {vin m5 vaux m4 vref m3 en m1 vout m5 vss m5} {
    lappend ports [list $name $layer {*}[dict get $core $name]]
}
draw::ports $ports
draw::write viel $gds

# write the abstract: the pins, and everything else as obstruction
puts "viel: writing the abstract"
lef write $lef -hide
puts "viel: wrote $lef"
quit -noprompt
