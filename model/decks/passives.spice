VIEL model block: divider and output capacitor
.param vout_op=1.2

* divider, both ends held
vtop vout_d 0 dc {vout_op} ac 0
vtap fb_d 0 dc {vout_op/2} ac 0
xdivider vout_d fb_d 0 viel_divider

* divider, tap free
vtop_n vout_n 0 dc {vout_op} ac 1
xdivider_n vout_n fb_n 0 viel_divider

* output capacitor
vcap vout_c 0 dc {vout_op} ac 0
xoutcap vout_c 0 viel_outcap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* standing current and ratio of the free divider
op
let divider_current = -i(vtop_n)
let divider_ratio = v(fb_n)/v(vout_n)
echo "divider_current_a = $&divider_current"
echo "divider_ratio = $&divider_ratio"

* divider admittances, one end driven at a time
alter @vtop[acmag] = 1
ac dec 10 1k 100meg
wrdata divider_drive_top.txt i(vtop) i(vtap)
alter @vtop[acmag] = 0
alter @vtap[acmag] = 1
ac dec 10 1k 100meg
wrdata divider_drive_tap.txt i(vtop) i(vtap)
alter @vtap[acmag] = 0

* output capacitor admittance
alter @vcap[acmag] = 1
ac dec 10 1k 100meg
wrdata outcap_drive.txt i(vcap)

* divider noise at the free tap
noise v(fb_n) vtop_n dec 20 10 10meg
setplot previous
wrdata divider_noise.txt onoise_spectrum
.endc
.end
