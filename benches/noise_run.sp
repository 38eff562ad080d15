.include spice/patra.spice
.include benches/photodiode.sp
.include benches/modes.sp
.include benches/loads.sp

vsupply vdd 0 {vdd}
iph in 0 dc 0 ac 1
xphotodiode in 0 photodiode
xdut in outp outn ocen bwlo powerdown vdd 0 patra
xmodes ocen bwlo powerdown vdd 0 mode_pins ocen_level={ocen}
xloads outp outn 0 loads

.control
set num_threads=1
save v(outp) v(outn) @n.xdut.xbias.xm1.nsg13_lv_nmos[ids]

* bias check
op
let iref = @n.xdut.xbias.xm1.nsg13_lv_nmos[ids]
if iref < 10e-6
  echo "Error: bias reference current $&iref A is under half its nominal value"
  quit 1
end

* the saves above would drop the noise totals
save all
noise v(outp, outn) iph dec 20 1meg 1g
setplot noise1
write noise.raw frequency inoise_spectrum onoise_spectrum
setplot noise2
let in_rms_ua = inoise_total * 1e6
let out_rms_mv = onoise_total * 1e3
echo "in_rms_ua = $&in_rms_ua"
echo "out_rms_mv = $&out_rms_mv"
.endc
