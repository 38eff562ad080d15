PATRA offset loop, settling after OCEN rises and after a 0 to 100 uA step of mean photocurrent
.include spice/patra.spice
.include benches/photodiode.sp
.include benches/modes.sp
.include benches/loads.sp

vsupply vdd 0 {vdd}
iph in 0 pwl(0 0 13u 0 13.001u 100u)
xphotodiode in 0 photodiode
xdut in outp outn ocen bwlo powerdown vdd 0 patra
xdrivers ocen bwlo powerdown ocen_b bwlo_b pd_b vdd 0 mode_drivers
vocen_b ocen_b 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vpd_b pd_b 0 {vdd}
vbwlo_b bwlo_b 0 {vdd}
xloads outp outn 0 loads

.control
set num_threads=1
save v(outp) v(outn) v(ocen) v(vdd) @n.xdut.xbias.xm1.nsg13_lv_nmos[ids]

* bias check, with OCEN low
op
let iref = @n.xdut.xbias.xm1.nsg13_lv_nmos[ids]
if iref < 10e-6
  echo "Error: bias reference current $&iref A is under half its nominal value"
  quit 1
end

tran 20n 28u
let vabs = abs(v(outp) - v(outn))
let half = v(vdd)[0] / 2
let ton = -1
meas tran ton when v(ocen)=half rise=1
if ton <= 0
  echo "Error: OCEN did not rise"
  quit 1
end

* each window must end within 5 mV, and its last crossing of 5 mV is the settling point
let settle = -1
foreach window 0 1
  let start = ton
  let stop = 12.9e-6
  if $window = 1
    let start = 13e-6
    let stop = 28e-6
  end
  let peak = -1
  let last = 1
  meas tran peak max vabs from=$&start to=$&stop
  meas tran last find vabs at=$&stop
  if peak < 0 or last > 5e-3
    echo "Error: the output is not within 5 mV at the end of window $window (last $&last V)"
    quit 1
  end
  let taken = 0
  if peak > 5e-3
    let cross = -1
    meas tran cross when vabs=5e-3 cross=last from=$&start to=$&stop
    if cross < start
      echo "Error: no crossing of 5 mV found in window $window"
      quit 1
    end
    let taken = cross - start
  end
  echo "window $window: peak $&peak V, settled after $&taken s"
  if taken > settle
    let settle = taken
  end
end

let ocl_settle_us = settle * 1e6
write ocl_step.raw time v(outp) v(outn) v(ocen)
echo "ocl_settle_us = $&ocl_settle_us"
.endc
.end
