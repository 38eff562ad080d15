PATRA behavioural model in the low range and with the offset loop on, with its supply gain
.include model.inc

vsupply vdd 0 dc {vdd} ac 0
iph_low low_in 0 dc 0 ac 1
xphotodiode_low low_in 0 photodiode
nlow low_in low_outp low_outn vdd 0 patra_fitted bwlo=1
xloads_low low_outp low_outn 0 loads
iph_ocl ocl_in 0 dc 0 ac 1
xphotodiode_ocl ocl_in 0 photodiode
nocl ocl_in ocl_outp ocl_outn vdd 0 patra_fitted ocen=1
xloads_ocl ocl_outp ocl_outn 0 loads

.control
set num_threads=1
save v(low_outp) v(low_outn) v(ocl_outp) v(ocl_outn)
op
ac dec 40 1meg 20g
write behaviour_low.raw frequency v(low_outp) v(low_outn)
ac dec 40 1k 100meg
write behaviour_ocl.raw frequency v(ocl_outp) v(ocl_outn)
alter iph_low acmag=0
alter iph_ocl acmag=0
alter vsupply acmag=1
ac dec 40 1k 20g
write behaviour_ocl_supply.raw frequency v(ocl_outp) v(ocl_outn)
.endc
.end
