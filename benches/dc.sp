PATRA offset, supply current and saturation margins at zero photocurrent
.include spice/patra.spice
.include benches/photodiode.sp
.include benches/loads.sp

vsupply vdd 0 {vdd}
xphotodiode in 0 photodiode
xdut in outp outn vdd 0 patra
xloads outp outn 0 loads

.control
set num_threads=1
save v(outp) v(outn) i(vsupply) @n.xdut.xbias.xm1.nsg13_lv_nmos[ids]
set signal_devices = ( xcore.xm1a xcore.xm1b xcore.xm2a xcore.xm2b xcore.xm5a xcore.xm5b xcore.xm3a xcore.xm3b xcore.xm4a xcore.xm4b xbuffer.xm6a xbuffer.xm6b xbuffer.xm7a xbuffer.xm7b )
foreach device $signal_devices
  save @n.xdut.{$device}.nsg13_lv_nmos[vds] @n.xdut.{$device}.nsg13_lv_nmos[vdss]
end

* bias check
op
let iref = @n.xdut.xbias.xm1.nsg13_lv_nmos[ids]
if iref < 10e-6
  echo "Error: bias reference current $&iref A is under half its nominal value"
  quit 1
end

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
  let margin = vecmin(@n.xdut.{$device}.nsg13_lv_nmos[vds] - @n.xdut.{$device}.nsg13_lv_nmos[vdss])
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
