PATRA eye in the low range, PRBS7 at 625 Mb/s from 10 to 30 uA beside switching logic on the shared rail
.include spice/patra.spice
.include benches/photodiode.sp
.include benches/modes.sp
.include benches/supply.sp
.include benches/logic.sp
.include benches/loads.sp
.include build/bench/prbs7_half.inc

vsupply source 0 {vdd}
xsupply source vdd 0 supply
xlogic vdd 0 logic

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

* 13 bits of settling and one PRBS7 period at the half rate
tran 20p 224n 0 20p
write low_eye.raw time v(outp) v(outn) v(vdd)
.endc
.end
