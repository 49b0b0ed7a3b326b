memhold: U1 hold loop margin with T1 open, broken at A by Tian's method
.include benches/lib/probes.spice
.include benches/lib/frontend_open.spice

* supplies and controls: hold, T1 open, T2 closed
Vvdd vdd 0 {vdd}
Vpd pdsrc 0 0
Rpd pdsrc pd 1k
Vsample samplesrc 0 0
Rsample samplesrc sample 1k
Xiref iref 0 iref_source

* circuit: the top's blocks with the probe between U1's output and A, servos on held and Y
Xfe vdd 0 iref pd sample p iout sum sum out vref y u1out a held heldb frontend_open
Vis iout p 0
Xprobe u1out a tian_probe
Xservo held out vref hold_servo
Xfollow y a held follow_servo
Xreset heldb vref reset_servo
Xpd p 0 photodiode idc=0
Ilight p 0 DC 20u
Cload out 0 2p

.nodeset v(xfe.xtia.rfm)=0.5 v(out)=0.5 v(sum)=0.5 v(p)=0.5 v(y)=0.5 v(a)=0.45 v(held)=0.45 v(heldb)=0.45

.control
set num_threads=1
set pm_worst = 360
set fails = 0

foreach light 0 20e-6
  alter ilight dc = $light
  op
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

  * voltage injection
  alter v.xprobe.vi acmag = 1
  alter i.xprobe.ii acmag = 0
  ac dec 20 10 1g
  let tv = -v(u1out)/v(a)
  set plot_v = $curplot

  * current injection
  alter v.xprobe.vi acmag = 0
  alter i.xprobe.ii acmag = 1
  ac dec 20 10 1g
  let ti = i(v.xprobe.vi)/(1 - i(v.xprobe.vi))
  let tv = {$plot_v}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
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

* figures only from a checked operating point
if $fails = 0
  let pm_deg = $pm_worst
  print pm_deg
else
  echo "operating point check failed, no figures"
end
.endc
.end
