PATRA noise in the low range: the output noise from 1 MHz to 1 GHz over the transimpedance at 10 MHz
.include spice/patra.spice
.include benches/photodiode.sp
.include benches/modes.sp
.include benches/loads.sp

vsupply vdd 0 {vdd}
iph in 0 dc 0 ac 1
xphotodiode in 0 photodiode
xdut in outp outn ocen bwlo powerdown vdd 0 patra
xmodes ocen bwlo powerdown vdd 0 mode_pins bwlo_level=1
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

* the transimpedance at 10 MHz, the reference that receiver datasheets divide by
ac lin 1 10meg 10meg
let zt10_ohm = mag(v(outp) - v(outn))

* the saves above would drop the noise totals
save all
noise v(outp, outn) iph dec 20 1meg 1g
setplot noise1
write low_noise.raw frequency inoise_spectrum onoise_spectrum
setplot noise2
let out_rms_mv = onoise_total * 1e3
let in_rms_ua = onoise_total / ac1.zt10_ohm * 1e6
let in_integrated_ua = inoise_total * 1e6
echo "zt10_ohm = $&ac1.zt10_ohm"
echo "out_rms_mv = $&out_rms_mv"
echo "in_rms_ua = $&in_rms_ua"
echo "in_integrated_ua = $&in_integrated_ua"
.endc
.end
