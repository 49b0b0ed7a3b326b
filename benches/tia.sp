tia: transimpedance at 4 kHz and TIA loop margin in hold and in sampling
.include benches/lib/probes.spice
.include benches/lib/frontend_open.spice

* supplies and controls
Vvdd vdd 0 {vdd}
Vpd pdsrc 0 0
Rpd pdsrc pd 1k
Vsample samplesrc 0 0
Rsample samplesrc sample 1k
Xiref iref 0 iref_source

* circuit: the top's blocks, with inn broken from sum and Is sensed
Xfe vdd 0 iref pd sample p iout inn sum out vref y a a frontend_open
Vis iout p 0
Vinj inn sum DC 0 AC 0
Xpd p 0 photodiode idc=0
Ilight p 0 DC 20u AC 0
Cload out 0 2p
.param servo_gm=1e-9
Xservo y out vref hold_servo gservo={servo_gm}

* start near the intended point: res_xhigh_po has a false solution far above the rails
.nodeset v(xfe.xtia.rfm)=0.5 v(out)=0.5 v(sum)=0.5 v(p)=0.5 v(y)=0.5 v(a)=0.45

.control
set num_threads=1
set fails = 0
set pm_worst = 360

* hold, 0 uA then 20 uA
foreach light 0 20e-6
  alter ilight dc = $light
  op
  let vdd_op = v(vdd)
  set vdd_dc = "$&vdd_op"
  let vout_err_mv = 1000*(v(out) - v(vref))
  let is_err_ua = 1e6*(i(vis) - $light)
  print vout_err_mv is_err_ua
  if abs(vout_err_mv) > 5
    echo "operating point: OUT is off VREF by more than 5 mV"
    set fails = 1
  end
  if abs(is_err_ua) > 0.2
    echo "operating point: held current more than 1% of 20 uA off its target"
    set fails = 1
  end

  * headroom of tails, mirrors and OTA outputs at the 20 uA point
  if $light > 1e-5
    set headroom = 10000
    let margin = 1000*(abs(@m.xfe.xtia.xmt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xfe.xtia.xmt.msky130_fd_pr__pfet_01v8[vdsat]))
    if margin < $headroom
      set headroom = "$&margin"
      set headroom_device = xtia.xmt
    end
    let margin = 1000*(abs(@m.xfe.xtia.xmn3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xfe.xtia.xmn3.msky130_fd_pr__nfet_01v8[vdsat]))
    if margin < $headroom
      set headroom = "$&margin"
      set headroom_device = xtia.xmn3
    end
    let margin = 1000*(abs(@m.xfe.xtia.xmn4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xfe.xtia.xmn4.msky130_fd_pr__nfet_01v8[vdsat]))
    if margin < $headroom
      set headroom = "$&margin"
      set headroom_device = xtia.xmn4
    end
    let margin = 1000*(abs(@m.xfe.xtia.xmp4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xfe.xtia.xmp4.msky130_fd_pr__pfet_01v8[vdsat]))
    if margin < $headroom
      set headroom = "$&margin"
      set headroom_device = xtia.xmp4
    end
    let margin = 1000*(abs(@m.xfe.xmem.xmt1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xfe.xmem.xmt1.msky130_fd_pr__pfet_01v8[vdsat]))
    if margin < $headroom
      set headroom = "$&margin"
      set headroom_device = xmem.xmt1
    end
    let margin = 1000*(abs(@m.xfe.xmem.xmn3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xfe.xmem.xmn3.msky130_fd_pr__nfet_01v8[vdsat]))
    if margin < $headroom
      set headroom = "$&margin"
      set headroom_device = xmem.xmn3
    end
    let margin = 1000*(abs(@m.xfe.xmem.xmn4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xfe.xmem.xmn4.msky130_fd_pr__nfet_01v8[vdsat]))
    if margin < $headroom
      set headroom = "$&margin"
      set headroom_device = xmem.xmn4
    end
    let margin = 1000*(abs(@m.xfe.xmem.xmp4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xfe.xmem.xmp4.msky130_fd_pr__pfet_01v8[vdsat]))
    if margin < $headroom
      set headroom = "$&margin"
      set headroom_device = xmem.xmp4
    end
    let margin = 1000*(abs(@m.xfe.xbias.xmtia.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xfe.xbias.xmtia.msky130_fd_pr__nfet_01v8[vdsat]))
    if margin < $headroom
      set headroom = "$&margin"
      set headroom_device = xbias.xmtia
    end
    let margin = 1000*(abs(@m.xfe.xbias.xmint.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xfe.xbias.xmint.msky130_fd_pr__nfet_01v8[vdsat]))
    if margin < $headroom
      set headroom = "$&margin"
      set headroom_device = xbias.xmint
    end
    let margin = 1000*(abs(@m.xfe.xbias.xmgm.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xfe.xbias.xmgm.msky130_fd_pr__nfet_01v8[vdsat]))
    if margin < $headroom
      set headroom = "$&margin"
      set headroom_device = xbias.xmgm
    end
    let margin = 1000*(abs(@m.xfe.xbias.xmvn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xfe.xbias.xmvn.msky130_fd_pr__nfet_01v8[vdsat]))
    if margin < $headroom
      set headroom = "$&margin"
      set headroom_device = xbias.xmvn
    end
    let margin = 1000*(abs(@m.xfe.xbias.xmvo.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xfe.xbias.xmvo.msky130_fd_pr__pfet_01v8[vdsat]))
    if margin < $headroom
      set headroom = "$&margin"
      set headroom_device = xbias.xmvo
    end
    echo "least headroom: $headroom_device"
  end

  * transimpedance at 4 kHz
  alter ilight acmag = 1
  alter vinj acmag = 0
  ac lin 1 4k 4k
  let zt = abs(v(out))/1000
  if $light > 1e-5
    set zt_kohm = "$&zt"
  end

  * loop gain by voltage injection at U2's gate
  alter ilight acmag = 0
  alter vinj acmag = 1
  ac dec 20 10 1g
  let loop = -v(sum)/v(inn)
  let loopdb = db(loop)
  let loopph = 180/pi*cph(loop)
  meas ac fc when loopdb=0 fall=1
  meas ac phc find loopph at=fc
  let pm_state = 180 + phc
  print fc pm_state
  if pm_state < $pm_worst
    set pm_worst = "$&pm_state"
  end
end

* sampling: T2 open, the memory loop sets P and Y
alter ilight dc = 20u
alter vsample dc = $vdd_dc
op
let is_err_ua = 1e6*(i(vis) - 20e-6)
print is_err_ua
if abs(is_err_ua) > 0.2
  echo "operating point: sampled current more than 1% of 20 uA off its target"
  set fails = 1
end
alter ilight acmag = 0
alter vinj acmag = 1
ac dec 20 10 1g
let loop = -v(sum)/v(inn)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac fc when loopdb=0 fall=1
meas ac phc find loopph at=fc
let pm_sampling = 180 + phc
print fc pm_sampling
if pm_sampling < $pm_worst
  set pm_worst = "$&pm_sampling"
end

* figures only from a checked operating point
if $fails = 0
  let zt_kohm = $zt_kohm
  let pm_deg = $pm_worst
  let headroom_mv = $headroom
  print zt_kohm pm_deg headroom_mv
else
  echo "operating point check failed, no figures"
end
.endc
.end
