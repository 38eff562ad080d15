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
save @n.xdut.xcore.xm1a.nsg13_lv_nmos[vds] @n.xdut.xcore.xm1a.nsg13_lv_nmos[vdss]
save @n.xdut.xcore.xm1b.nsg13_lv_nmos[vds] @n.xdut.xcore.xm1b.nsg13_lv_nmos[vdss]
save @n.xdut.xcore.xm2a.nsg13_lv_nmos[vds] @n.xdut.xcore.xm2a.nsg13_lv_nmos[vdss]
save @n.xdut.xcore.xm2b.nsg13_lv_nmos[vds] @n.xdut.xcore.xm2b.nsg13_lv_nmos[vdss]
save @n.xdut.xcore.xm5a.nsg13_lv_nmos[vds] @n.xdut.xcore.xm5a.nsg13_lv_nmos[vdss]
save @n.xdut.xcore.xm5b.nsg13_lv_nmos[vds] @n.xdut.xcore.xm5b.nsg13_lv_nmos[vdss]
save @n.xdut.xcore.xm3a.nsg13_lv_nmos[vds] @n.xdut.xcore.xm3a.nsg13_lv_nmos[vdss]
save @n.xdut.xcore.xm3b.nsg13_lv_nmos[vds] @n.xdut.xcore.xm3b.nsg13_lv_nmos[vdss]
save @n.xdut.xcore.xm4a.nsg13_lv_nmos[vds] @n.xdut.xcore.xm4a.nsg13_lv_nmos[vdss]
save @n.xdut.xcore.xm4b.nsg13_lv_nmos[vds] @n.xdut.xcore.xm4b.nsg13_lv_nmos[vdss]
save @n.xdut.xbuffer.xm6a.nsg13_lv_nmos[vds] @n.xdut.xbuffer.xm6a.nsg13_lv_nmos[vdss]
save @n.xdut.xbuffer.xm6b.nsg13_lv_nmos[vds] @n.xdut.xbuffer.xm6b.nsg13_lv_nmos[vdss]
save @n.xdut.xbuffer.xm7a.nsg13_lv_nmos[vds] @n.xdut.xbuffer.xm7a.nsg13_lv_nmos[vdss]
save @n.xdut.xbuffer.xm7b.nsg13_lv_nmos[vds] @n.xdut.xbuffer.xm7b.nsg13_lv_nmos[vdss]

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
let margin = vecmin(@n.xdut.xcore.xm1a.nsg13_lv_nmos[vds] - @n.xdut.xcore.xm1a.nsg13_lv_nmos[vdss])
let least = (least + margin - abs(least - margin)) / 2
let margin = vecmin(@n.xdut.xcore.xm1b.nsg13_lv_nmos[vds] - @n.xdut.xcore.xm1b.nsg13_lv_nmos[vdss])
let least = (least + margin - abs(least - margin)) / 2
let margin = vecmin(@n.xdut.xcore.xm2a.nsg13_lv_nmos[vds] - @n.xdut.xcore.xm2a.nsg13_lv_nmos[vdss])
let least = (least + margin - abs(least - margin)) / 2
let margin = vecmin(@n.xdut.xcore.xm2b.nsg13_lv_nmos[vds] - @n.xdut.xcore.xm2b.nsg13_lv_nmos[vdss])
let least = (least + margin - abs(least - margin)) / 2
let margin = vecmin(@n.xdut.xcore.xm5a.nsg13_lv_nmos[vds] - @n.xdut.xcore.xm5a.nsg13_lv_nmos[vdss])
let least = (least + margin - abs(least - margin)) / 2
let margin = vecmin(@n.xdut.xcore.xm5b.nsg13_lv_nmos[vds] - @n.xdut.xcore.xm5b.nsg13_lv_nmos[vdss])
let least = (least + margin - abs(least - margin)) / 2
let margin = vecmin(@n.xdut.xcore.xm3a.nsg13_lv_nmos[vds] - @n.xdut.xcore.xm3a.nsg13_lv_nmos[vdss])
let least = (least + margin - abs(least - margin)) / 2
let margin = vecmin(@n.xdut.xcore.xm3b.nsg13_lv_nmos[vds] - @n.xdut.xcore.xm3b.nsg13_lv_nmos[vdss])
let least = (least + margin - abs(least - margin)) / 2
let margin = vecmin(@n.xdut.xcore.xm4a.nsg13_lv_nmos[vds] - @n.xdut.xcore.xm4a.nsg13_lv_nmos[vdss])
let least = (least + margin - abs(least - margin)) / 2
let margin = vecmin(@n.xdut.xcore.xm4b.nsg13_lv_nmos[vds] - @n.xdut.xcore.xm4b.nsg13_lv_nmos[vdss])
let least = (least + margin - abs(least - margin)) / 2
let margin = vecmin(@n.xdut.xbuffer.xm6a.nsg13_lv_nmos[vds] - @n.xdut.xbuffer.xm6a.nsg13_lv_nmos[vdss])
let least = (least + margin - abs(least - margin)) / 2
let margin = vecmin(@n.xdut.xbuffer.xm6b.nsg13_lv_nmos[vds] - @n.xdut.xbuffer.xm6b.nsg13_lv_nmos[vdss])
let least = (least + margin - abs(least - margin)) / 2
let margin = vecmin(@n.xdut.xbuffer.xm7a.nsg13_lv_nmos[vds] - @n.xdut.xbuffer.xm7a.nsg13_lv_nmos[vdss])
let least = (least + margin - abs(least - margin)) / 2
let margin = vecmin(@n.xdut.xbuffer.xm7b.nsg13_lv_nmos[vds] - @n.xdut.xbuffer.xm7b.nsg13_lv_nmos[vdss])
let least = (least + margin - abs(least - margin)) / 2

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
