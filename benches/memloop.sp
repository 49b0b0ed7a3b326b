memloop: memory loop margin while sampling, broken between iout and P by Tian's method
.include benches/lib/probes.spice
.include benches/lib/frontend_open.spice

* supplies and controls: sampling, T1 closed, T2 open
* vdd rises over 1 ms for the ramped start, and op and ac take its DC value
Vvdd vdd 0 DC {vdd} PWL(0 0 1m {vdd})
Vpd pdsrc 0 0
Rpd pdsrc pd 1k
Vsample samplesrc 0 {vdd}
Rsample samplesrc sample 1k
Xiref iref 0 iref_source

* circuit: the top's blocks with the probe between U3's output and P
Xfe vdd 0 iref pd sample p iout sum sum out vref y a a held heldb frontend_open
Xprobe iout p tian_probe
* the larger photodiode runs as .param pd_cap=30p pd_shunt=10meg
.param pd_cap=20p pd_shunt=100meg
Xpd p 0 photodiode idc=0 cpd={pd_cap} rsh={pd_shunt}
* the light ramps in after vdd, because 20 uA into P at 0 V of supply already
* has the false point; op and ac take the DC value. Sampling needs no servo, so
* 5 ms of ramp is enough, and an unstable loop (a planted fault) stays short
.param light_ramp=20u
Ilight p 0 DC 20u PWL(0 0 1.5m 0 3m {light_ramp})
Cload out 0 2p

* ramped start: with the drawn core a plain op puts U3 at a rail at ff, 1.98 V,
* -40 C. A transient that powers up from 0 V settles into the true point, and
* its last values seed these nodesets for the op.
.param seed1=0 seed2=0 seed3=0 seed4=0 seed5=0 seed6=0 seed7=0 seed8=0 seed9=0 seed10=0 seed11=0 seed12=0 seed13=0 seed14=0 seed15=0 seed16=0 seed17=0 seed18=0 seed19=0 seed20=0
.nodeset v(a)={seed1} v(y)={seed2} v(p)={seed3} v(iout)={seed4} v(sum)={seed5} v(out)={seed6} v(vref)={seed7} v(iref)={seed8} v(xfe.ib_tia)={seed9} v(xfe.ib_int)={seed10} v(xfe.ib_gm)={seed11} v(xfe.bgood)={seed12} v(xfe.s1)={seed13} v(xfe.s1b)={seed14} v(xfe.s2)={seed15} v(xfe.s2b)={seed16} v(held)={seed17} v(heldb)={seed18} v(xfe.xtia.rfm)={seed19} v(xfe.xtia.d4)={seed20}

* guard on R_f's middle node: the false point of res_xhigh_po's body lies hundreds
* of volts out, and the ramped transient or the op could run into it. The guard
* conducts only outside -0.4 to 2.2 V, so it leaves the true point and the ac
* alone. It is 10 mS, because 0.1 mS still let the op land at 139 V at ss, 85 C
Bguard xfe.xtia.rfm 0 I = 1e-2*(max(v(xfe.xtia.rfm) - 2.2, 0) - max(-0.4 - v(xfe.xtia.rfm), 0))

* pins for the op only: held (against VREF, as C_H holds it) and Y are drawn by
* 1 uS to the values that the ramped transient found, as in the hold benches.
* At the loop's crossover they are small against C_H and C_SH
.param pin_gm=0
Bpinheld 0 held I = 1000*pin_gm*(seed17 - seed7 - v(held) + v(vref))
Bpiny 0 y I = 1000*pin_gm*(seed2 - v(y))

.control
set num_threads=1
set pm_worst = 360
set fails = 0
set seed_nets = ( a y p iout sum out vref iref xfe.ib_tia xfe.ib_int xfe.ib_gm xfe.bgood xfe.s1 xfe.s1b xfe.s2 xfe.s2b held heldb xfe.xtia.rfm xfe.xtia.d4 )

foreach light 0 20e-6
  alterparam pin_gm = 0
  alterparam light_ramp = $light
  let k = 0
  foreach net $seed_nets
    let k = k + 1
    alterparam seed$&k = 0
  end
  reset
  alter ilight dc = $light
  tran 10u 5m 0 20u
  let last = length(time) - 1
  let k = 0
  foreach net $seed_nets
    let k = k + 1
    let seed = v($net)[last]
    alterparam seed$&k = $&seed
  end
  alterparam pin_gm = 1e-9
  reset
  alter ilight dc = $light
  op
  let is_err_ua = 1e6*(i(v.xprobe.vi) + $light)
  print is_err_ua
  if abs(is_err_ua) > 0.2
    echo "operating point: sampled current more than 1% of 20 uA off its target"
    set fails = 1
  end
  if v(xfe.bgood) < 0.5*v(vdd)
    echo "operating point: bgood is below vdd/2, so the bias is not good"
    set fails = 1
  end

  * voltage injection
  alter v.xprobe.vi acmag = 1
  alter i.xprobe.ii acmag = 0
  ac dec 20 10 1g
  let tv = -v(iout)/v(p)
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
