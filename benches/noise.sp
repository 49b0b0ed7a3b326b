noise: input-referred noise at 4 kHz in hold, estimate from .noise, sampled kT/C noise excluded
.include benches/lib/probes.spice
.include benches/lib/frontend_open.spice

* supplies and controls
* vdd rises over 1 ms for the ramped start, and op and ac take its DC value
Vvdd vdd 0 DC {vdd} PWL(0 0 1m {vdd})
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
* the light ramps in after vdd, because 20 uA into P at 0 V of supply already
* has the false point; op and ac take the DC value
.param light_ramp=20u
Ilight p 0 DC 20u AC 0 PWL(0 0 2m 0 20m {light_ramp})
Cload out 0 2p
.param servo_gm=5e-10
.param servo_on=1
Xservo held out vref hold_servo gservo={servo_gm*servo_on}
Xfollow y a held follow_servo
Xreset heldb vref reset_servo gservo={1e-9 - pin_gm}

* lone copies of the R_f segments, to read their values for the missing xhigh body noise
Vrx rx 0 0.1
Xrx rx 0 0 sky130_fd_pr__res_xhigh_po w=0.69 l=16.57
Vrh rh 0 0.1
Xrh rh 0 0 sky130_fd_pr__res_high_po w=0.69 l=109.3

* start near the intended point: res_xhigh_po has a false solution far above the rails

* ramped start: the hold point has a twin with U2's input above its range and A
* at the rail, which a plain op finds at ff, 1.98 V, -40 C. A transient that
* powers up from 0 V settles into the true point, and its last values seed
* these nodesets for the op.
.param seed1=0 seed2=0 seed3=0 seed4=0 seed5=0 seed6=0 seed7=0 seed8=0 seed9=0 seed10=0 seed11=0 seed12=0 seed13=0 seed14=0 seed15=0 seed16=0 seed17=0 seed18=0 seed19=0 seed20=0 seed21=0
.nodeset v(a)={seed1} v(y)={seed2} v(p)={seed3} v(iout)={seed4} v(inn)={seed5} v(sum)={seed6} v(out)={seed7} v(vref)={seed8} v(iref)={seed9} v(xfe.ib_tia)={seed10} v(xfe.ib_int)={seed11} v(xfe.ib_gm)={seed12} v(xfe.bgood)={seed13} v(xfe.s1)={seed14} v(xfe.s1b)={seed15} v(xfe.s2)={seed16} v(xfe.s2b)={seed17} v(held)={seed18} v(heldb)={seed19} v(xfe.xtia.rfm)={seed20} v(xfe.xtia.d4)={seed21}

* guard on R_f's middle node: the false point of res_xhigh_po's body lies hundreds
* of volts out, and the ramped transient or the op could run into it. The guard
* conducts only outside -0.4 to 2.2 V, so it leaves the true point and the ac
* alone. It is 10 mS, because 0.1 mS still let the op land at 139 V at ss, 85 C
Bguard xfe.xtia.rfm 0 I = 1e-2*(max(v(xfe.xtia.rfm) - 2.2, 0) - max(-0.4 - v(xfe.xtia.rfm), 0))

* pins for the op and the noise runs, with the servo off: held (against VREF,
* as C_H holds it), heldb and Y are drawn by 1 uS to the values that the ramped
* transient found. The servos make DC loops of very high gain through the
* floating nodes, and from the bare seeds Newton's method leaves for the false
* point. 1 uS would be 40 times C_H's admittance at 4 kHz and move the noise by
* about 5%, so each pin reaches its node through 100 MH, a short at DC and
* 2.5 TOhm at 4 kHz. The reset servo on heldb hands over to its pin at the op
.param pin_gm=0
Lpinheld held heldpin 100meg
Bpinheld 0 heldpin I = 1000*pin_gm*(seed18 - seed8 - v(heldpin) + v(vref))
Lpinheldb heldb heldbpin 100meg
Bpinheldb 0 heldbpin I = 1000*pin_gm*(seed19 - v(heldbpin))
Lpiny y ypin 100meg
Bpiny 0 ypin I = 1000*pin_gm*(seed2 - v(ypin))

.control
set num_threads=1
set seed_nets = ( a y p iout inn sum out vref iref xfe.ib_tia xfe.ib_int xfe.ib_gm xfe.bgood xfe.s1 xfe.s1b xfe.s2 xfe.s2b held heldb xfe.xtia.rfm xfe.xtia.d4 )
tran 10u 100m 0 20u
let last = length(time) - 1
let k = 0
foreach net $seed_nets
  let k = k + 1
  let seed = v($net)[last]
  alterparam seed$&k = $&seed
end
alterparam pin_gm = 1e-9
alterparam servo_on = 0
reset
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
if v(xfe.bgood) < 0.5*v(vdd)
  echo "operating point: bgood is below vdd/2, so the bias is not good"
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

* density from 100 Hz to 100 kHz for the datasheet, and the noise in 10 Hz at 4 kHz
noise v(out) ilight dec 10 100 100k 1
setplot noise3
wrdata noise_density.dat inoise_spectrum
noise v(out) ilight lin 11 3995 4005 1
setplot noise6
let in_band10_pa = 1e12*inoise_total
print in_band10_pa
.endc
.end
