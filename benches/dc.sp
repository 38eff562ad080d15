PATRA offset, supply current and saturation margins at zero photocurrent
.include spice/patra.spice
.include benches/photodiode.sp
.include benches/modes.sp
.include benches/loads.sp
.include benches/replicas.sp

vsupply vdd 0 {vdd}
xphotodiode in 0 photodiode
xdut in outp outn ocen bwlo powerdown vdd 0 patra
xmodes ocen bwlo powerdown vdd 0 mode_pins
xloads outp outn 0 loads
xprobe in xdut.ind xdut.vbn xdut.vbt xdut.vbc xdut.dp xdut.dn xdut.xcore.ro_s xdut.xcore.ro_d xdut.xcore.cg_s xdut.xcore.cg_d
+ xdut.xcore.bo_s xdut.xcore.bo_d xdut.xcore.bc_s xdut.xcore.bc_d xdut.xcore.bg_s xdut.xcore.bg_d xdut.xcore.sp xdut.xcore.sn
+ xdut.xcore.ft_s xdut.xcore.ft_d core_replicas

.control
set num_threads=1
save v(outp) v(outn) i(vsupply) @n.xdut.xbias.xm1.nsg13_lv_nmos[ids]
set signal_devices = ( xprobe.xm1a.xm xprobe.xm1b.xm xprobe.xm2a.xm xprobe.xm2b.xm xprobe.xm8a.xm xprobe.xm8b.xm xprobe.xm5a.xm xprobe.xm5b.xm xprobe.xm3a.xm xprobe.xm3b.xm xprobe.xm4a.xm xprobe.xm4b.xm xdut.xbuffer.xm6a xdut.xbuffer.xm6b xdut.xbuffer.xm7a xdut.xbuffer.xm7b )
foreach device $signal_devices
  save @n.{$device}.nsg13_lv_nmos[vds] @n.{$device}.nsg13_lv_nmos[vdss]
end

* bias check
op
let iref = @n.xdut.xbias.xm1.nsg13_lv_nmos[ids]
if iref < 10e-6
  echo "Error: bias reference current $&iref A is under half its nominal value"
  quit 1
end

* mirror copies against their diodes; the core's copies are read from replicas at their own terminal voltages
set copies = ( nmos xprobe.xm5a.xm xdut.xbias.xm7 8 nmos xprobe.xm5b.xm xdut.xbias.xm7 8
+ nmos xprobe.xm4a.xm xdut.xbias.xm18 8 nmos xprobe.xm4b.xm xdut.xbias.xm18 8
+ nmos xprobe.xm2a.xm xdut.xbias.xm15 6 nmos xprobe.xm2b.xm xdut.xbias.xm15 6
+ nmos xdut.xbuffer.xm7a xdut.xbias.xm8 10 nmos xdut.xbuffer.xm7b xdut.xbias.xm8 10
+ pmos xdut.xbias.xm3 xdut.xbias.xm4 1 pmos xdut.xbias.xm5 xdut.xbias.xm4 2.25 pmos xdut.xbias.xm21 xdut.xbias.xm4 2.25
+ pmos xdut.xbias.xm6 xdut.xbias.xm4 1.5 pmos xdut.xbias.xm14 xdut.xbias.xm4 1.5 )
let mirror_error = 0
let k = 1
while k <= $#copies
  set kind = $copies[$&k]
  let k = k + 1
  set copy = $copies[$&k]
  let k = k + 1
  set diode = $copies[$&k]
  let k = k + 1
  set ratio = $copies[$&k]
  let k = k + 1
  let error = -1
  let error = abs(@n.{$copy}.nsg13_lv_{$kind}[ids] / ($ratio * @n.{$diode}.nsg13_lv_{$kind}[ids]) - 1)
  if error < 0
    echo "Error: the current of $copy or $diode could not be read"
    quit 1
  end
  echo "mirror $copy against $ratio x $diode: $&error"
  let mirror_error = (mirror_error + error + abs(mirror_error - error)) / 2
end
let mirror_error_pct = mirror_error * 100
echo "mirror_error_pct = $&mirror_error_pct"

* idle figures come from a transient, since an operating point can hide a stuck bias
tran 1n 300n
let vdiff = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
meas tran vos avg vdiff from=200n to=300n
meas tran vocm avg vcm from=200n to=300n
meas tran isupply avg i(vsupply) from=200n to=300n
* least saturation margin over the signal devices
let least = 1
foreach device $signal_devices
  let margin = vecmin(@n.{$device}.nsg13_lv_nmos[vds] - @n.{$device}.nsg13_lv_nmos[vdss])
  let least = (least + margin - abs(least - margin)) / 2
end

let vos_mv = abs(vos) * 1e3
let idd_ma = -isupply * 1e3
let vocm_v = vocm
let sat_margin_mv = least * 1e3
echo "vos_mv = $&vos_mv"
echo "idd_ma = $&idd_ma"
echo "vocm_v = $&vocm_v"
echo "sat_margin_mv = $&sat_margin_mv"
.endc
.end
