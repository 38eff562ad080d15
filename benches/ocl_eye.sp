PATRA eye with the offset-cancellation loop, PRBS7 about two mean photocurrents beside switching logic
.include spice/patra.spice
.include benches/photodiode.sp
.include benches/modes.sp
.include benches/supply.sp
.include benches/logic.sp
.include benches/loads.sp
.include build/bench/prbs7_symbols.inc

.param mean=25u swing=40u

vsupply source 0 {vdd}
xsupply source vdd 0 supply
xlogic vdd 0 logic

* the mean is a dc current, so the operating point holds the loop at its settled correction
iph in 0 dc {mean}
gsymbols in 0 bits 0 {swing/2}
xphotodiode in 0 photodiode
xdut in outp outn ocen bwlo powerdown vdd 0 patra
xmodes ocen bwlo powerdown vdd 0 mode_pins ocen_level=1
xloads outp outn 0 loads

.control
set num_threads=1

foreach mean 25e-6 100e-6
  alterparam mean=$mean
  reset
  save v(outp) v(outn) @n.xdut.xbias.xm1.nsg13_lv_nmos[ids]

  * bias check
  op
  let iref = @n.xdut.xbias.xm1.nsg13_lv_nmos[ids]
  if iref < 10e-6
    echo "Error: bias reference current $&iref A is under half its nominal value"
    quit 1
  end

  * 20 ns of settling and two PRBS7 periods
  tran 20p 223.2n 0 20p
  set rawfile = eye_ocl.raw
  if $mean gt 50e-6
    set rawfile = eye_ocl_high.raw
  end
  write $rawfile time v(outp) v(outn)
end
.endc
.end
