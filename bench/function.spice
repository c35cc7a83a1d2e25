* VIEL function through power-up, load and line steps
.include cir/viel_core.spice
.include cir/viel.spice

* sequence: VAUX then VIN up, load 50 uA to 10 mA and back, VIN to the lower
* step level, VIN step and back; each event has a settled window after it
.param t_ramp=10u
.param t_vin_up=20u
.param t_load_up=55u
.param t_load_down=71u
.param t_line_from=87u
.param t_line_to=104u
.param t_line_back=121u
.param t_stop=138u
.csparam t_stop={t_stop}

* settled windows, 5 us long, starting 10 us after each edge ends and 20 us
* after the VIN ramp, the start-up settling limit
.csparam window_power={t_vin_up + t_ramp + 20u}
.csparam window_load_up={t_load_up + 1u + 10u}
.csparam window_load_down={t_load_down + 1u + 10u}
.csparam window_line_from={t_line_from + 2u + 10u}
.csparam window_line_to={t_line_to + 2u + 10u}
.csparam window_line_back={t_line_back + 2u + 10u}
.csparam window_length=5u

* VIN step levels inside 1.62 to 1.98 V: 1.70 to 1.90 V at 1.8 V, up 200 mV
* from the low rail, down 200 mV from the high rail
.param vin_from={vdd > 1.9 ? vdd : (vdd < 1.7 ? vdd : vdd - 0.1)}
.param vin_to={vdd > 1.9 ? vdd - 0.2 : vin_from + 0.2}

* supplies and reference; the reference follows VAUX
vin vin_source 0 pwl 0 0 {t_vin_up} 0 {t_vin_up + t_ramp} {vdd}
+ {t_line_from} {vdd} {t_line_from + 2u} {vin_from}
+ {t_line_to} {vin_from} {t_line_to + 2u} {vin_to}
+ {t_line_back} {vin_to} {t_line_back + 2u} {vin_from}
rvin vin_source vin 0.5
vaux vaux_source 0 pwl 0 0 {t_ramp} {vaux}
rvaux vaux_source vaux 1
vref vref_source 0 pwl 0 0 {t_ramp} 0.6
rref vref_source vref 10k

* 50 uA standing load as a resistor, so nothing pulls the output below ground
* before start-up, and 9.95 mA more during the load step
rload vout 0 24k
iload vout 0 pwl 0 0 {t_load_up} 0 {t_load_up + 1u} 9.95m
+ {t_load_down} 9.95m {t_load_down + 1u} 0
cload vout 0 10p
xdut vin vaux vref vin vout 0 viel

.control
set num_threads=1

* take the operating point from 60 us of transient with every source at its start value
* The modes' latches and the soft start's slow ramp defeat the DC solver, whose own fallback
* stops after 10 us, halfway up the ramp.
optran 0 0 0 100n 60u 0
save vout
tran 10n $&t_stop 0 20n

* mark the samples of the six settled windows
let in_window = time lt 0
foreach start $&window_power $&window_load_up $&window_load_down $&window_line_from $&window_line_to $&window_line_back
  let in_window = in_window or ((time ge $start) and (time le $start + window_length))
end

* take the largest output error inside the windows, failing if the run stopped early
let vout_err = 999
let t_end = vecmax(time)
if t_end > t_stop - 10n
  let vout_err = vecmax(abs(v(vout) - 1.2) * in_window) / 1.2 * 100
end
echo "vout_err_pct = $&vout_err"
.endc
.end
