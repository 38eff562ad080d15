PATRA start-up from a dead supply, fast and slow ramps

.include spice/patra.spice
.include benches/photodiode.sp
.include benches/modes.sp
.include benches/loads.sp

.param ramp=10n

* the dc value sets the operating point, the ramp drives the transients
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
iph in 0 0
xphotodiode in 0 photodiode
xdut in outp outn ocen bwlo powerdown vdd 0 patra
xmodes ocen bwlo powerdown vdd 0 mode_pins
xloads outp outn 0 loads

.control
set num_threads=1
set iref_nom = 20e-6
set vbn_nom = 0.318
save v(vdd) i(vdd) v(xdut.vbn) v(xdut.xcore.bg_s) v(xdut.xcore.bg_d) @n.xdut.xbias.xm1.nsg13_lv_nmos[ids]

* operating point and bias check
op

* a failed let keeps the value before it, so -1 marks a missing vector
let iref = -1
let vbn = -1
let gate_s = -1
let gate_d = -1
let iref = @n.xdut.xbias.xm1.nsg13_lv_nmos[ids]
let vbn = v(xdut.vbn)
let gate_s = v(xdut.xcore.bg_s)
let gate_d = v(xdut.xcore.bg_d)
if (iref = -1) | (vbn = -1) | (gate_s = -1) | (gate_d = -1)
  echo "Error: the operating point lacks the reference current, vbn or a booster gate (xdut.xcore.bg_s, xdut.xcore.bg_d)"
  quit 1
end

if iref < 10e-6
  echo "Error: bias reference current $&iref A is under half its nominal value"
  quit 1
end
set iref_op = "$&iref"
set vbn_op = "$&vbn"
echo "operating point: iref $iref_op A, vbn $vbn_op V"
set gate_s_op = "$&gate_s"
set gate_d_op = "$&gate_d"
echo "operating point: booster gates $gate_s_op V (signal), $gate_d_op V (dummy)"

set ready_worst = -1
foreach ramp 10e-9 10e-6
  alterparam ramp=$ramp
  reset
  save v(vdd) i(vdd) v(xdut.vbn) @n.xdut.xbias.xm1.nsg13_lv_nmos[ids]

  * coarse steps, 2 us beyond the ramp
  let step = 5e-9 + $ramp/500
  let stop = $ramp + 2e-6
  tran $&step $&stop uic

  * waveforms of the ramp
  let iref = @n.xdut.xbias.xm1.nsg13_lv_nmos[ids]
  set rawfile = startup_fast.raw
  set ready_name = ready_fast_ns
  if $ramp gt 1e-6
    set rawfile = startup_slow.raw
    set ready_name = ready_slow_ns
  end
  write $rawfile time v(vdd) v(xdut.vbn) iref

  * end of the ramp against the operating point and nominal
  let last = length(time) - 1
  let iref_end = iref[last]
  let vbn_end = v(xdut.vbn)[last]
  let vdd_end = v(vdd)[last]
  echo "ramp $ramp s: iref $&iref_end A, vbn $&vbn_end V at the end"
  * a bias that ends away from its operating point or nominal never settled,
  * so its settling time is given as the whole run after the supply reached 95 %
  let v95 = 0.95*vdd_end
  let t95 = -1
  meas tran t95 when v(vdd)=v95 rise=1
  if t95 < 0
    echo "Error: the supply did not reach 95 % on the $ramp s ramp"
    quit 1
  end
  let stuck = (abs(iref_end/$iref_op - 1) gt 0.05) + (abs(vbn_end/$vbn_op - 1) gt 0.05)
  let stuck = stuck + (abs(iref_end/$iref_nom - 1) gt 0.5) + (abs(vbn_end/$vbn_nom - 1) gt 0.5)
  if stuck > 0
    echo "bias not settled after the $ramp s ramp: iref $&iref_end A against $iref_op A, vbn $&vbn_end V against $vbn_op V"
    let settle_ns = (time[last] - t95)*1e9
  else
    * settling into a 5 % band after the supply reaches 95 %
    let error = abs(iref/iref_end - 1)
    let outside = time*(error gt 0.05)
    let settle_ns = 0
    if vecmax(outside) > t95
      let t_in = -1
      meas tran t_in when error=0.05 fall=last
      if t_in < 0
        echo "Error: the last entry of the bias current into its band was not found"
        quit 1
      end
      let settle_ns = (t_in - t95)*1e9
    end
  end
  let idd_ma = -i(vdd)[last]*1e3
  echo "settle_ns = $&settle_ns"
  echo "idd_ma = $&idd_ma"

  * ready run
  * A second run lasts 30 us beyond the ramp, because the booster gates recharge
  * through RB into CC for several us. Its step of 20 ns (100 ns on the slow ramp)
  * is fine against that recovery and keeps a corner under a minute.
  reset
  save v(vdd) v(xdut.xcore.bg_s) v(xdut.xcore.bg_d) @n.xdut.xbias.xm1.nsg13_lv_nmos[ids]
  let step = 20e-9 + $ramp/125
  let stop = $ramp + 30e-6
  tran $&step $&stop uic

  * errors in units of their bands, and the largest of them as (a + b + |a - b|)/2
  let iref = @n.xdut.xbias.xm1.nsg13_lv_nmos[ids]
  let error_iref = abs(iref/$iref_op - 1)/0.05
  let error_s = abs(v(xdut.xcore.bg_s) - $gate_s_op)/5e-3
  let error_d = abs(v(xdut.xcore.bg_d) - $gate_d_op)/5e-3
  let worst = (error_s + error_d + abs(error_s - error_d))/2
  let worst = (worst + error_iref + abs(worst - error_iref))/2

  * ready once all three stay within their bands
  let last = length(time) - 1
  let v95 = 0.95*v(vdd)[last]
  let t95 = -1
  meas tran t95 when v(vdd)=v95 rise=1
  if t95 < 0
    echo "Error: the supply did not reach 95 % on the $ramp s ramp"
    quit 1
  end
  if worst[last] > 1
    let iref_end = iref[last]
    let gate_s_end = v(xdut.xcore.bg_s)[last]
    let gate_d_end = v(xdut.xcore.bg_d)[last]
    echo "not ready by the end of the run after the $ramp s ramp: iref $&iref_end A against $iref_op A, booster gates $&gate_s_end V and $&gate_d_end V against $gate_s_op V and $gate_d_op V"
    let ready_ns = (time[last] - t95)*1e9
  else
    let outside = time*(worst gt 1)
    let ready_ns = 0
    if vecmax(outside) > t95
      let t_ready = -1
      meas tran t_ready when worst=1 fall=last
      if t_ready < 0
        echo "Error: the last entry into the ready bands was not found"
        quit 1
      end
      let ready_ns = (t_ready - t95)*1e9
    end
  end
  echo "$ready_name = $&ready_ns"
  let ready_later = ($ready_worst + ready_ns + abs($ready_worst - ready_ns))/2
  set ready_worst = "$&ready_later"
end

* the later of the two ramps
echo "ready_ns = $ready_worst"
.endc
.end
