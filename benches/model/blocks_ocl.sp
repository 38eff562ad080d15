PATRA block responses for the behavioural model with the offset loop on
.include design.inc

vsupply vdd 0 dc {vdd} ac 0
iph in 0 dc 0 ac 1
xphotodiode in 0 photodiode
xdut in outp outn ocen bwlo powerdown vdd 0 patra
xmodes ocen bwlo powerdown vdd 0 mode_pins ocen_level=1
xloads outp outn 0 loads

.control
set num_threads=1
save v(outp) v(outn) @n.xdut.xbias.xm1.nsg13_lv_nmos[ids] inoise_spectrum onoise_spectrum inoise_total onoise_total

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
let ocl_in_rms_ua = inoise_total * 1e6
echo "ocl_in_rms_ua = $&ocl_in_rms_ua"

* closed-loop transimpedance around the high-pass corner
ac dec 40 1k 100meg
write ocl.raw frequency v(outp) v(outn)

* supply path at 100 uA of mean photocurrent, from 1 kHz to take in the loop's corner
alter iph dc=100e-6
alter iph acmag=0
alter vsupply acmag=1
ac dec 40 1k 20g
write ocl_supply.raw frequency v(outp) v(outn)
.endc
.end
