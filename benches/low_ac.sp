PATRA transimpedance in the low range, AC current into IN with BWLO high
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
save v(outp) v(outn) i(vsupply) @n.xdut.xbias.xm1.nsg13_lv_nmos[ids]

* bias check
op
let iref = @n.xdut.xbias.xm1.nsg13_lv_nmos[ids]
if iref < 10e-6
  echo "Error: bias reference current $&iref A is under half its nominal value"
  quit 1
end
let idd_low_ma = -i(vsupply) * 1e3
echo "idd_low_ma = $&idd_low_ma"

ac dec 40 1meg 20g
write ac.raw frequency v(outp) v(outn)
let zt = vdb(outp, outn)
meas ac zt10 find zt at=10meg
let edge = zt10 - 3
meas ac f3db when zt=edge fall=last
meas ac ztmax max zt
let zt_dbohm = zt10
let bw_ghz = f3db / 1e9
let peaking_db = ztmax - zt10
echo "zt_dbohm = $&zt_dbohm"
echo "bw_ghz = $&bw_ghz"
echo "peaking_db = $&peaking_db"
.endc
.end
