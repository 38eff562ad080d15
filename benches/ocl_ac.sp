PATRA offset loop, closed-loop high-pass corner and loop gain at 0 and 100 uA
* The loop is broken at the integrator output, across RY in patra_offset, by Middlebrook's
* double injection as in benches/loop.sp: a floating current from int_y into mv_g stands for a
* series voltage in RY, and RY's value is read back from a 1 Hz run of that source.
.include spice/patra.spice
.include benches/photodiode.sp
.include benches/modes.sp
.include benches/loads.sp

vsupply vdd 0 {vdd}
iph in 0 dc 0 ac 0
xphotodiode in 0 photodiode
xdut in outp outn ocen bwlo powerdown vdd 0 patra
xmodes ocen bwlo powerdown vdd 0 mode_pins ocen_level=1
xloads outp outn 0 loads

iv xdut.xoffset.int_y xdut.xoffset.mv_g dc 0 ac 0
ii 0 xdut.xoffset.mv_g dc 0 ac 0

.control
set num_threads=1
save v(outp) v(outn) v(xdut.xoffset.int_y) v(xdut.xoffset.mv_g) @n.xdut.xbias.xm1.nsg13_lv_nmos[ids]

* a failed meas keeps its old value, so each result starts at a value that fails the checks
let corner_min = 1e12
let corner_max = -1
let pm_min = 1e9
let gain_min = 1e12

foreach level 0 100e-6
  alter iph dc = $level
  op
  let iref = @n.xdut.xbias.xm1.nsg13_lv_nmos[ids]
  if iref < 10e-6
    echo "Error: bias reference current $&iref A is under half its nominal value at $level A"
    quit 1
  end

  * closed-loop transimpedance, corner taken against its 10 MHz value
  alter @iph[acmag] = 1
  alter @iv[acmag] = 0
  alter @ii[acmag] = 0
  ac dec 40 1k 1g
  let zt = vdb(outp, outn)
  let zt10 = -1e3
  let fc = -1
  meas ac zt10 find zt at=10meg
  let edge = zt10 - 3
  meas ac fc when zt=edge rise=1
  if fc <= 0 or zt10 < -1e2
    echo "Error: no high-pass corner found at $level A"
    quit 1
  end
  echo "corner at $level A: $&fc Hz"
  if fc < corner_min
    let corner_min = fc
  end
  if fc > corner_max
    let corner_max = fc
  end

  * RY: 1 A from int_y into mv_g all returns through RY, since mv_g is only a gate
  alter @iph[acmag] = 0
  alter @iv[acmag] = 1
  ac lin 1 1 1
  let ry = real(v(xdut.xoffset.mv_g) - v(xdut.xoffset.int_y))
  if ry < 1e3 or ry > 1e5
    echo "Error: RY reads $&ry ohm"
    quit 1
  end
  set pry = $curplot

  * voltage injection, Tv = (vz - v(mv_g)) / v(mv_g)
  ac dec 20 1 1g
  let tv = ({$pry}.ry - v(xdut.xoffset.mv_g)) / v(xdut.xoffset.mv_g)
  set pv = $curplot
  * current injection, Ti = -i(RY into mv_g) / i(into the gate)
  alter @iv[acmag] = 0
  alter @ii[acmag] = 1
  ac dec 20 1 1g
  let iry = (v(xdut.xoffset.int_y) - v(xdut.xoffset.mv_g)) / {$pry}.ry
  let ti = -iry / (iry + 1)
  alter @ii[acmag] = 0
  let tv = {$pv}.tv
  let t = (tv * ti - 1) / (tv + ti + 2)
  let magt = mag(t)
  let pht = cph(t) * 180 / pi

  let dc_gain = magt[0]
  if real(t[0]) <= 0
    echo "Error: the loop gain at 1 Hz is not negative feedback at $level A"
    quit 1
  end
  if dc_gain < gain_min
    let gain_min = dc_gain
  end

  let fu1 = -1
  let fun = -1
  meas ac fu1 when magt=1 fall=1
  meas ac fun when magt=1 fall=last
  if fu1 <= 0 or fun <= 0
    echo "Error: the loop gain has no falling unity crossing at $level A"
    quit 1
  end
  let ph1 = -1e9
  let phn = -1e9
  meas ac ph1 find pht at=fu1
  meas ac phn find pht at=fun
  if ph1 < -1e8 or phn < -1e8
    echo "Error: the loop phase at a unity crossing was not measured at $level A"
    quit 1
  end
  let pm = 180 + ph1
  if 180 + phn < pm
    let pm = 180 + phn
  end
  echo "loop at $level A: gain $&dc_gain, unity $&fu1 Hz, margin $&pm deg"
  if pm < pm_min
    let pm_min = pm
  end
end

let ocl_corner_min_khz = corner_min / 1e3
let ocl_corner_max_khz = corner_max / 1e3
let ocl_pm_deg = pm_min
let ocl_dc_gain = gain_min
echo "ocl_corner_min_khz = $&ocl_corner_min_khz"
echo "ocl_corner_max_khz = $&ocl_corner_max_khz"
echo "ocl_pm_deg = $&ocl_pm_deg"
echo "ocl_dc_gain = $&ocl_dc_gain"
.endc
.end
