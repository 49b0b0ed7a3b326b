noise: input-referred noise at 4 kHz in hold, estimate from .noise, sampled kT/C noise excluded
.include benches/lib/probes.spice
.include benches/lib/frontend_open.spice

* supplies and controls
Vvdd vdd 0 {vdd}
Vpd pdsrc 0 0
Rpd pdsrc pd 1k
Vsample samplesrc 0 0
Rsample samplesrc sample 1k
Xiref iref 0 iref_source

* circuit: the top's blocks, with inn broken from sum and Is sensed
Xfe vdd 0 iref pd sample p iout inn sum out vref y a a held heldb frontend_open
Vis iout p 0
Vinj inn sum DC 0 AC 0
Xpd p 0 photodiode idc=0
Ilight p 0 DC 20u AC 0
Cload out 0 2p
Xservo held out vref hold_servo
Xfollow y a held follow_servo
Xreset heldb vref reset_servo

* lone copies of the R_f segments, to read their values for the missing xhigh body noise
Vrx rx 0 0.1
Xrx rx 0 0 sky130_fd_pr__res_xhigh_po w=0.69 l=16.57
Vrh rh 0 0.1
Xrh rh 0 0 sky130_fd_pr__res_high_po w=0.69 l=109.3

* start near the intended point: res_xhigh_po has a false solution far above the rails
.nodeset v(xfe.xtia.rfm)=0.5 v(out)=0.5 v(sum)=0.5 v(p)=0.5 v(y)=0.5 v(a)=0.45 v(held)=0.45 v(heldb)=0.45

.control
set num_threads=1
op
let vout_err_mv = 1000*(v(out) - v(vref))
let is_err_ua = 1e6*(i(vis) - 20e-6)
print vout_err_mv is_err_ua
let rf_xhigh_ohm = abs(0.1/i(vrx))
let rf_total_ohm = rf_xhigh_ohm + abs(0.1/i(vrh))
print rf_xhigh_ohm rf_total_ohm
if abs(vout_err_mv) > 5
  echo "operating point: OUT is off VREF by more than 5 mV"
  quit 1
end
if abs(is_err_ua) > 0.2
  echo "operating point: held current more than 1% of 20 uA off its target"
  quit 1
end

* spot density at 4 kHz and each device's share over 3.9 to 4.1 kHz
noise v(out) ilight lin 3 3.9k 4.1k 1
setplot noise1
let in_spot_pa = 1e12*inoise_spectrum[1]
print frequency[1] in_spot_pa
setplot noise2
set width = 400
print all > noise_totals.txt
.endc
.end
