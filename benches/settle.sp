settle: sampled current settling after 20 uA light steps, window at the start and steps inside the hold
.include benches/lib/probes.spice
.include benches/lib/frontend_open.spice

* windows of 7.8 us at 30, 60 and 90 us; light steps at 30 (0 to 20 uA), 45 (20 to 0) and 75 us (0 to 20)
.param tw=7.8u edge=5n
Vvdd vdd 0 {vdd}
Vpd pdsrc 0 PWL(0 {vdd} 2u {vdd} {2u+edge} 0)
Rpd pdsrc pd 1k
Vsample samplesrc 0 PWL(0 {vdd} 14u {vdd} {14u+edge} 0
+ 30u 0 {30u+edge} {vdd} {30u+tw} {vdd} {30u+tw+edge} 0
+ 60u 0 {60u+edge} {vdd} {60u+tw} {vdd} {60u+tw+edge} 0
+ 90u 0 {90u+edge} {vdd} {90u+tw} {vdd} {90u+tw+edge} 0)
Rsample samplesrc sample 1k
* IREF follows PD with 1 us edges
Iref 0 iref PWL(0 0 2u 0 3u 10u)
Rref iref 0 10meg

* circuit: the top's blocks with Is sensed
Xfe vdd 0 iref pd sample p iout sum sum out vref y a a frontend_open
Vis iout p 0
Xpd p 0 photodiode idc=0
Ilight p 0 PWL(0 0 {30u+edge} 0 {30u+100n} 20u 45u 20u {45u+100n} 0 75u 0 {75u+100n} 20u)
Cload out 0 2p

* power-down start: res_xhigh_po has a false solution far above the rails
.nodeset v(xfe.xtia.rfm)=0 v(out)=0 v(sum)=0

* gear integration: trapezoidal ringing puts 20 nA of false ripple on i(vis), the size of the band
.option method=gear

.control
set num_threads=1
tran 5n 100u 0 20n
let is = i(vis)
meas tran p_min_v min v(p) from=10u to=100u
meas tran p_max_v max v(p) from=10u to=100u

* each window: final value just before T1 opens, band 1/1000 of the 20 uA step
set index = 0
foreach start 30e-6 60e-6 90e-6
  let t_open = $start
  let t_end = $start + 7.79e-6
  meas tran is_final find is at=$&t_end
  let err = abs(is - is_final) - 20e-9
  meas tran t_last when err=0 cross=last from=$&t_open to=$&t_end
  let settle_window_us = (t_last - t_open)*1e6
  print settle_window_us
  let index = $index + 1
  set index = "$&index"
  set settle_$index = "$&settle_window_us"
end

* windows 1 and 3 are the rising steps that row 4 judges; window 2 falls to
* zero, where U3's Gm runs out, and is only printed
let settle_window_step_us = $settle_1
let settle_hold_step_us = $settle_3
let settle_down_us = $settle_2
let settle_us = settle_window_step_us
if settle_hold_step_us > settle_us
  let settle_us = settle_hold_step_us
end
print settle_us settle_down_us settle_hold_step_us
.endc
.end
