PATRA offset loop, residual offset and correction sink margin at 0, 50 and 100 uA
.include spice/patra.spice
.include benches/photodiode.sp
.include benches/modes.sp
.include benches/loads.sp

vsupply vdd 0 {vdd}
iph in 0 dc 0
xphotodiode in 0 photodiode
xdut in outp outn ocen bwlo powerdown vdd 0 patra
xmodes ocen bwlo powerdown vdd 0 mode_pins ocen_level=1
xloads outp outn 0 loads

.control
set num_threads=1
set sinks = ( xdut.xoffset.xmca xdut.xoffset.xmcb )
save v(outp) v(outn) i(vsupply) @n.xdut.xbias.xm1.nsg13_lv_nmos[ids]
foreach device $sinks
  save @n.{$device}.nsg13_lv_nmos[vds] @n.{$device}.nsg13_lv_nmos[vdss]
end

let residual = -1
let least = 1
let idd = 0
foreach level 0 50e-6 100e-6
  alter iph dc = $level
  op
  let iref = @n.xdut.xbias.xm1.nsg13_lv_nmos[ids]
  if iref < 10e-6
    echo "Error: bias reference current $&iref A is under half its nominal value at $level A"
    quit 1
  end

  * the loop must hold the operating point through a transient of several time constants
  tran 20n 4u
  let vdiff = v(outp) - v(outn)
  let vos = 1e9
  meas tran vos avg vdiff from=3u to=4u
  if vos > 1e8
    echo "Error: the differential output was not measured at $level A"
    quit 1
  end
  meas tran isupply avg i(vsupply) from=3u to=4u
  let offset = abs(vos)
  echo "offset at $level A: $&offset V"
  let residual = (residual + offset + abs(residual - offset)) / 2
  if $level = 0
    let idd = -isupply
  end
  foreach device $sinks
    let margin = 1e9
    let margin = vecmin(@n.{$device}.nsg13_lv_nmos[vds] - @n.{$device}.nsg13_lv_nmos[vdss])
    if margin > 1e8
      echo "Error: the saturation margin of $device was not measured at $level A"
      quit 1
    end
    let least = (least + margin - abs(least - margin)) / 2
  end
end

if residual < 0 or idd <= 0
  echo "Error: the offset or the supply current was not measured"
  quit 1
end
let residual_offset_mv = residual * 1e3
let ocl_sink_margin_mv = least * 1e3
let idd_ocl_ma = idd * 1e3
echo "residual_offset_mv = $&residual_offset_mv"
echo "ocl_sink_margin_mv = $&ocl_sink_margin_mv"
echo "idd_ocl_ma = $&idd_ocl_ma"
.endc
.end
