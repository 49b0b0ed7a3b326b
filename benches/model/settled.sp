model block run: bias-settled flag after a 1 us IREF edge and on a slow rise
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* PD released at 2 us with IREF behind it on a 1 us edge, then IREF rising by
* 10% over 20 us from 40 us, 0.5%/us like the end of a 200 us start-up
.param edge=5n trel=2u tclk=3.90625u
Vvdd vdd 0 {vdd}
Vpd pdsrc 0 PWL(0 {vdd} {trel} {vdd} {trel+edge} 0)
Rpd pdsrc pd 1k
Iref 0 iref PWL(0 0 {trel} 0 {trel+1u} 10u 40u 10u 60u 11u)
Rref iref 0 10meg

* settle_phase from the release, and a flop that samples the flag just ahead
* of each toggle as pf_seq does
Vph phsrc 0 PULSE(0 {vdd} {trel+1u} {edge} {edge} {tclk-edge} {2*tclk})
Rph phsrc phase 1k
Vck ck 0 PULSE(0 {vdd} {trel+1u-edge} {edge} {edge} {tclk/2-edge} {tclk})
.model bench_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
.model bench_flop d_dff clk_delay=1n set_delay=1n reset_delay=1n ic=0 rise_delay=1n fall_delay=1n
.model bench_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n
abridge [%v(bsettled) %v(ck)] [bsd ckd] bench_in
aflop bsd ckd NULL NULL seend seennd bench_flop
aseen [seend] [%v(seen)] bench_out

* reference and flag; the OTA diodes are bench loads
Xbias vdd 0 iref pd vref ib_tia ib_int ib_gm bgood pf_bias
Rtia vdd ib_tia 100k
Rint vdd ib_int 100k
Rgm vdd ib_gm 100k
Xset vdd 0 iref pd phase bsettled pf_bset

.control
set num_threads=1
save v(bgood) v(seen) v(xset.tap) v(xset.held) v(xset.sense)
tran 20n 61u 0 50n
let half_vdd = @vvdd[dc]/2

* last rise of the sampled flag before the slow rise, from bgood; before
* bgood the comparator's tail can be too weak for a defined output, which
* pf_seq never reads
meas tran t_bgood when v(bgood)=$&half_vdd rise=1
let seen_edge = v(seen)*(time le 39u)
meas tran t_seen when seen_edge=0.5 rise=last
let bset_clear_s = t_seen - t_bgood
meas tran bset_seen_min min v(seen) from=30u to=39.5u

* threshold as a share of the string's drop at full IREF, with the held
* sample's own error
meas tran tap_v avg v(xset.tap) from=24.0u to=39.6u
meas tran held_v avg v(xset.held) from=24.0u to=39.6u
meas tran sense_v avg v(xset.sense) from=24.0u to=39.6u
let bset_delta = (tap_v - held_v)/(@vvdd[dc] - sense_v)

* every sample low over the rise, from the first edge whose whole period
* lies inside it
let inside = (time ge 48u) * (time le 60u)
let bset_rise_held = 1 - vecmax(v(seen)*inside)

* least bgood over the rise
let bgood_in = v(bgood)*inside + @vvdd[dc]*(1 - inside)
meas tran bgood_min_v min bgood_in
print bset_clear_s bset_seen_min bset_delta bset_rise_held bgood_min_v
.endc
.end
