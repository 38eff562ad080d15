PATRA booster loop stability, Middlebrook double injection at RGA and RGB
* RG sits inside patra_core, so the series injection is its Norton equivalent, a floating
* current from bo into cg, and RG's value is read back from a 1 Hz run of that source.
* T = (Tv Ti - 1) / (Tv + Ti + 2) combines the voltage and current injections.
.include spice/patra.spice
.include benches/photodiode.sp
.include benches/modes.sp
.include benches/loads.sp

vsupply vdd 0 {vdd}
* the photocurrent source of benches/ac.sp, with no AC drive: the injections excite the loop
iph in 0 dc 0
xphotodiode in 0 photodiode
xdut in outp outn ocen bwlo powerdown vdd 0 patra
xmodes ocen bwlo powerdown vdd 0 mode_pins
xloads outp outn 0 loads

* voltage injections (Norton of a series source in RG) and current injections
ivs xdut.xcore.bo_s xdut.xcore.cg_s dc 0 ac 0
iis 0 xdut.xcore.cg_s dc 0 ac 0
ivd xdut.xcore.bo_d xdut.xcore.cg_d dc 0 ac 0
iid 0 xdut.xcore.cg_d dc 0 ac 0

.control
set num_threads=1
save v(xdut.xcore.bo_s) v(xdut.xcore.cg_s) v(xdut.xcore.bo_d) v(xdut.xcore.cg_d)
save @n.xdut.xbias.xm1.nsg13_lv_nmos[ids]

* bias check
op
let iref = @n.xdut.xbias.xm1.nsg13_lv_nmos[ids]
if iref < 10e-6
  echo "Error: bias reference current $&iref A is under half its nominal value"
  quit 1
end

* RG of each loop: 1 A from bo into cg at 1 Hz all returns through RG
alter @ivs[acmag] = 1
alter @ivd[acmag] = 1
ac lin 1 1 1
let rgs = real(v(xdut.xcore.cg_s) - v(xdut.xcore.bo_s))
let rgd = real(v(xdut.xcore.cg_d) - v(xdut.xcore.bo_d))
if rgs < 1 or rgd < 1 or rgs > 1e4 or rgd > 1e4
  echo "Error: gate resistors read $&rgs and $&rgd ohm"
  quit 1
end
alter @ivd[acmag] = 0
set prg = $curplot

* signal loop, voltage injection: vz = 1 A * RG, Tv = -v(RG end) / v(cg) = (vz - v(cg)) / v(cg)
ac dec 50 1meg 100g
let tvs = ({$prg}.rgs - v(xdut.xcore.cg_s)) / v(xdut.xcore.cg_s)
set pvs = $curplot
* signal loop, current injection: Ti = -i(RG into cg) / i(into M1's gate)
alter @ivs[acmag] = 0
alter @iis[acmag] = 1
ac dec 50 1meg 100g
let irg = (v(xdut.xcore.bo_s) - v(xdut.xcore.cg_s)) / {$prg}.rgs
let tis = -irg / (irg + 1)
set pis = $curplot
* dummy loop, the same
alter @iis[acmag] = 0
alter @ivd[acmag] = 1
ac dec 50 1meg 100g
let tvd = ({$prg}.rgd - v(xdut.xcore.cg_d)) / v(xdut.xcore.cg_d)
set pvd = $curplot
alter @ivd[acmag] = 0
alter @iid[acmag] = 1
ac dec 50 1meg 100g
let irg = (v(xdut.xcore.bo_d) - v(xdut.xcore.cg_d)) / {$prg}.rgd
let tid = -irg / (irg + 1)

* combine in the last plot (Middlebrook's exact form of 1/T = 1/Tv + 1/Ti)
let tvs = {$pvs}.tvs
let tis = {$pis}.tis
let tvd = {$pvd}.tvd
let ts = (tvs * tis - 1) / (tvs + tis + 2)
let td = (tvd * tid - 1) / (tvd + tid + 2)
let mags = mag(ts)
let magd = mag(td)
let phs = cph(ts) * 180 / pi
let phd = cph(td) * 180 / pi

* a failed meas keeps its old value, so each result starts at a value that fails the checks
let booster_gain_s = -1
let booster_gain_d = -1
let fus1 = -1
let fusn = -1
let fud1 = -1
let fudn = -1
let phus1 = -1e9
let phusn = -1e9
let phud1 = -1e9
let phudn = -1e9

* loop gain taken at 30 MHz: 60 times the CC/RB corner (0.2 to 0.5 MHz), where the
* coupling costs under 1 % in magnitude, and a decade and more below the loop's own poles
meas ac booster_gain_s find mags at=30meg
meas ac booster_gain_d find magd at=30meg
if booster_gain_s <= 0 or booster_gain_d <= 0
  echo "Error: the loop gain at 30 MHz was not measured"
  quit 1
end

* phase margin at the first and the last falling unity crossing, the smaller counts
if vecmax(mags) < 1
  echo "Error: the signal booster loop gain never reaches 1, the phase margin is undefined"
  quit 1
end
if vecmax(magd) < 1
  echo "Error: the dummy booster loop gain never reaches 1, the phase margin is undefined"
  quit 1
end
meas ac fus1 when mags=1 fall=1
meas ac fusn when mags=1 fall=last
meas ac fud1 when magd=1 fall=1
meas ac fudn when magd=1 fall=last
if fus1 <= 0 or fusn <= 0 or fud1 <= 0 or fudn <= 0
  echo "Error: a booster loop gain has no falling unity crossing below 100 GHz"
  quit 1
end
meas ac phus1 find phs at=fus1
meas ac phusn find phs at=fusn
meas ac phud1 find phd at=fud1
meas ac phudn find phd at=fudn
if phus1 < -1e8 or phusn < -1e8 or phud1 < -1e8 or phudn < -1e8
  echo "Error: the loop phase at a unity crossing was not measured"
  quit 1
end
let phus = phus1
let fus = fus1
if phusn < phus1
  let phus = phusn
  let fus = fusn
end
let phud = phud1
let fud = fud1
if phudn < phud1
  let phud = phudn
  let fud = fudn
end

let pm_signal_deg = 180 + phus
let pm_dummy_deg = 180 + phud
let booster_gain = booster_gain_s
let booster_gain_dummy = booster_gain_d
let fu_signal_ghz = fus / 1e9
let fu_dummy_ghz = fud / 1e9
echo "pm_signal_deg = $&pm_signal_deg"
echo "pm_dummy_deg = $&pm_dummy_deg"
echo "booster_gain = $&booster_gain"
echo "booster_gain_dummy = $&booster_gain_dummy"
echo "fu_signal_ghz = $&fu_signal_ghz"
echo "fu_dummy_ghz = $&fu_dummy_ghz"
.endc
.end
