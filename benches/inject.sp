inject: a rising and a falling 20 uA window, each followed by a 50 us hold, for the mismatch yield
.include benches/lib/probes.spice
.include benches/lib/frontend_open.spice

* forced window to 14 us in the dark, then windows at 20 us (0 to 20 uA at
* its start) and 78 us (20 to 0 uA at its start), each followed by 50 us of hold
.param tw=7.8u edge=5n
Vvdd vdd 0 {vdd}
Vpd pdsrc 0 PWL(0 {vdd} 2u {vdd} {2u+edge} 0)
Rpd pdsrc pd 1k
Vsample samplesrc 0 PWL(0 {vdd} 14u {vdd} {14u+edge} 0
+ 20u 0 {20u+edge} {vdd} {20u+tw} {vdd} {20u+tw+edge} 0
+ 78u 0 {78u+edge} {vdd} {78u+tw} {vdd} {78u+tw+edge} 0)
Rsample samplesrc sample 1k
* IREF follows PD with 1 us edges
Iref 0 iref PWL(0 0 2u 0 3u 10u)
Rref iref 0 10meg

* circuit: the top's blocks with Is sensed
Xfe vdd 0 iref pd sample p iout sum sum out vref y a a held heldb frontend_open
Vis iout p 0
Xpd p 0 photodiode idc=0
Ilight p 0 PWL(0 0 {20u+edge} 0 {20u+100n} 20u {78u+edge} 20u {78u+100n} 0)
Cload out 0 2p

* power-down start: res_xhigh_po has a false solution far above the rails
.nodeset v(xfe.xtia.rfm)=0 v(out)=0 v(sum)=0

* gear integration: trapezoidal ringing puts 20 nA of false ripple on i(vis), the size of the band
.option method=gear

.control
set num_threads=1
save i(vis) v(out) v(vref) v(xfe.bgood) v(vdd)
tran 5n 136u 0 20n

* bias good over both windows and their holds
let bias_low = (v(xfe.bgood) lt 0.5*v(vdd)) * (time ge 20u) * (time le 135.8u)
if vecmax(bias_low) > 0
  let bias_low_us = 1e6*vecmin(bias_low*time + (1 - bias_low))
  echo "bias not good: bgood is below vdd/2 at $&bias_low_us us, inside the windows and holds measured from 20 to 135.8 us; no figures"
  quit 1
end
let is = i(vis)
let out_off = v(out) - v(vref)

* each window: settling from its opening, band 1/1000 of the 20 uA step, then
* the residual over its hold, after 2 us for the TIA to take over
set index = 0
foreach start 20e-6 78e-6
  let t_open = $start
  let t_end = $start + 7.79e-6
  let t_hold = $start + 9.8e-6
  let t_stop = $start + 57.8e-6
  meas tran is_final find is at=$&t_end
  let err = abs(is - is_final) - 20e-9
  meas tran t_last when err=0 cross=last from=$&t_open to=$&t_end
  meas tran inject_v avg out_off from=$&t_hold to=$&t_stop
  let settle_window_us = (t_last - t_open)*1e6
  let inject_window_mv = 1000*inject_v
  let index = $index + 1
  set index = "$&index"
  set settle_$index = "$&settle_window_us"
  set inject_$index = "$&inject_window_mv"
end
let settle_rise_us = $settle_1
let settle_fall_us = $settle_2
let inject_rise_mv = $inject_1
let inject_fall_mv = $inject_2

let settle_us = settle_rise_us
if settle_fall_us > settle_us
  let settle_us = settle_fall_us
end
let inject_mv = abs(inject_rise_mv)
if abs(inject_fall_mv) > inject_mv
  let inject_mv = abs(inject_fall_mv)
end

let pass = 0
if settle_us <= 4
  if inject_mv <= 25
    let pass = 1
  end
end
print settle_rise_us settle_fall_us inject_rise_mv inject_fall_mv
print settle_us inject_mv pass
.endc
.end
