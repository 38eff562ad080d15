PATRA eye, PRBS7 photocurrent beside switching logic on the shared rail
.include spice/patra.spice
.include benches/photodiode.sp
.include benches/supply.sp
.include benches/logic.sp
.include benches/loads.sp
.include build/bench/prbs7.inc

vsupply source 0 {vdd}
xsupply source vdd 0 supply
xlogic vdd 0 logic

xphotodiode in 0 photodiode
xdut in outp outn vdd 0 patra
xloads outp outn 0 loads

.control
set num_threads=1
save v(outp) v(outn) v(vdd) @n.xdut.xbias.xm1.nsg13_lv_nmos[ids]
+ @n.xdut.xcore.xm1a.nsg13_lv_nmos[vds] @n.xdut.xcore.xm1a.nsg13_lv_nmos[vdss]
+ @n.xdut.xcore.xm1b.nsg13_lv_nmos[vds] @n.xdut.xcore.xm1b.nsg13_lv_nmos[vdss]
+ @n.xdut.xcore.xm2a.nsg13_lv_nmos[vds] @n.xdut.xcore.xm2a.nsg13_lv_nmos[vdss]
+ @n.xdut.xcore.xm2b.nsg13_lv_nmos[vds] @n.xdut.xcore.xm2b.nsg13_lv_nmos[vdss]
+ @n.xdut.xcore.xm5a.nsg13_lv_nmos[vds] @n.xdut.xcore.xm5a.nsg13_lv_nmos[vdss]
+ @n.xdut.xcore.xm5b.nsg13_lv_nmos[vds] @n.xdut.xcore.xm5b.nsg13_lv_nmos[vdss]

* bias check
op
let iref = @n.xdut.xbias.xm1.nsg13_lv_nmos[ids]
if iref < 10e-6
  echo "Error: bias reference current $&iref A is under half its nominal value"
  quit 1
end

* 20 ns of settling and two PRBS7 periods
tran 20p 223.2n 0 20p

let hr_m1a = @n.xdut.xcore.xm1a.nsg13_lv_nmos[vds] - @n.xdut.xcore.xm1a.nsg13_lv_nmos[vdss]
let hr_m1b = @n.xdut.xcore.xm1b.nsg13_lv_nmos[vds] - @n.xdut.xcore.xm1b.nsg13_lv_nmos[vdss]
let hr_m2a = @n.xdut.xcore.xm2a.nsg13_lv_nmos[vds] - @n.xdut.xcore.xm2a.nsg13_lv_nmos[vdss]
let hr_m2b = @n.xdut.xcore.xm2b.nsg13_lv_nmos[vds] - @n.xdut.xcore.xm2b.nsg13_lv_nmos[vdss]
let hr_m5a = @n.xdut.xcore.xm5a.nsg13_lv_nmos[vds] - @n.xdut.xcore.xm5a.nsg13_lv_nmos[vdss]
let hr_m5b = @n.xdut.xcore.xm5b.nsg13_lv_nmos[vds] - @n.xdut.xcore.xm5b.nsg13_lv_nmos[vdss]
write eye.raw time v(outp) v(outn) v(vdd) hr_m1a hr_m1b hr_m2a hr_m2b hr_m5a hr_m5b
.endc
.end
