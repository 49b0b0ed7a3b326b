powerdown: supply current with PD high and 20 uA of light, IREF off and IREF left on
.include cells/photofront.spice
.include benches/lib/probes.spice

* PD and SAMPLE high as the sequencer holds them in reset
Vvdd vdd 0 {vdd}
Vpd pdsrc 0 {vdd}
Rpd pdsrc pd 1k
Vsample samplesrc 0 {vdd}
Rsample samplesrc sample 1k
Iref 0 iref DC 0
Rref iref 0 10meg

Xtop vdd 0 iref pd sample p out vref y bgood bsettled 0 photofront
Xpd p 0 photodiode idc=20u
Cload out 0 2p

* power-down start: res_xhigh_po has a false solution far above the rails
.nodeset v(xtop.xtia.rfm)=0 v(out)=0 v(xtop.sum)=0

.control
set num_threads=1

* IREF follows PD
tran 100n 100u
meas tran isupply_off avg i(vvdd) from=50u to=100u
meas tran p_min_v min v(p) from=1u to=100u
let ipd_irefoff_ua = -1e6*isupply_off
set case1 = "$&ipd_irefoff_ua"

* IREF left on: iref is held at vss, so its 10 uA never reaches vdd
alter iref dc = 10u
tran 100n 100u
meas tran isupply_on avg i(vvdd) from=50u to=100u
let ipd_irefon_ua = -1e6*isupply_on
let ipd_irefoff_ua = $case1
print ipd_irefoff_ua ipd_irefon_ua
let ipd_ua = ipd_irefoff_ua
if ipd_irefon_ua > ipd_irefoff_ua
  let ipd_ua = ipd_irefon_ua
end
print ipd_ua
.endc
.end
