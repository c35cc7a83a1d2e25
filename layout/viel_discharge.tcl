# VIEL output discharge layout

source layout/viel_draw.tcl

# sizes, as in cir/viel_discharge.spice
set device_w 2
set device_l 0.5

# The two devices are one two-finger device: gate, vout and vss strips from the left,
# so that xmhold and xmdis share the vout strip between their channels.
set fingers 2

# drawing rules and output
# The thick-oxide marker reaches 0.185 um past the tap ring, so the ring starts
# that far in and the ports end on the marker's edge.
set edge 0.185
set ring 0.6

# The device stands as close to the ring as the kit allows: 0.37 um from its diffusion to
# the tap, and 0.25 um above the gate bar, which leaves the poly contacts the 0.235 um they need.
set clearance 0.37
set gate_clearance 0.25
set gds build/layout/viel_discharge.gds

load viel_discharge
select top cell
select clear

# generate the device
puts "viel_discharge: generating the device"
set device [draw::device sky130_fd_pr__nfet_g5v0d10v5 w $device_w l $device_l nf $fingers topc 1 botc 0 guard 0]

# plan the ring around the device
# The generator draws the gate contacts' line 0.275 um above the channel.
set width [expr {$fingers * $device_l + ($fingers + 1) * 0.29}]
set inner_left [expr {$edge + $ring}]
set device_left [expr {$inner_left + $clearance}]
set device_x [expr {$device_left + $width / 2.0}]
set device_bottom [expr {$edge + $ring + $clearance}]
set device_top [expr {$device_bottom + $device_w}]
set gate_y [expr {$device_top + 0.275}]
set ring_right [expr {$device_left + $width + $clearance + $ring}]
set ring_top [expr {$gate_y + 0.115 + $gate_clearance + $ring}]
set cell_right [expr {$ring_right + $edge}]
set cell_top [expr {$ring_top + $edge}]

# place the device with its channel's bottom on the plan
# The generator centres the channel 0.155 um below the cell's origin at w = 2.
puts "viel_discharge: drawing the device and the ring"
draw::place $device $device_x [expr {$device_bottom + $device_w / 2.0 + 0.155}]
lassign [lmap offset [draw::strips $device_l $fingers] {expr {$device_x + $offset}}] gate_x vout_x vss_x
set gates [lmap offset [draw::gates $device_l $fingers] {expr {$device_x + $offset}}]
set middle_y [expr {$device_bottom + $device_w / 2.0}]

# draw the substrate ring on vss
draw::tap_ring $edge $edge $ring_right $ring_top $ring mvpsd mvpsc

# join the two gate contacts over the vout strip
draw::hwire m1 [expr {[lindex $gates 0] - 0.23}] [expr {[lindex $gates 1] + 0.23}] $gate_y 0.23

# tie the vss strip down to the ring
draw::vwire m1 $vss_x [expr {$edge + $ring / 2.0}] [expr {$device_bottom + 0.1}] 0.23

# bring gate out through the left edge and vout through the bottom edge on metal 2
draw::via 1 $gate_x $middle_y
draw::hwire m2 0 [expr {$gate_x + 0.15}] $middle_y 0.3
draw::via 1 $vout_x $middle_y
draw::vwire m2 $vout_x 0 [expr {$middle_y + 0.15}] 0.3

# bring vss out through the right edge from the ring's right side
set ring_x [expr {$ring_right - $ring / 2.0}]
draw::via 1 $ring_x $middle_y
draw::hwire m2 [expr {$ring_x - 0.15}] $cell_right $middle_y 0.3

# bring run_b out through the top edge from the gate bar
draw::via 1 $device_x $gate_y
draw::vwire m2 $device_x [expr {$gate_y - 0.15}] $cell_top 0.3

# label the ports
draw::ports [list \
    [list gate m2 0.15 $middle_y] \
    [list vout m2 $vout_x 0.15] \
    [list vss m2 [expr {$cell_right - 0.15}] $middle_y] \
    [list run_b m2 $device_x [expr {$cell_top - 0.15}]]]

# write the GDS
draw::write viel_discharge $gds
quit -noprompt
