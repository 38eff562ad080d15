PATRA block responses for the behavioural model in the low range
.include design.inc

vsupply vdd 0 {vdd}
iph pd 0 dc 0 ac 1
xphotodiode pd 0 photodiode
vsense pd in 0
xdut in outp outn ocen bwlo powerdown vdd 0 patra
xmodes ocen bwlo powerdown vdd 0 mode_pins bwlo_level=1
xloads outp outn 0 loads

* test currents into the pair's gates
iro_s 0 xdut.xcore.ro_s dc 0 ac 0
iro_d 0 xdut.xcore.ro_d dc 0 ac 0

.control
set num_threads=1
save v(in) i(vsense) v(outp) v(outn) v(xdut.xcore.ro_s) v(xdut.xcore.ro_d) v(xdut.dp) v(xdut.dn)
+ @n.xdut.xbias.xm1.nsg13_lv_nmos[ids] inoise_spectrum onoise_spectrum inoise_total onoise_total

* bias check
op
let iref = @n.xdut.xbias.xm1.nsg13_lv_nmos[ids]
if iref < 10e-6
  echo "Error: bias reference current $&iref A is under half its nominal value"
  quit 1
end

* input-referred noise
noise v(outp, outn) iph dec 20 1meg 1g
setplot noise2
let low_in_rms_ua = inoise_total * 1e6
echo "low_in_rms_ua = $&low_in_rms_ua"

* RGC outputs and the whole circuit
ac dec 40 1meg 20g
write low_rgc.raw frequency v(in) i(vsense) v(xdut.xcore.ro_s) v(xdut.xcore.ro_d) v(outp) v(outn)

* pair, driven at its gates
alter iph acmag=0
alter iro_s acmag=1
alter iro_d acmag=-1
ac dec 40 1meg 20g
write low_pair.raw frequency v(xdut.xcore.ro_s) v(xdut.xcore.ro_d) v(xdut.dp) v(xdut.dn)
.endc
.end
