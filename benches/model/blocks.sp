PATRA block responses for the behavioural model
.include design.inc

vsupply vdd 0 dc {vdd} ac 0
iph pd 0 dc 0 ac 1
xphotodiode pd 0 photodiode
vsense pd in 0
xdut in outp outn ocen bwlo powerdown vdd 0 patra
xmodes ocen bwlo powerdown vdd 0 mode_pins
xloads outp outn 0 loads

* test currents into the pair's gates and the buffer's inputs
iro_s 0 xdut.xcore.ro_s dc 0 ac 0
iro_d 0 xdut.xcore.ro_d dc 0 ac 0
idp 0 xdut.dp dc 0 ac 0
idn 0 xdut.dn dc 0 ac 0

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
let input_voltage = v(in)
let common_mode = (v(outp) + v(outn)) / 2
echo "input_voltage = $&input_voltage"
echo "common_mode = $&common_mode"

* input-referred noise
noise v(outp, outn) iph dec 20 1meg 1g
setplot noise1
write noise.raw frequency inoise_spectrum onoise_spectrum
setplot noise2
let in_rms_ua = inoise_total * 1e6
echo "in_rms_ua = $&in_rms_ua"

* RGC input and outputs, and the whole circuit
ac dec 40 1meg 20g
write rgc.raw frequency v(in) i(vsense) v(xdut.xcore.ro_s) v(xdut.xcore.ro_d) v(outp) v(outn)

* pair, driven at its gates
alter iph acmag=0
alter iro_s acmag=1
alter iro_d acmag=-1
ac dec 40 1meg 20g
write pair.raw frequency v(xdut.xcore.ro_s) v(xdut.xcore.ro_d) v(xdut.dp) v(xdut.dn)

* buffer, driven at its inputs
alter iro_s acmag=0
alter iro_d acmag=0
alter idp acmag=1
alter idn acmag=-1
ac dec 40 1meg 20g
write buffer.raw frequency v(xdut.dp) v(xdut.dn) v(outp) v(outn)

* supply path, from 1 kHz to take in its low resonance
alter idp acmag=0
alter idn acmag=0
alter vsupply acmag=1
ac dec 40 1k 20g
write supply.raw frequency v(outp) v(outn)

.endc
.end
