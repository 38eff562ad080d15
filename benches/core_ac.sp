PATRA core bandwidth, AC current into IN, read at DP and DN with the buffer as load
.include spice/patra.spice
.include build/xschem/patra_buffer.spice
.include build/xschem/patra_bias.spice
.include build/xschem/patra_offset.spice
.include benches/photodiode.sp
.include benches/modes.sp
.include benches/loads.sp

vsupply vdd 0 {vdd}
iph in 0 dc 0 ac 1
xphotodiode in 0 photodiode
xdut in outp outn ocen bwlo powerdown vdd 0 patra
xmodes ocen bwlo powerdown vdd 0 mode_pins
xloads outp outn 0 loads

.control
set num_threads=1
save v(xdut.dp) v(xdut.dn) @n.xdut.xbias.xm1.nsg13_lv_nmos[ids]

* bias check
op
let iref = @n.xdut.xbias.xm1.nsg13_lv_nmos[ids]
if iref < 10e-6
  echo "Error: bias reference current $&iref A is under half its nominal value"
  quit 1
end

ac dec 40 1meg 20g
let zcore = vdb(xdut.dp, xdut.dn)
meas ac zcore10 find zcore at=10meg
let edge = zcore10 - 3
meas ac f3db when zcore=edge fall=last
let core_bw_ghz = f3db / 1e9
echo "core_bw_ghz = $&core_bw_ghz"
.endc
.end
