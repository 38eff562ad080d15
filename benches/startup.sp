PATRA start-up from a dead supply, fast and slow ramps

.include spice/patra.spice
.include benches/photodiode.sp
.include benches/loads.sp

.param ramp=10n

* the dc value sets the operating point, the ramp drives the transients
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
iph in 0 0
xphotodiode in 0 photodiode
xdut in outp outn vdd 0 patra
xloads outp outn 0 loads

.control
set num_threads=1
set iref_nom = 20e-6
set vbn_nom = 0.318
save v(vdd) i(vdd) v(xdut.vbn) @n.xdut.xbias.xm1.nsg13_lv_nmos[ids]

* operating point and bias check
op
let iref = @n.xdut.xbias.xm1.nsg13_lv_nmos[ids]
if iref < 10e-6
  echo "Error: bias reference current $&iref A is under half its nominal value"
  quit 1
end
let vbn = v(xdut.vbn)
set iref_op = "$&iref"
set vbn_op = "$&vbn"
echo "operating point: iref $iref_op A, vbn $vbn_op V"

foreach ramp 10e-9 10e-6
  alterparam ramp=$ramp
  reset
  save v(vdd) i(vdd) v(xdut.vbn) @n.xdut.xbias.xm1.nsg13_lv_nmos[ids]

  * coarse steps, 2 us beyond the ramp
  let step = 5e-9 + $ramp/500
  let stop = $ramp + 2e-6
  tran $&step $&stop uic

  * end of the ramp against the operating point and nominal
  let iref = @n.xdut.xbias.xm1.nsg13_lv_nmos[ids]
  let last = length(time) - 1
  let iref_end = iref[last]
  let vbn_end = v(xdut.vbn)[last]
  let vdd_end = v(vdd)[last]
  echo "ramp $ramp s: iref $&iref_end A, vbn $&vbn_end V at the end"
  if abs(iref_end/$iref_op - 1) > 0.05
    echo "Error: reference current $&iref_end A after the $ramp s ramp is more than 5 % from the operating point"
    quit 1
  end
  if abs(vbn_end/$vbn_op - 1) > 0.05
    echo "Error: VBN $&vbn_end V after the $ramp s ramp is more than 5 % from the operating point"
    quit 1
  end
  if abs(iref_end/$iref_nom - 1) > 0.5
    echo "Error: reference current $&iref_end A after the $ramp s ramp is more than 50 % from nominal"
    quit 1
  end
  if abs(vbn_end/$vbn_nom - 1) > 0.5
    echo "Error: VBN $&vbn_end V after the $ramp s ramp is more than 50 % from nominal"
    quit 1
  end

  * settling into a 5 % band after the supply reaches 95 %
  let v95 = 0.95*vdd_end
  meas tran t95 when v(vdd)=v95 rise=1
  let error = abs(iref/iref_end - 1)
  let outside = time*(error gt 0.05)
  let settle_ns = 0
  if vecmax(outside) > t95
    meas tran t_in when error=0.05 fall=last
    let settle_ns = (t_in - t95)*1e9
  end
  let idd_ma = -i(vdd)[last]*1e3
  echo "settle_ns = $&settle_ns"
  echo "idd_ma = $&idd_ma"
end
.endc
.end
