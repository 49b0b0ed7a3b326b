.include benches/lib/probes.spice
.include benches/lib/frontend_open.spice

* windows of 7.8 us at 30, 60, 90 and 120 us; light steps at 30 (0 to 20 uA),
* 60 (20 to 0), 75 (0 to 20, inside the hold) and 105 us (20 to 0, inside the hold)
.param tw=7.8u edge=5n
Vvdd vdd 0 {vdd}
Vpd pdsrc 0 PWL(0 {vdd} 2u {vdd} {2u+edge} 0)
Rpd pdsrc pd 1k
Vsample samplesrc 0 PWL(0 {vdd} 14u {vdd} {14u+edge} 0
+ 30u 0 {30u+edge} {vdd} {30u+tw} {vdd} {30u+tw+edge} 0
+ 60u 0 {60u+edge} {vdd} {60u+tw} {vdd} {60u+tw+edge} 0
+ 90u 0 {90u+edge} {vdd} {90u+tw} {vdd} {90u+tw+edge} 0
+ 120u 0 {120u+edge} {vdd} {120u+tw} {vdd} {120u+tw+edge} 0)
Rsample samplesrc sample 1k
* IREF follows PD with 1 us edges
.param iref_amp=10u
Iref 0 iref PWL(0 0 2u 0 3u {iref_amp})
Rref iref 0 10meg

* circuit: the top's blocks with Is sensed
Xfe vdd 0 iref pd sample p iout sum sum out vref y a a held heldb frontend_open
Vis iout p 0
Xpd p 0 photodiode idc=0
Ilight p 0 PWL(0 0 {30u+edge} 0 {30u+100n} 20u {60u+edge} 20u {60u+100n} 0
+ 75u 0 {75u+100n} 20u 105u 20u {105u+100n} 0)
Cload out 0 2p

* power-down start: res_xhigh_po has a false solution far above the rails
.nodeset v(xfe.xtia.rfm)=0 v(out)=0 v(sum)=0

* gear integration: trapezoidal ringing puts 20 nA of false ripple on i(vis), the size of the band
.option method=gear

.control
set num_threads=1
save i(vis) v(p) v(vref) v(xfe.bgood) v(vdd)
tran 5n 130u 0 20n

* bias good over every window and hold that is measured
let bias_low = (v(xfe.bgood) lt 0.5*v(vdd)) * (time ge 30u) * (time le 127.79u)
if vecmax(bias_low) > 0
  let bias_low_us = 1e6*vecmin(bias_low*time + (1 - bias_low))
  echo "bias not good: bgood is below vdd/2 at $&bias_low_us us, inside the windows and holds measured from 30 to 127.79 us; no figures"
  quit 1
end

let is = i(vis)
meas tran p_min_v min v(p) from=10u to=130u
meas tran p_max_v max v(p) from=10u to=130u

* each window: final value just before T1 opens, band 1/1000 of the 20 uA step
set index = 0
foreach start 30e-6 60e-6 90e-6 120e-6
  let t_open = $start
  let t_end = $start + 7.79e-6
  meas tran is_final find is at=$&t_end
  let err = abs(is - is_final) - 20e-9
  meas tran t_last when err=0 cross=last from=$&t_open to=$&t_end
  let settle_window_us = (t_last - t_open)*1e6
  let index = $index + 1
  set index = "$&index"
  set settle_$index = "$&settle_window_us"
end
let settle_rise_us = $settle_1
let settle_fall_us = $settle_2
let settle_hold_rise_us = $settle_3
let settle_hold_fall_us = $settle_4

let settle_hold_step_us = settle_hold_rise_us
if settle_hold_fall_us > settle_hold_step_us
  let settle_hold_step_us = settle_hold_fall_us
end
let settle_us = settle_hold_step_us
if settle_rise_us > settle_us
  let settle_us = settle_rise_us
end
if settle_fall_us > settle_us
  let settle_us = settle_fall_us
end

* P in the holds where the light steps, from T1 opening to the next window
let p_off = abs(v(p) - v(vref))
meas tran p_hold_rise max p_off from=67.8u to=90u
meas tran p_hold_fall max p_off from=97.8u to=120u
let p_overload_rise_mv = 1000*p_hold_rise
let p_overload_fall_mv = 1000*p_hold_fall
let p_overload_mv = p_overload_rise_mv
if p_overload_fall_mv > p_overload_mv
  let p_overload_mv = p_overload_fall_mv
end

print settle_rise_us settle_fall_us settle_hold_rise_us settle_hold_fall_us
print settle_us settle_hold_step_us p_overload_rise_mv p_overload_fall_mv p_overload_mv
.endc
