PATRA range switching, BWLO toggled while running at 20 uA of mean photocurrent
.include spice/patra.spice
.include benches/photodiode.sp
.include benches/modes.sp
.include benches/loads.sp

.param t_low=0.5u t_full=2.5u t_end=4.5u edge=1n

vsupply vdd 0 {vdd}
iph in 0 dc 20u
xphotodiode in 0 photodiode
xdut in outp outn ocen bwlo powerdown vdd 0 patra
xdrivers ocen bwlo powerdown ocen_b bwlo_b pd_b vdd 0 mode_drivers
vocen_b ocen_b 0 {vdd}
vpd_b pd_b 0 {vdd}
vbwlo_b bwlo_b 0 pwl(0 {vdd} {t_low} {vdd} {t_low + edge} 0 {t_full} 0 {t_full + edge} {vdd})
xloads outp outn 0 loads

.control
set num_threads=1
save v(outp) v(outn) v(bwlo) v(vdd) @n.xdut.xbias.xm1.nsg13_lv_nmos[ids]

* bias check, in the full range
op
let iref = @n.xdut.xbias.xm1.nsg13_lv_nmos[ids]
if iref < 10e-6
  echo "Error: bias reference current $&iref A is under half its nominal value"
  quit 1
end

tran 0.5n 4.5u 0 2n
let vdiff = v(outp) - v(outn)
let half = v(vdd)[0] / 2
let rise = -1
let fall = -1
meas tran rise when v(bwlo)=half rise=1
meas tran fall when v(bwlo)=half fall=1
if rise <= 0 or fall <= rise
  echo "Error: BWLO did not rise and fall"
  quit 1
end

* each window settles to its own level, so the deviation is taken about its end value
let settle = -1
foreach window 0 1
  let start = rise
  let stop = 2.45e-6
  if $window = 1
    let start = fall
    let stop = 4.45e-6
  end
  let final = 1
  let early = 1
  let before = stop - 0.3e-6
  meas tran final find vdiff at=$&stop
  meas tran early find vdiff at=$&before
  if abs(final - early) > 1e-3
    echo "Error: the output still moves at the end of window $window ($&early V, then $&final V)"
    quit 1
  end
  let away = abs(vdiff - final)
  let peak = -1
  meas tran peak max away from=$&start to=$&stop
  if peak < 0
    echo "Error: no deviation found in window $window"
    quit 1
  end
  * the last point more than 5 mV away; a crossing search misses a glitch of a few steps
  let inside = (time ge start) * (time le stop)
  let last_away = vecmax(inside * (away gt 5e-3) * time)
  let taken = 0
  if last_away > 0
    let taken = last_away - start
  end
  echo "window $window: peak $&peak V about $&final V, settled after $&taken s"
  if taken > settle
    let settle = taken
  end
end

let low_settle_us = settle * 1e6
write low_switch.raw time v(outp) v(outn) v(bwlo)
echo "low_settle_us = $&low_settle_us"
.endc
.end
