* VIEL loop gain
.include cir/viel_core.spice
.param iload=50u
.param cext=10p

* supplies, reference and load
vin vin_source 0 {vdd}
rvin vin_source vin 0.5
vaux vaux_source 0 {vaux}
rvaux vaux_source vaux 1
vref vref_source 0 0.6
rref vref_source vref 10k
* load current, drawn only once VOUT is above 0.9 V, as a powered circuit draws it
* An ideal sink from the first instant pulls VOUT below ground, where the off state's switches
* conduct and hold the pass device off.
iload loadset 0 {iload}
rloadset loadset 0 1 noisy=0
bload vout 0 i = -v(loadset) * min(1, max(0, (v(vout) - 0.3) / 0.6))
cload vout 0 {cext}

* injection between divider tap and amplifier input
* The voltage source carries the first run's signal and reads the return-side current in the
* second; the 0 V source reads the forward-side current.
xdut vin vaux vref vin vout 0 fb_div fb_amp viel_core
vinject cut fb_div dc 0 ac 1
iinject 0 cut dc 0 ac 0
vforward cut fb_amp dc 0

.control
set num_threads=1

* take the operating point from 60 us of transient with every source at its start value
* The modes' latches and the soft start's slow ramp defeat the DC solver, whose own fallback
* stops after 10 us, halfway up the ramp.
optran 0 0 0 100n 60u 0
save fb_div fb_amp vinject#branch vforward#branch

* voltage injection, then current injection
ac dec 50 100 1g
alter vinject acmag=0
alter iinject acmag=1
ac dec 50 100 1g

* combine the two runs
* The current ratio is kept inverted, forward over return, because the amplifier's input draws
* no current at low frequency and its inverse would be infinite there.
let tv = -ac1.v(fb_div)/ac1.v(fb_amp)
let ti_inverse = ac2.vforward#branch/ac2.vinject#branch
let loop = (tv - ti_inverse)/(1 + (tv + 2)*ti_inverse)
let loop_mag = mag(loop)
let loop_deg = 180/pi*cph(loop)
let return_mag = mag(1 + loop)

* crossover, first and last falling crossing of unity
let fc_first = -1
let fc_last = -1
meas ac fc_first when loop_mag=1 fall=1
meas ac fc_last when loop_mag=1 fall=last

* phase margin at the worse crossing, a failing value without a crossing
let pm = -999
if fc_first > 0 & fc_last > 0
  meas ac deg_first find loop_deg at=fc_first
  meas ac deg_last find loop_deg at=fc_last

  * Wrap the lag into (-360, 0] so that a phase that rose through a right-half-plane pole counts as lag.
  let lag_first = deg_first - 360*ceil(deg_first/360)
  let lag_last = deg_last - 360*ceil(deg_last/360)
  let pm = 180 + min(lag_first, lag_last)
end

* gain margin at the first 180 degrees of lag above the crossover
* Where the lag never gets there, the attenuation at the top of the sweep is a
* lower bound, unless the gain has crossed unity again.
let gm = -999
let f180 = -1
if fc_first > 0
  let lag_deg = 360*ceil(deg_first/360) - loop_deg
  if 180 + lag_first > 0
    meas ac f180 when lag_deg=180 cross=1 from=$&fc_first
    if f180 > fc_first
      meas ac gain_180 find loop_mag at=f180
      let gm = -20*log10(gain_180)
    else
      if fc_last = fc_first
        let gm = -20*log10(loop_mag[length(loop_mag)-1])
      end
    end
  end
end

* smallest return difference over the whole sweep
let return_min = -1
meas ac return_min min return_mag from=100 to=1g

let dc_gain_db = 20*log10(loop_mag[0])
echo "pm_deg = $&pm"
echo "gm_db = $&gm"
echo "f180_hz = $&f180"
echo "fc_hz = $&fc_first"
echo "return_min = $&return_min"
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
