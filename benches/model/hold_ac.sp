model block run: transimpedance of the TIA in hold at 20 uA, and its pole
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/lib/probes.spice
.include $ROOT/benches/lib/frontend_open.spice
.include rf_copies.spice

* supplies and controls
* vdd rises over 1 ms for the ramped start, and op and ac take its DC value
Vvdd vdd 0 DC {vdd} PWL(0 0 1m {vdd})
Vpd pdsrc 0 0
Rpd pdsrc pd 1k
Vsample samplesrc 0 0
Rsample samplesrc sample 1k
Xiref iref 0 iref_source

* circuit in hold, the servo on held holding OUT at VREF and A following held
Xfe vdd 0 iref pd sample p iout sum sum out vref y a a held heldb frontend_open
Vis iout p 0
Xpd p 0 photodiode idc=0
* the light ramps in after vdd, because 20 uA into P at 0 V of supply already
* has the false point; op and ac take the DC value
.param light_ramp=20u
Ilight p 0 DC 20u AC 1 PWL(0 0 2m 0 20m {light_ramp})
Cload out 0 2p
.param servo_gm=5e-10
.param servo_on=1
Xservo held out vref hold_servo gservo={servo_gm*servo_on}
Xfollow y a held follow_servo
Xreset heldb vref reset_servo

* res_xhigh_po has a false solution far above the rails

* ramped start: the hold point has a twin with U2's input above its range and A
* at the rail, which a plain op finds at ff, 1.98 V, -40 C. A transient that
* powers up from 0 V settles into the true point, and its last values seed
* these nodesets for the op.
.param seed1=0 seed2=0 seed3=0 seed4=0 seed5=0 seed6=0 seed7=0 seed8=0 seed9=0 seed10=0 seed11=0 seed12=0 seed13=0 seed14=0 seed15=0 seed16=0 seed17=0 seed18=0 seed19=0 seed20=0 seed21=0 seed22=0 seed23=0 seed24=0 seed25=0 seed26=0 seed27=0 seed28=0 seed29=0
.nodeset v(a)={seed1} v(y)={seed2} v(p)={seed3} v(iout)={seed4} v(sum)={seed5} v(out)={seed6} v(vref)={seed7} v(iref)={seed8} v(xfe.ib_tia)={seed9} v(xfe.ib_int)={seed10} v(xfe.ib_gm)={seed11} v(xfe.bgood)={seed12} v(xfe.s1)={seed13} v(xfe.s1b)={seed14} v(xfe.s2)={seed15} v(xfe.s2b)={seed16} v(held)={seed17} v(heldb)={seed18} v(xfe.xtia.rfm)={seed19} v(xfe.xtia.d4)={seed20} v(xfe.xmem.tail3)={seed21} v(xfe.xmem.sa)={seed22} v(xfe.xmem.sb)={seed23} v(xfe.xmem.da3)={seed24} v(xfe.xmem.db3)={seed25} v(xfe.xmem.gp3)={seed26} v(xfe.xmem.st3)={seed27} v(xfe.xmem.tail1)={seed28} v(xfe.xmem.d4)={seed29}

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
set seed_nets = ( a y p iout sum out vref iref xfe.ib_tia xfe.ib_int xfe.ib_gm xfe.bgood xfe.s1 xfe.s1b xfe.s2 xfe.s2b held heldb xfe.xtia.rfm xfe.xtia.d4 xfe.xmem.tail3 xfe.xmem.sa xfe.xmem.sb xfe.xmem.da3 xfe.xmem.db3 xfe.xmem.gp3 xfe.xmem.st3 xfe.xmem.tail1 xfe.xmem.d4 )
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
let rf_xhigh_sim_ohm = abs(10m/i(vrx))
let rf_high_sim_ohm = abs(10m/i(vrh))
let vref_v = v(vref)
let bgood_min_v = v(xfe.bgood)
print vout_err_mv is_err_ua rf_xhigh_sim_ohm rf_high_sim_ohm vref_v bgood_min_v

* shares of OUT at 4 kHz: across the input (sum) and across R_f (out - sum)
ac lin 1 4k 4k
let zin_re_ohm = real(v(sum))
let zin_im_ohm = imag(v(sum))
let zfb_re_ohm = real(v(out) - v(sum))
let zfb_im_ohm = imag(v(out) - v(sum))
print zin_re_ohm zin_im_ohm zfb_re_ohm zfb_im_ohm

* pole: 3 dB under the 4 kHz value
ac dec 40 4k 100meg
let zt_db = db(v(out))
let pole_level = zt_db[0] - 3
meas ac pole_hz when zt_db=$&pole_level fall=1
print pole_hz
.endc
.end
