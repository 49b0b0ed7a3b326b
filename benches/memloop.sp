memloop: memory loop margin while sampling, broken between iout and P by Tian's method
.include benches/lib/probes.spice
.include benches/lib/frontend_open.spice

* supplies and controls: sampling, T1 closed, T2 open
Vvdd vdd 0 {vdd}
Vpd pdsrc 0 0
Rpd pdsrc pd 1k
Vsample samplesrc 0 {vdd}
Rsample samplesrc sample 1k
Xiref iref 0 iref_source

* circuit: the top's blocks with the probe between U3's output and P
Xfe vdd 0 iref pd sample p iout sum sum out vref y a a frontend_open
Xprobe iout p tian_probe
* the larger photodiode runs as .param pd_cap=30p pd_shunt=10meg
.param pd_cap=20p pd_shunt=100meg
Xpd p 0 photodiode idc=0 cpd={pd_cap} rsh={pd_shunt}
Ilight p 0 DC 20u
Cload out 0 2p

.nodeset v(xfe.xtia.rfm)=0.5 v(out)=0.5 v(sum)=0.5 v(p)=0.5 v(y)=0.5 v(a)=0.45

.control
set num_threads=1
set pm_worst = 360

foreach light 0 20e-6
  alter ilight dc = $light
  op
  let is_err_ua = 1e6*(i(v.xprobe.vi) + $light)
  print is_err_ua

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

let pm_deg = $pm_worst
print pm_deg
.endc
.end
