PATRA against a single-ended RGC of the same devices, supply gain and transimpedance
.include spice/patra.spice
.include benches/photodiode.sp
.include benches/modes.sp
.include benches/loads.sp
.include benches/rgc_single.sp

vsupply vdd 0 {vdd} ac 0
iph in 0 dc 0 ac 0
xphotodiode in 0 photodiode
xdut in outp outn ocen bwlo powerdown vdd 0 patra
xmodes ocen bwlo powerdown vdd 0 mode_pins
xloads outp outn 0 loads

* the single RGC takes PATRA's own bias lines through ideal buffers, because connected
* directly it loads them and moves PATRA's supply gain by 0.13 dB at tt
* its output is left unloaded
evbn vbn_single 0 xdut.vbn 0 1
evbb vbb_single 0 xdut.vbb 0 1
iph_single in_single 0 dc 0 ac 0
xphotodiode_single in_single 0 photodiode
xsingle in_single out_single vbn_single vbb_single vdd 0 rgc_single

.control
set num_threads=1
save v(outp) v(outn) v(out_single) v(vdd) v(xdut.xcore.ro_s) @n.xdut.xbias.xm1.nsg13_lv_nmos[ids]

* bias check
op
let iref = @n.xdut.xbias.xm1.nsg13_lv_nmos[ids]
if iref < 10e-6
  echo "Error: bias reference current $&iref A is under half its nominal value"
  quit 1
end
let ro_patra_v = v(xdut.xcore.ro_s)
let ro_single_v = v(out_single)
echo "ro_patra_v = $&ro_patra_v"
echo "ro_single_v = $&ro_single_v"

* one drive at a time, since the bias lines carry PATRA's signal to the single RGC
alter @iph[acmag] = 1
ac dec 20 1meg 10g
alter @iph[acmag] = 0
alter @iph_single[acmag] = 1
ac dec 20 1meg 10g
alter @iph_single[acmag] = 0
alter @vsupply[acmag] = 1
ac dec 20 1meg 10g

* one plot for the post, transimpedances per ampere beside the supply run
let zt_outp = ac1.v(outp)
let zt_outn = ac1.v(outn)
let zt_single = ac2.v(out_single)
write supply_compare.raw frequency v(outp) v(outn) v(out_single) v(vdd) zt_outp zt_outn zt_single
.endc
.end
