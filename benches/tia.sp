tia: transimpedance at 4 kHz and TIA loop margin in hold and in sampling
.include benches/lib/probes.spice
.include benches/lib/frontend_open.spice

* supplies and controls
* vdd rises over 1 ms for the ramped start, and op and ac take its DC value
Vvdd vdd 0 DC {vdd} PWL(0 0 1m {vdd})
Vpd pdsrc 0 0
Rpd pdsrc pd 1k
Vsample samplesrc 0 0
Rsample samplesrc sample 1k
Xiref iref 0 iref_source

* circuit: the top's blocks, with inn broken from sum and Is sensed
Xfe vdd 0 iref pd sample p iout inn sum out vref y a a held heldb frontend_open
Vis iout p 0
Vinj inn sum DC 0 AC 0
* the larger photodiode runs as .param pd_cap=30p pd_shunt=10meg
.param pd_cap=20p pd_shunt=100meg
Xpd p 0 photodiode idc=0 cpd={pd_cap} rsh={pd_shunt}
* the light ramps in after vdd, because 20 uA into P at 0 V of supply already
* has the false point; op and ac take the DC value
.param light_ramp=20u
Ilight p 0 DC 20u AC 0 PWL(0 0 2m 0 20m {light_ramp})
Cload out 0 2p
.param servo_gm=5e-10
.param servo_on=1
Xservo held out vref hold_servo gservo={servo_gm*servo_on}
Xfollow y a held follow_servo
Xreset heldb vref reset_servo

* lone copies of the R_f segments, for the tempco that ngspice drops
Vrx rx 0 10m
Xrx rx 0 0 sky130_fd_pr__res_xhigh_po w=0.69 l=16.57
Vrh rh 0 10m
Xrh rh 0 0 sky130_fd_pr__res_high_po w=0.69 l=109.3

* replicas of pf_mem's tail and mirrors
* The drawn core renumbers its devices, so each replica copies the net voltages
* of its original through E sources and its own @m values are read instead.
Ermt1d rmt1d 0 xfe.xmem.tail1 0 1
Ermt1g rmt1g 0 xfe.ib_int 0 1
XRMT1 rmt1d rmt1g vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=4.35 as=5.8 pd=23 ps=30
Ermn3d rmn3d 0 a 0 1
Ermn3g rmn3g 0 xfe.xmem.d1 0 1
XRMN3 rmn3d rmn3g 0 0 sky130_fd_pr__nfet_01v8 w=12 l=1 nf=3 ad=2.32 as=2.32 pd=17.2 ps=17.2
Ermn4d rmn4d 0 xfe.xmem.d4 0 1
Ermn4g rmn4g 0 xfe.xmem.d2 0 1
XRMN4 rmn4d rmn4g 0 0 sky130_fd_pr__nfet_01v8 w=12 l=1 nf=3 ad=2.32 as=2.32 pd=17.2 ps=17.2
Ermp4d rmp4d 0 a 0 1
Ermp4g rmp4g 0 xfe.xmem.d4 0 1
XRMP4 rmp4d rmp4g vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=3 ad=5.8 as=5.8 pd=35 ps=35

* start near the intended point: res_xhigh_po has a false solution far above the rails

* ramped start: the hold point has a twin with U2's input above its range and A
* at the rail, which a plain op finds at ff, 1.98 V, -40 C. A transient that
* powers up from 0 V settles into the true point, and its last values seed
* these nodesets for the op.
.param seed1=0 seed2=0 seed3=0 seed4=0 seed5=0 seed6=0 seed7=0 seed8=0 seed9=0 seed10=0 seed11=0 seed12=0 seed13=0 seed14=0 seed15=0 seed16=0 seed17=0 seed18=0 seed19=0 seed20=0 seed21=0
.nodeset v(a)={seed1} v(y)={seed2} v(p)={seed3} v(iout)={seed4} v(inn)={seed5} v(sum)={seed6} v(out)={seed7} v(vref)={seed8} v(iref)={seed9} v(xfe.ib_tia)={seed10} v(xfe.ib_int)={seed11} v(xfe.ib_gm)={seed12} v(xfe.bgood)={seed13} v(xfe.s1)={seed14} v(xfe.s1b)={seed15} v(xfe.s2)={seed16} v(xfe.s2b)={seed17} v(held)={seed18} v(heldb)={seed19} v(xfe.xtia.rfm)={seed20} v(xfe.xtia.d4)={seed21}

* guard on R_f's middle node: the false point of res_xhigh_po's body lies hundreds
* of volts out, and the ramped transient or the op could run into it. The guard
* conducts only outside -0.4 to 2.2 V, so it leaves the true point and the ac
* alone. It is 10 mS, because 0.1 mS still let the op land at 139 V at ss, 85 C
Bguard xfe.xtia.rfm 0 I = 1e-2*(max(v(xfe.xtia.rfm) - 2.2, 0) - max(-0.4 - v(xfe.xtia.rfm), 0))

* pins for the op only, with the servo off: held (against VREF, as C_H holds
* it) and Y are drawn by 1 uS to the values that the ramped transient found.
* The servos make DC loops of very high gain through both floating nodes, and
* from the bare seeds Newton's method leaves for the false point. At 4 kHz the
* pins are small against C_H and C_SH
.param pin_gm=0
Bpinheld 0 held I = 1000*pin_gm*(seed18 - seed8 - v(held) + v(vref))
Bpiny 0 y I = 1000*pin_gm*(seed2 - v(y))

.control
set num_threads=1
set fails = 0
set pm_worst = 360
set seed_nets = ( a y p iout inn sum out vref iref xfe.ib_tia xfe.ib_int xfe.ib_gm xfe.bgood xfe.s1 xfe.s1b xfe.s2 xfe.s2b held heldb xfe.xtia.rfm xfe.xtia.d4 )

* hold, 0 uA then 20 uA
foreach light 0 20e-6
  alterparam pin_gm = 0
  alterparam servo_on = 1
  alterparam light_ramp = $light
  let k = 0
  foreach net $seed_nets
    let k = k + 1
    alterparam seed$&k = 0
  end
  reset
  alter ilight dc = $light
  tran 10u 100m 0 20u
  let last = length(time) - 1
  let k = 0
  foreach net $seed_nets
    let k = k + 1
    let seed = v($net)[last]
    alterparam seed$&k = $&seed
  end
  alterparam pin_gm = 1e-9
  alterparam servo_on = 0
  reset
  alter ilight dc = $light
  op
  let vdd_op = v(vdd)
  set vdd_dc = "$&vdd_op"
  let rf_x = abs(10m/i(vrx))
  let rf_h = abs(10m/i(vrh))
  set rf_xhigh = "$&rf_x"
  set rf_high = "$&rf_h"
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
  if v(xfe.bgood) < 0.5*v(vdd)
    echo "operating point: bgood is below vdd/2, so the bias is not good"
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
    let margin = 1000*(abs(@m.xfe.xtia.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xfe.xtia.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    if margin < $headroom
      set headroom = "$&margin"
      set headroom_device = xtia.xm1
    end
    let margin = 1000*(abs(@m.xfe.xtia.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xfe.xtia.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    if margin < $headroom
      set headroom = "$&margin"
      set headroom_device = xtia.xm2
    end
    * pf_mem through its replicas
    let margin = 1000*(abs(@m.xrmt1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xrmt1.msky130_fd_pr__pfet_01v8[vdsat]))
    if margin < $headroom
      set headroom = "$&margin"
      set headroom_device = xmem.xmt1
    end
    let margin = 1000*(abs(@m.xrmn3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xrmn3.msky130_fd_pr__nfet_01v8[vdsat]))
    if margin < $headroom
      set headroom = "$&margin"
      set headroom_device = xmem.xmn3
    end
    let margin = 1000*(abs(@m.xrmn4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xrmn4.msky130_fd_pr__nfet_01v8[vdsat]))
    if margin < $headroom
      set headroom = "$&margin"
      set headroom_device = xmem.xmn4
    end
    let margin = 1000*(abs(@m.xrmp4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xrmp4.msky130_fd_pr__pfet_01v8[vdsat]))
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
    set zt_sim_kohm = "$&zt"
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
alterparam pin_gm = 0
alterparam servo_on = 1
alterparam light_ramp = 20u
let k = 0
foreach net $seed_nets
  let k = k + 1
  alterparam seed$&k = 0
end
reset
alter ilight dc = 20u
alter vsample dc = $vdd_dc
tran 10u 100m 0 20u
let last = length(time) - 1
let k = 0
foreach net $seed_nets
  let k = k + 1
  let seed = v($net)[last]
  alterparam seed$&k = $&seed
end
reset
alter ilight dc = 20u
alter vsample dc = $vdd_dc
op
let is_err_ua = 1e6*(i(vis) - 20e-6)
print is_err_ua
if abs(is_err_ua) > 0.2
  echo "operating point: sampled current more than 1% of 20 uA off its target"
  set fails = 1
end
if v(xfe.bgood) < 0.5*v(vdd)
  echo "operating point: bgood is below vdd/2, so the bias is not good"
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

* figures only from a checked operating point, and zt is scaled by the post script
if $fails = 0
  let zt_sim_kohm = $zt_sim_kohm
  let pm_deg = $pm_worst
  let headroom_mv = $headroom
  let rf_xhigh_sim_ohm = $rf_xhigh
  let rf_high_sim_ohm = $rf_high
  print zt_sim_kohm pm_deg headroom_mv rf_xhigh_sim_ohm rf_high_sim_ohm
else
  echo "operating point check failed, no figures"
end
.endc
.end
