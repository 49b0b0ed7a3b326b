supply_ac: input-referred current per volt of vdd from 100 Hz to 100 kHz in hold at 20 uA, for the datasheet
.include benches/lib/probes.spice
.include benches/lib/frontend_open.spice

* supplies and controls
* vdd rises over 1 ms for the ramped start, and op and ac take its DC value
Vvdd vdd 0 DC {vdd} AC 0 PWL(0 0 1m {vdd})
Vpd pdsrc 0 0
Rpd pdsrc pd 1k
Vsample samplesrc 0 0
Rsample samplesrc sample 1k
Xiref iref 0 iref_source

* circuit: the top's blocks with Is sensed, the servo on held and A following held
Xfe vdd 0 iref pd sample p iout sum sum out vref y a a held heldb frontend_open
Vis iout p 0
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
Xreset heldb vref reset_servo

* start near the intended point: res_xhigh_po has a false solution far above the rails

* ramped start: the hold point has a twin with U2's input above its range and A
* at the rail, which a plain op finds at ff, 1.98 V, -40 C. A transient that
* powers up from 0 V settles into the true point, and its last values seed
* these nodesets for the op.
.param seed1=0 seed2=0 seed3=0 seed4=0 seed5=0 seed6=0 seed7=0 seed8=0 seed9=0 seed10=0 seed11=0 seed12=0 seed13=0 seed14=0 seed15=0 seed16=0 seed17=0 seed18=0 seed19=0 seed20=0
.nodeset v(a)={seed1} v(y)={seed2} v(p)={seed3} v(iout)={seed4} v(sum)={seed5} v(out)={seed6} v(vref)={seed7} v(iref)={seed8} v(xfe.ib_tia)={seed9} v(xfe.ib_int)={seed10} v(xfe.ib_gm)={seed11} v(xfe.bgood)={seed12} v(xfe.s1)={seed13} v(xfe.s1b)={seed14} v(xfe.s2)={seed15} v(xfe.s2b)={seed16} v(held)={seed17} v(heldb)={seed18} v(xfe.xtia.rfm)={seed19} v(xfe.xtia.d4)={seed20}

* guard on R_f's middle node: the false point of res_xhigh_po's body lies hundreds
* of volts out, and the ramped transient or the op could run into it. The guard
* conducts only outside -0.4 to 2.2 V, so it leaves the true point and the ac
* alone. It is 10 mS, because 0.1 mS still let the op land at 139 V at ss, 85 C
Bguard xfe.xtia.rfm 0 I = 1e-2*(max(v(xfe.xtia.rfm) - 2.2, 0) - max(-0.4 - v(xfe.xtia.rfm), 0))

* pins for the op only, with the servo off: held (against VREF, as C_H holds
* it) and Y are drawn by 1 uS to the values that the ramped transient found.
* The servos make DC loops of very high gain through both floating nodes, and
* from the bare seeds Newton's method leaves for the false point. At 4 kHz the
* pins are small against C_H and C_SH
.param pin_gm=0
Bpinheld 0 held I = 1000*pin_gm*(seed17 - seed7 - v(held) + v(vref))
Bpiny 0 y I = 1000*pin_gm*(seed2 - v(y))

.control
set num_threads=1
set seed_nets = ( a y p iout sum out vref iref xfe.ib_tia xfe.ib_int xfe.ib_gm xfe.bgood xfe.s1 xfe.s1b xfe.s2 xfe.s2b held heldb xfe.xtia.rfm xfe.xtia.d4 )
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
