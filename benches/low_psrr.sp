PATRA supply rejection in the low range, AC on the bench source at zero photocurrent with BWLO high
.include spice/patra.spice
.include benches/photodiode.sp
.include benches/modes.sp
.include benches/supply.sp
.include benches/loads.sp

vsupply source 0 {vdd} ac 1
xsupply source vdd 0 supply

xphotodiode in 0 photodiode
xdut in outp outn ocen bwlo powerdown vdd 0 patra
xmodes ocen bwlo powerdown vdd 0 mode_pins bwlo_level=1
xloads outp outn 0 loads

.control
set num_threads=1
save v(outp) v(outn) v(vdd) @n.xdut.xbias.xm1.nsg13_lv_nmos[ids]

* bias check
op
let iref = @n.xdut.xbias.xm1.nsg13_lv_nmos[ids]
if iref < 10e-6
  echo "Error: bias reference current $&iref A is under half its nominal value"
  quit 1
end

* the sweep runs a decade past each end of the band, so its ends need no extrapolation
ac dec 10 100k 10g
write psrr.raw frequency v(outp) v(outn) v(vdd)
.endc
.end
