supply_ac: input-referred current per volt of vdd from 100 Hz to 100 kHz in hold at 20 uA, for the datasheet
.include benches/lib/probes.spice
.include benches/lib/frontend_open.spice

* supplies and controls
Vvdd vdd 0 DC {vdd} AC 0
Vpd pdsrc 0 0
Rpd pdsrc pd 1k
Vsample samplesrc 0 0
Rsample samplesrc sample 1k
Xiref iref 0 iref_source

* circuit: the top's blocks with Is sensed, servo on Y
Xfe vdd 0 iref pd sample p iout sum sum out vref y a a frontend_open
Vis iout p 0
Xpd p 0 photodiode idc=0
Ilight p 0 DC 20u AC 0
Cload out 0 2p
Xservo y out vref hold_servo

* start near the intended point: res_xhigh_po has a false solution far above the rails
.nodeset v(xfe.xtia.rfm)=0.5 v(out)=0.5 v(sum)=0.5 v(p)=0.5 v(y)=0.5 v(a)=0.45

.control
set num_threads=1
op
let vout_err_mv = 1000*(v(out) - v(vref))
let is_err_ua = 1e6*(i(vis) - 20e-6)
print vout_err_mv is_err_ua
if abs(vout_err_mv) > 5
  echo "operating point: OUT is off VREF by more than 5 mV"
  quit 1
end
if abs(is_err_ua) > 0.2
  echo "operating point: held current more than 1% of 20 uA off its target"
  quit 1
end

* transimpedance, then OUT for 1 V on vdd
alter ilight acmag = 1
ac dec 20 100 100k
let zt = v(out)
set plot_zt = $curplot
alter ilight acmag = 0
alter vvdd acmag = 1
ac dec 20 100 100k
let zt = {$plot_zt}.zt

* OUT referred to vss and to VREF, the larger one counts, in nA per V of vdd
let against_vss = 1e9*abs(v(out)/zt)
let against_vref = 1e9*abs((v(out) - v(vref))/zt)
let in_na_per_v = 0.5*(against_vss + against_vref + abs(against_vss - against_vref))
set wr_singlescale
set wr_vecnames
let zt_kohm = abs(zt)/1000
wrdata supply_rejection.dat in_na_per_v against_vss against_vref zt_kohm

meas ac ripple_4k_na_per_v find in_na_per_v at=4k
meas ac zt_4k_kohm find zt at=4k
let ripple_ac_na = ripple_4k_na_per_v*10m
let zt_sim_kohm = abs(zt_4k_kohm)/1000
print ripple_ac_na zt_sim_kohm
.endc
.end
