model block run: transimpedance of the TIA in hold at 20 uA, and its pole
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/lib/probes.spice
.include $ROOT/benches/lib/frontend_open.spice
.include rf_copies.spice

* supplies and controls
Vvdd vdd 0 {vdd}
Vpd pdsrc 0 0
Rpd pdsrc pd 1k
Vsample samplesrc 0 0
Rsample samplesrc sample 1k
Xiref iref 0 iref_source

* circuit in hold, the servo on held holding OUT at VREF and A following held
Xfe vdd 0 iref pd sample p iout sum sum out vref y a a held heldb frontend_open
Vis iout p 0
Xpd p 0 photodiode idc=0
Ilight p 0 DC 20u AC 1
Cload out 0 2p
Xservo held out vref hold_servo
Xfollow y a held follow_servo
Xreset heldb vref reset_servo

* res_xhigh_po has a false solution far above the rails
.nodeset v(xfe.xtia.rfm)=0.5 v(out)=0.5 v(sum)=0.5 v(p)=0.5 v(y)=0.5 v(a)=0.45 v(held)=0.45 v(heldb)=0.45

.control
set num_threads=1
op
let vout_err_mv = 1000*(v(out) - v(vref))
let is_err_ua = 1e6*(i(vis) - 20e-6)
let rf_xhigh_sim_ohm = abs(10m/i(vrx))
let rf_high_sim_ohm = abs(10m/i(vrh))
let vref_v = v(vref)
print vout_err_mv is_err_ua rf_xhigh_sim_ohm rf_high_sim_ohm vref_v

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
