PATRA power-down current, wake and offset recovery

.include spice/patra.spice
.include benches/photodiode.sp
.include benches/modes.sp
.include benches/loads.sp

* PD high from t_sleep to t_wake, OCEN and 50 uA from t_light, PD high again from t_sleep2 to t_wake2
.param t_sleep=1u t_wake=21u t_light=36u t_sleep2=41u t_wake2=46u edge=1n

vdd vdd 0 {vdd}
vsense vdd vdd_ip 0
* the full range throughout
vbwlo_b bwlo_b 0 {vdd}
vocen_b ocen_b 0 pwl(0 {vdd} {t_light} {vdd} {t_light + edge} 0)
vpd_b pd_b 0 pwl(0 {vdd} {t_sleep} {vdd} {t_sleep + edge} 0 {t_wake} 0 {t_wake + edge} {vdd}
+ {t_sleep2} {vdd} {t_sleep2 + edge} 0 {t_wake2} 0 {t_wake2 + edge} {vdd})
iph in light pwl(0 0 {t_light} 0 {t_light + 1u} 50u)
vlight light 0 0
xphotodiode in 0 photodiode
xdut in outp outn ocen bwlo powerdown vdd_ip 0 patra
xdrivers ocen bwlo powerdown ocen_b bwlo_b pd_b vdd 0 mode_drivers
xloads outp outn 0 loads

.control
set num_threads=1
save v(vdd) i(vsense) i(vlight) v(powerdown) v(ocen) v(outp) v(outn) v(xdut.xcore.bg_s) v(xdut.xcore.bg_d) @n.xdut.xbias.xm1.nsg13_lv_nmos[ids]

* operating point with PD low and bias check
op
let iref = -1
let gate_s = -1
let gate_d = -1
let iref = @n.xdut.xbias.xm1.nsg13_lv_nmos[ids]
let gate_s = v(xdut.xcore.bg_s)
let gate_d = v(xdut.xcore.bg_d)
if (iref = -1) | (gate_s = -1) | (gate_d = -1)
  echo "Error: the operating point lacks the reference current or a booster gate (xdut.xcore.bg_s, xdut.xcore.bg_d)"
  quit 1
end
if iref < 10e-6
  echo "Error: bias reference current $&iref A is under half its nominal value"
  quit 1
end
set iref_op = "$&iref"
set gate_s_op = "$&gate_s"
set gate_d_op = "$&gate_d"
echo "operating point: iref $iref_op A, booster gates $gate_s_op V (signal), $gate_d_op V (dummy)"

* 20 ns steps are fine against the us-scale recovery, and the run ends 20 us after the second wake
tran 20n 66u

* pin edges at half the supply; a failed meas keeps its old value, so each starts at -1
let half = v(vdd)[0]/2
let t_down = -1
let t_up = -1
let t_light = -1
let t_down2 = -1
let t_up2 = -1
meas tran t_down when v(powerdown)=half rise=1
meas tran t_up when v(powerdown)=half fall=1
meas tran t_light when v(ocen)=half rise=1
meas tran t_down2 when v(powerdown)=half rise=2
meas tran t_up2 when v(powerdown)=half fall=2
if (t_down < 0) | (t_up < 0) | (t_light < 0) | (t_down2 < 0) | (t_up2 < 0)
  echo "Error: an edge of PD or OCEN was not found"
  quit 1
end

* power-down current over the last 5 us before PD falls
let quiet = t_up - 5e-6
if quiet < t_down + 10e-6
  echo "Error: PD is high for less than 15 us, too short for a settled power-down current"
  quit 1
end
let idd_pd = -1
meas tran idd_pd avg i(vsense) from=$&quiet to=$&t_up
if idd_pd < 0
  echo "Error: the power-down current could not be measured"
  quit 1
end
let idd_pd_ua = idd_pd*1e6

* with 50 uA of light and OCEN high, the photocurrent flows from VDD through R1A and M1A in power-down
let idd_light = -1
let photocurrent = -1
let lit = t_up2 - 2e-6
meas tran idd_light avg i(vsense) from=$&lit to=$&t_up2
meas tran photocurrent avg i(vlight) from=$&lit to=$&t_up2
if (idd_light < 0) | (photocurrent < 0)
  echo "Error: the power-down current with light could not be measured"
  quit 1
end
let idd_pd_light_ua = idd_light*1e6
let idd_pd_ocen_ua = (idd_light - photocurrent)*1e6

* errors in units of their bands, and the largest of them as (a + b + |a - b|)/2
let iref = @n.xdut.xbias.xm1.nsg13_lv_nmos[ids]
let error_iref = abs(iref/$iref_op - 1)/0.05
let error_s = abs(v(xdut.xcore.bg_s) - $gate_s_op)/5e-3
let error_d = abs(v(xdut.xcore.bg_d) - $gate_d_op)/5e-3
let worst = (error_s + error_d + abs(error_s - error_d))/2
let worst = (worst + error_iref + abs(worst - error_iref))/2

* wake: ready once all three stay in their bands, judged until OCEN rises
let wake_error = worst*(time ge t_up)*(time le t_light)
let end_error = -1
meas tran end_error find worst at=$&t_light
if end_error < 0
  echo "Error: the ready error at the end of the wake window could not be read"
  quit 1
end
let window_us = (t_light - t_up)*1e6
if end_error > 1
  echo "not ready by the end of the $&window_us us wake window: error $&end_error bands"
  let wake_us = window_us
else
  let t_ready = -1
  meas tran t_ready when wake_error=1 fall=last
  if t_ready < t_up
    echo "Error: the wake transition was not found"
    quit 1
  end
  let wake_us = (t_ready - t_up)*1e6
end

* offset recovery with OCEN high and 50 uA, judged until the end of the run
let offset = abs(v(outp) - v(outn))
let offset_error = (offset/5e-3)*(time ge t_up2)
let last = length(time) - 1
let offset_end_mv = offset[last]*1e3
let window_us = (time[last] - t_up2)*1e6
if offset[last] > 5e-3
  echo "offset not recovered by the end of the $&window_us us window: $&offset_end_mv mV"
  let ocl_recover_us = window_us
else
  let ocl_recover_us = 0
  if vecmax(offset_error) > 1
    let t_recovered = -1
    meas tran t_recovered when offset_error=1 fall=last
    if t_recovered < t_up2
      echo "Error: the offset's last entry into its band was not found"
      quit 1
    end
    let ocl_recover_us = (t_recovered - t_up2)*1e6
  end
end

echo "idd_pd_ua = $&idd_pd_ua"
echo "idd_pd_light_ua = $&idd_pd_light_ua"
echo "idd_pd_ocen_ua = $&idd_pd_ocen_ua"
echo "wake_us = $&wake_us"
echo "ocl_recover_us = $&ocl_recover_us"
.endc
.end
