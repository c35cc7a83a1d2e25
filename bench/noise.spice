* VIEL output noise
.include cir/viel_core.spice
.include cir/viel.spice
.param iload=50u

* supplies, reference and load
* The reference's own noise belongs to the host, so its source resistor is noiseless.
vin vin_source 0 dc {vdd} ac 1
rvin vin_source vin 0.5
vaux vaux_source 0 {vaux}
rvaux vaux_source vaux 1
vref vref_source 0 0.6
rref vref_source vref 10k noisy=0
* load current, drawn only once VOUT is above 0.9 V, as a powered circuit draws it
* An ideal sink from the first instant pulls VOUT below ground, where the off state's switches
* conduct and hold the pass device off.
iload loadset 0 {iload}
rloadset loadset 0 1 noisy=0
bload vout 0 i = -v(loadset) * min(1, max(0, (v(vout) - 0.3) / 0.6))
cload vout 0 10p
xdut vin vaux vref vin vout 0 viel

* probe on the cascode's gate for its transfer to VOUT, open in the noise runs
icgate 0 xdut.xcore.cgate dc 0 ac 0

.control
set num_threads=1

* take the operating point from 60 us of transient with every source at its start value
* The modes' latches and the soft start's slow ramp defeat the DC solver, whose own fallback
* stops after 10 us, halfway up the ramp.
optran 0 0 0 100n 60u 0

* failing values unless the analysis runs on a regulated output
let noise_uvrms = 999
let density_100_nv = 999
let density_100k_nv = 999
let cbias_uvrms = 999
op
let vout_op = v(vout)
echo "vout_v = $&vout_op"
if vout_op > 1.164 & vout_op < 1.236
  noise v(vout) vin dec 20 10 10meg

  * densities at 100 Hz and 100 kHz, read on points of the 20-a-decade grid
  * because ngspice's meas does not read noise plots
  setplot noise1
  let at_100 = 20
  let at_100k = 80
  if length(frequency) = 121
    if abs(frequency[at_100]/100 - 1) < 1e-6 & abs(frequency[at_100k]/100k - 1) < 1e-6
      let density_100_nv = onoise_spectrum[at_100]*1e9
      let density_100k_nv = onoise_spectrum[at_100k]*1e9

      * total from 10 Hz to 10 MHz
      setplot noise2
      let noise_uvrms = onoise_total*1e6
    end
  end

  * cascode bias at VOUT, bounded above by the whole noise on the cascode's gate times the
  * gate's transfer to VOUT; the bound also counts the amplifier's noise that the bias copies
  noise v(xdut.xcore.cgate) vin dec 20 10 10meg
  alter vin acmag = 0
  alter icgate acmag = 1
  ac dec 20 10 10meg
  let cgate_density = noise3.onoise_spectrum
  if length(frequency) = length(cgate_density)
    let to_vout = abs(v(vout) / v(xdut.xcore.cgate))
    let cbias_density = cgate_density * to_vout
    let df = frequency * 0
    let n = length(frequency)
    let k = 1
    while k < n
      let df[k] = frequency[k] - frequency[k - 1]
      let k = k + 1
    end
    let cbias_uvrms = sqrt(mean(cbias_density * cbias_density * df) * n) * 1e6
  end
end
echo "noise_uvrms = $&noise_uvrms"
echo "density_100_nv = $&density_100_nv"
echo "density_100k_nv = $&density_100k_nv"
echo "cbias_uvrms = $&cbias_uvrms"
.endc
.end
