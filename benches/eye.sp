PATRA eye, PRBS7 photocurrent beside switching logic on the shared rail
.include spice/patra.spice
.include benches/photodiode.sp
.include benches/modes.sp
.include benches/supply.sp
.include benches/logic.sp
.include benches/loads.sp
.include build/bench/prbs7.inc
.include benches/replicas.sp

vsupply source 0 {vdd}
xsupply source vdd 0 supply
xlogic vdd 0 logic

xphotodiode in 0 photodiode
xdut in outp outn ocen bwlo powerdown vdd 0 patra
xmodes ocen bwlo powerdown vdd 0 mode_pins
xloads outp outn 0 loads
xprobe in xdut.ind xdut.vbn xdut.vbt xdut.vbc xdut.dp xdut.dn xdut.xcore.ro_s xdut.xcore.ro_d xdut.xcore.cg_s xdut.xcore.cg_d
+ xdut.xcore.bo_s xdut.xcore.bo_d xdut.xcore.bc_s xdut.xcore.bc_d xdut.xcore.bg_s xdut.xcore.bg_d xdut.xcore.sp xdut.xcore.sn
+ xdut.xcore.ft_s xdut.xcore.ft_d core_replicas

.control
set num_threads=1
save v(outp) v(outn) v(vdd) @n.xdut.xbias.xm1.nsg13_lv_nmos[ids]
+ @n.xprobe.xm1a.xm.nsg13_lv_nmos[vds] @n.xprobe.xm1a.xm.nsg13_lv_nmos[vdss]
+ @n.xprobe.xm1b.xm.nsg13_lv_nmos[vds] @n.xprobe.xm1b.xm.nsg13_lv_nmos[vdss]
+ @n.xprobe.xm2a.xm.nsg13_lv_nmos[vds] @n.xprobe.xm2a.xm.nsg13_lv_nmos[vdss]
+ @n.xprobe.xm2b.xm.nsg13_lv_nmos[vds] @n.xprobe.xm2b.xm.nsg13_lv_nmos[vdss]
+ @n.xprobe.xm8a.xm.nsg13_lv_nmos[vds] @n.xprobe.xm8a.xm.nsg13_lv_nmos[vdss]
+ @n.xprobe.xm8b.xm.nsg13_lv_nmos[vds] @n.xprobe.xm8b.xm.nsg13_lv_nmos[vdss]
+ @n.xprobe.xm5a.xm.nsg13_lv_nmos[vds] @n.xprobe.xm5a.xm.nsg13_lv_nmos[vdss]
+ @n.xprobe.xm5b.xm.nsg13_lv_nmos[vds] @n.xprobe.xm5b.xm.nsg13_lv_nmos[vdss]

* bias check
op
let iref = @n.xdut.xbias.xm1.nsg13_lv_nmos[ids]
if iref < 10e-6
  echo "Error: bias reference current $&iref A is under half its nominal value"
  quit 1
end

* 20 ns of settling and two PRBS7 periods
tran 20p 223.2n 0 20p

let hr_m1a = @n.xprobe.xm1a.xm.nsg13_lv_nmos[vds] - @n.xprobe.xm1a.xm.nsg13_lv_nmos[vdss]
let hr_m1b = @n.xprobe.xm1b.xm.nsg13_lv_nmos[vds] - @n.xprobe.xm1b.xm.nsg13_lv_nmos[vdss]
let hr_m2a = @n.xprobe.xm2a.xm.nsg13_lv_nmos[vds] - @n.xprobe.xm2a.xm.nsg13_lv_nmos[vdss]
let hr_m2b = @n.xprobe.xm2b.xm.nsg13_lv_nmos[vds] - @n.xprobe.xm2b.xm.nsg13_lv_nmos[vdss]
let hr_m8a = @n.xprobe.xm8a.xm.nsg13_lv_nmos[vds] - @n.xprobe.xm8a.xm.nsg13_lv_nmos[vdss]
let hr_m8b = @n.xprobe.xm8b.xm.nsg13_lv_nmos[vds] - @n.xprobe.xm8b.xm.nsg13_lv_nmos[vdss]
let hr_m5a = @n.xprobe.xm5a.xm.nsg13_lv_nmos[vds] - @n.xprobe.xm5a.xm.nsg13_lv_nmos[vdss]
let hr_m5b = @n.xprobe.xm5b.xm.nsg13_lv_nmos[vds] - @n.xprobe.xm5b.xm.nsg13_lv_nmos[vdss]
write eye.raw time v(outp) v(outn) v(vdd) hr_m1a hr_m1b hr_m2a hr_m2b hr_m8a hr_m8b hr_m5a hr_m5b
.endc
.end
