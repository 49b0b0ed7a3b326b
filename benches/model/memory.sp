model block run: wake, the forced window at 20 uA, a hold, then a window after a 1 uA light step
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/lib/probes.spice
.include $ROOT/benches/lib/frontend_open.spice

* PD released at 2 us with IREF behind it; forced window to 14 us, hold to
* 64 us, window of 7.8 us at 64 us with the light at 19 uA from its start
.param tw=7.8u edge=5n trel=2u tstep=64u
Vvdd vdd 0 {vdd}
Vpd pdsrc 0 PWL(0 {vdd} {trel} {vdd} {trel+edge} 0)
Rpd pdsrc pd 1k
Vsample samplesrc 0 PWL(0 {vdd} 14u {vdd} {14u+edge} 0 {tstep} 0 {tstep+edge} {vdd} {tstep+tw} {vdd} {tstep+tw+edge} 0)
Rsample samplesrc sample 1k
Iref 0 iref PWL(0 0 {trel} 0 {trel+1u} 10u)
Rref iref 0 10meg

* circuit with Is sensed
Xfe vdd 0 iref pd sample p iout sum sum out vref y a a held heldb frontend_open
Vis iout p 0
Xpd p 0 photodiode idc=0
Ilight p 0 PWL(0 20u {tstep} 20u {tstep+100n} 19u)
Cload out 0 2p

* power-down start: res_xhigh_po has a false solution far above the rails
.nodeset v(xfe.xtia.rfm)=0 v(out)=0 v(sum)=0

* gear integration: trapezoidal ringing puts false ripple on i(vis)
.option method=gear

.control
set num_threads=1
save i(vis) v(out) v(vref) v(xfe.bgood)
tran 5n 110u 0 20n
let is = i(vis)
let out_off = v(out) - v(vref)

* bgood against the IREF ramp
let half_vdd = @vvdd[dc]/2
meas tran t_bgood when v(xfe.bgood)=$&half_vdd rise=1
let bgood_after_release_s = t_bgood - 2e-6

* hold after the forced window: held current, offset of OUT and drift
meas tran is_hold avg is from=20u to=60u
meas tran out_hold avg out_off from=20u to=60u
meas tran is_early avg is from=20u to=30u
meas tran is_late avg is from=50u to=60u
let is_error_a = is_hold - 20e-6
let out_hold_v = out_hold
let droop_a_per_s = (is_late - is_early)/30e-6

* window after the step: time constant from 10% to 1% of the 1 uA step
meas tran is_final find is at=71.79u
let err = abs(is - is_final)
meas tran t_10 when err=100n cross=last from=64u to=71.79u
meas tran t_1 when err=10n cross=last from=64u to=71.79u
let tau_mem_s = (t_1 - t_10)/ln(10)

* least bgood over the hold and the window that are measured
let inside = (time ge 20u) * (time le 71.79u)
let bgood_min_v = vecmin(v(xfe.bgood)*inside + @vvdd[dc]*(1 - inside))
print bgood_min_v
print bgood_after_release_s is_error_a out_hold_v droop_a_per_s tau_mem_s
.endc
.end
