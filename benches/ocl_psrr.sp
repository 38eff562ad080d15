PATRA supply rejection with the offset loop on, AC on the bench source at a mean photocurrent iph
.include spice/patra.spice
.include benches/photodiode.sp
.include benches/modes.sp
.include benches/supply.sp
.include benches/loads.sp

vsupply source 0 {vdd} ac 1
xsupply source vdd 0 supply

iph in 0 dc {iph}
xphotodiode in 0 photodiode
xdut in outp outn ocen bwlo powerdown vdd 0 patra
xmodes ocen bwlo powerdown vdd 0 mode_pins ocen_level=1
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

* the loop's path peaks near 1 MHz, so the sweep is dense there
ac dec 40 100k 10g
write psrr.raw frequency v(outp) v(outn) v(vdd)
.endc
.end
