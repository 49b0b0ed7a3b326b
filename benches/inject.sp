inject: one window with a 0 to 20 uA step and a 50 us hold, for the mismatch yield
.include benches/lib/probes.spice
.include benches/lib/frontend_open.spice

* forced window to 14 us in the dark, then one window at 20 us with the light step, then a 50 us hold
.param tw=7.8u edge=5n
Vvdd vdd 0 {vdd}
Vpd pdsrc 0 PWL(0 {vdd} 2u {vdd} {2u+edge} 0)
Rpd pdsrc pd 1k
Vsample samplesrc 0 PWL(0 {vdd} 14u {vdd} {14u+edge} 0
+ 20u 0 {20u+edge} {vdd} {20u+tw} {vdd} {20u+tw+edge} 0)
Rsample samplesrc sample 1k
* IREF follows PD with 1 us edges
Iref 0 iref PWL(0 0 2u 0 3u 10u)
Rref iref 0 10meg

* circuit: the top's blocks with Is sensed
Xfe vdd 0 iref pd sample p iout sum sum out vref y a a frontend_open
Vis iout p 0
Xpd p 0 photodiode idc=0
Ilight p 0 PWL(0 0 {20u+edge} 0 {20u+100n} 20u)
Cload out 0 2p

* power-down start: res_xhigh_po has a false solution far above the rails
.nodeset v(xfe.xtia.rfm)=0 v(out)=0 v(sum)=0

* gear integration: trapezoidal ringing puts 20 nA of false ripple on i(vis), the size of the band
.option method=gear

.control
set num_threads=1
tran 5n 78u 0 20n
let is = i(vis)

* settling from the window opening, band 1/1000 of the 20 uA step
meas tran is_final find is at=27.79u
let err = abs(is - is_final) - 20e-9
meas tran t_last when err=0 cross=last from=20u to=27.79u
let settle_us = (t_last - 20e-6)*1e6

* residual over the 50 us hold, after 2 us for the TIA to take over
meas tran inject_v avg v(out) from=29.8u to=77.8u
meas tran vref_v avg v(vref) from=29.8u to=77.8u
let inject_mv = 1000*(inject_v - vref_v)

let pass = 0
if settle_us <= 4
  if abs(inject_mv) <= 25
    let pass = 1
  end
end
print settle_us inject_mv pass
.endc
.end
