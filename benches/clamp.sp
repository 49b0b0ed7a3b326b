clamp: leakage of the TIA overload clamps with the hold swing across R_f
.include benches/lib/probes.spice

* supplies and controls
Vvdd vdd 0 {vdd}
Vpd pd 0 0
Xiref iref 0 iref_source

* TIA in hold, fed by a bench current that sets OUT at least 25 mV either side of VREF
Xbias vdd 0 iref pd vref ib_tia ib_int ib_gm bgood pf_bias
Xtia vdd 0 ib_tia vref sum sum out pd pf_tia
Iin sum 0 DC 0
Cload out 0 2p

.nodeset v(xtia.rfm)=0.5 v(out)=0.5 v(sum)=0.5

.control
set num_threads=1
set leak_worst = 0
set fails = 0

* the clamps are schematic devices of pf_tia, read directly
foreach drive -0.3u 0.3u
  alter iin dc = $drive
  op
  if v(bgood) < 0.5*v(vdd)
    echo "operating point: bgood is below vdd/2, so the bias is not good"
    set fails = 1
  end
  let swing_mv = 1000*(v(out) - v(sum))
  let ih = @m.xtia.xmclh.msky130_fd_pr__nfet_01v8_lvt[id]
  let il = @m.xtia.xmcll.msky130_fd_pr__pfet_01v8_lvt[id]
  let leak_na = 1e9*(abs(ih) + abs(il))
  print swing_mv leak_na
  if leak_na > $leak_worst
    set leak_worst = "$&leak_na"
  end
end

if $fails = 0
  let clamp_leak_na = $leak_worst
  print clamp_leak_na
else
  echo "operating point check failed, no figures"
end
.endc
.end
