PATRA behavioural model, transimpedance, input-referred noise and supply gain
.include model.inc

vsupply vdd 0 dc {vdd} ac 0
iph in 0 dc 0 ac 1
xphotodiode in 0 photodiode
ndut in outp outn vdd 0 patra_fitted
xloads outp outn 0 loads

.control
set num_threads=1
op
noise v(outp, outn) iph dec 20 1meg 1g
setplot noise1
write behaviour_noise.raw frequency inoise_spectrum onoise_spectrum
setplot noise2
let model_in_rms_ua = inoise_total * 1e6
echo "model_in_rms_ua = $&model_in_rms_ua"
ac dec 40 1meg 20g
write behaviour.raw frequency v(outp) v(outn)
alter iph acmag=0
alter vsupply acmag=1
ac dec 40 1k 20g
write behaviour_supply.raw frequency v(outp) v(outn)
.endc
.end
