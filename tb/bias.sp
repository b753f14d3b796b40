bias reference start-up, loop gain and ramp top

.include ../cells/bias.sp
.param vdd=1.2 vddpix=1.2
.option method=gear reltol=1e-4

* IREF loads a W=4u L=4u PMOS diode on VDD (the ramp DAC input) and IBPIX a W=2u L=4u PMOS diode on VDDPIX (the cluster input)

* ramp the supplies in 1 us
* The DC value powers the start-up copies during the operating point and the sweeps, because a
* pnpMPA at zero current stalled the supply sweep. The transient still starts from 0 V.
vfast_supply fast_supply 0 dc {vdd} pwl(0 0 1u 0 2u {vdd})
rfast_supply fast_supply fast_vdd 10
vfast_pixel fast_pixel 0 dc {vddpix} pwl(0 0 1u 0 2u {vddpix})
rfast_pixel fast_pixel fast_vddpix 10
xfast fast_iref fast_ibpix fast_vdd 0 bias
vfast_iref fast_dac fast_iref 0
xfast_dac fast_dac fast_dac fast_vdd fast_vdd sg13_lv_pmos w=4u l=4u
xfast_pix fast_ibpix fast_ibpix fast_vddpix fast_vddpix sg13_lv_pmos w=2u l=4u

* ramp the supplies in 1 ms
vslow_supply slow_supply 0 dc {vdd} pwl(0 0 1u 0 1.001m {vdd})
rslow_supply slow_supply slow_vdd 10
vslow_pixel slow_pixel 0 dc {vddpix} pwl(0 0 1u 0 1.001m {vddpix})
rslow_pixel slow_pixel slow_vddpix 10
xslow slow_iref slow_ibpix slow_vdd 0 bias
vslow_iref slow_dac slow_iref 0
xslow_dac slow_dac slow_dac slow_vdd slow_vdd sg13_lv_pmos w=4u l=4u
xslow_pix slow_ibpix slow_ibpix slow_vddpix slow_vddpix sg13_lv_pmos w=2u l=4u

* hold the supplies for the sweeps
vsteady_supply steady_supply 0 {vdd}
rsteady_supply steady_supply steady_vdd 10
vsteady_pixel steady_pixel 0 {vddpix}
rsteady_pixel steady_pixel steady_vddpix 10
xsteady steady_iref steady_ibpix steady_vdd 0 bias
vsteady_iref steady_dac steady_iref 0
xsteady_dac steady_dac steady_dac steady_vdd steady_vdd sg13_lv_pmos w=4u l=4u
vsteady_ibpix steady_pixdiode steady_ibpix 0
xsteady_pix steady_pixdiode steady_pixdiode steady_vddpix steady_vddpix sg13_lv_pmos w=2u l=4u

* open the reference amplifier loop between FORCE and SENSE
vloop_supply loop_supply 0 {vdd}
rloop_supply loop_supply loop_vdd 10
xloop loop_iref loop_ibpix loop_vdd 0 loop_force loop_sense bias_open
vprobe loop_sense loop_force dc 0 ac 0
iprobe 0 loop_sense dc 0 ac 0
xloop_dac loop_iref loop_iref loop_vdd loop_vdd sg13_lv_pmos w=4u l=4u
xloop_pix loop_ibpix loop_ibpix steady_vddpix steady_vddpix sg13_lv_pmos w=2u l=4u

* model the ramp string, rppd 1 um wide and 300 kOhm at typical, 27 C
vstring string 0 0.6
xstring string 0 0 rppd w=1u l=1167.4u

.control
set num_threads=1

* report the operating point
op
let iref_ua = i(vsteady_iref)*1e6
let ibpix_na = i(vsteady_ibpix)*1e9
let supply_ua = -i(vsteady_supply)*1e6
let ramp_top = i(vsteady_iref)*0.6/(-i(vstring))
set iref_text = "$&iref_ua"
set ibpix_text = "$&ibpix_na"
let residual_na = abs(@n.xsteady.xloop.xstart_pullup.nsg13_lv_pmos[ids])*1e9
echo "iref_r_v = $&ramp_top"
echo "bias_supply_ua = $&supply_ua"
echo "startup_residual_na = $&residual_na"
let kick_mv = v(xsteady.xloop.start)*1e3
echo "startup_kick_mv = $&kick_mv"

* sweep temperature at the corner supply
echo "running the temperature sweep"
dc temp 0 70 5
let ramp_top = i(vsteady_iref)*0.6/(-i(vstring))
let top_max = vecmax(ramp_top)
let top_min = vecmin(ramp_top)
let tempco = (top_max - top_min)/mean(ramp_top)/70*1e6
echo "iref_r_v = $&top_min"
echo "iref_r_v = $&top_max"
echo "iref_r_tempco_ppm = $&tempco"

* sweep the supply in 10% steps at the corner temperature
echo "running the supply sweep"
dc vsteady_supply 1.08 1.32 0.12
let ramp_top = i(vsteady_iref)*0.6/(-i(vstring))
let step_low = abs(ramp_top[1] - ramp_top[0])/ramp_top[1]*100
let step_high = abs(ramp_top[2] - ramp_top[1])/ramp_top[1]*100
let top_low = ramp_top[0]
let top_high = ramp_top[2]
echo "iref_r_v = $&top_low"
echo "iref_r_v = $&top_high"
echo "iref_r_supply_pct = $&step_low"
echo "iref_r_supply_pct = $&step_high"

* sweep the pixel supply
dc vsteady_pixel 1.08 1.32 0.12
let pixel_na = i(vsteady_ibpix)*1e9
let pixel_min = vecmin(pixel_na)
let pixel_max = vecmax(pixel_na)
echo "ibpix_vddpix_min_na = $&pixel_min"
echo "ibpix_vddpix_max_na = $&pixel_max"

* break the loop with a voltage then a current injection
echo "running the loop gain"
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 20 10 1g
let sense_v = v(loop_sense)
let probe_i = -i(vprobe)
set voltage_run = $curplot
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 10 1g
let sense_v = {$voltage_run}.sense_v
let probe_i = {$voltage_run}.probe_i
* Solve both runs for the forward gain and the loading of SENSE, so the gate load does not flatter the margin.
let coupling = v(loop_sense)*probe_i/(sense_v*sense_v)
let forward = 1/sense_v - 1 - coupling
let loopgain = forward/(1 + coupling)
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)
let dc_gain_db = gain_db[0]
echo "amp_loop_gain_db = $&dc_gain_db"
let amp_unity_hz = 0
let amp_unity_phase_deg = -180
meas ac amp_unity_hz when gain_db=0 fall=1
meas ac amp_unity_phase_deg find phase_deg at=$&amp_unity_hz
let margin = 180 + amp_unity_phase_deg
if real(loopgain[0]) < 0
  let margin = 0
end
let unity_mhz = amp_unity_hz/1e6
echo "amp_unity_gain_mhz = $&unity_mhz"
echo "amp_phase_margin_deg = $&margin"

* start both copies from zero supply
echo "running both supply ramps"
tran 20n 1.2m 0 2u
foreach copy fast slow
  let current = i(v{$copy}_iref)
  let supply = v({$copy}_vdd)
  let last = length(time) - 1
  let current_end = current[last]
  let level = 0.9*supply[last]
  let band = 0.05*current_end

  * find the supply reaching 90%
  let k = 1
  while k < last
    if supply[k] >= level
      break
    end
    let k = k + 1
  end
  let t_supply = time[k-1] + (time[k] - time[k-1])*(level - supply[k-1])/(supply[k] - supply[k-1])

  * find the last time outside the 5% band
  let k = last
  while k > 0
    if abs(current[k] - current_end) > band
      break
    end
    let k = k - 1
  end
  let error_out = abs(current[k] - current_end)
  let error_in = abs(current[k+1] - current_end)
  let t_settle = time[k] + (time[k+1] - time[k])*(error_out - band)/(error_out - error_in)
  let startup = (t_settle - t_supply)*1e6

  * Report 0 where the current settles before the supply reaches 90%, as it does on the 1 ms ramp.
  if startup < 0
    let startup = 0
  end
  let steady_end = i(vsteady_iref)
  if current_end < 0.5*steady_end[last]
    let startup = 1e6
  end
  echo "startup_us = $&startup"
  echo "startup_{$copy}_us = $&startup"
end

* report the steady currents
echo "iref_ua = $iref_text"
echo "ibpix_na = $ibpix_text"

* report the CPU time of this run
rusage totalcputime
.endc

.end
