bset: bias-settled flag after a 1 us IREF edge and over a 200 us IREF ramp, at four clock phases

* supplies; the first flag has a vdd source of its own for its current
Vvdd vdd 0 {vdd}
Vset1 vdd1 0 {vdd}

* PD high, released at 5 us with a 1 us IREF edge, high again at 60 us, and
* released at 70 us with IREF ramped linearly to 10 uA by 270 us. From 300 us
* IREF rises by 2% over 20 us and falls back over 20 us.
.param tedge=5u tdown=60u tramp=70u ramp=200u
Vpd pd 0 PWL(0 {vdd} {tedge} {vdd} {tedge+5n} 0 {tdown} 0 {tdown+5n} {vdd} {tramp} {vdd} {tramp+5n} 0)
Iref 0 iref PWL(0 0 {tedge} 0 {tedge+1u} 10u {tdown} 10u {tdown+1u} 0 {tramp} 0 {tramp+ramp} 10u 300u 10u 320u 10.2u 340u 10u)
Rref iref 0 10meg

* reference with its bias-good detector; the OTA diodes are bench loads
Xbias vdd 0 iref pd vref ib_tia ib_int ib_gm bgood pf_bias
Rtia vdd ib_tia 100k
Rint vdd ib_int 100k
Rgm vdd ib_gm 100k

* settle_phase at four clock phases
* The first toggle of phase k comes k quarter periods after 70% of the IREF
* edge, the earliest trip of bgood, so phase 0 is the sequencer's tightest
* wake. Each bench clock rises 5 ns ahead of its toggle, as pf_seq's own edge
* does, and samples bsettled into a flop like pf_seq's settled flop.
.param tclk=3.90625u tfirst={tedge+0.7u+10n}
.param td0={tfirst} td1={tfirst+tclk/4} td2={tfirst+tclk/2} td3={tfirst+3*tclk/4}
* Phase 0 stops low at 299 us for the offset test.
Vph0 phpulse0 0 PULSE(0 {vdd} {td0} 5n 5n {tclk-5n} {2*tclk})
Bph0 phsrc0 0 V = v(phpulse0)*u(299u - time)
Vph1 phsrc1 0 PULSE(0 {vdd} {td1} 5n 5n {tclk-5n} {2*tclk})
Vph2 phsrc2 0 PULSE(0 {vdd} {td2} 5n 5n {tclk-5n} {2*tclk})
Vph3 phsrc3 0 PULSE(0 {vdd} {td3} 5n 5n {tclk-5n} {2*tclk})
Rph0 phsrc0 ph0 1k
Rph1 phsrc1 ph1 1k
Rph2 phsrc2 ph2 1k
Rph3 phsrc3 ph3 1k
Vck0 ck0 0 PULSE(0 {vdd} {td0-5n} 5n 5n {tclk/2-5n} {tclk})
Vck1 ck1 0 PULSE(0 {vdd} {td1-5n} 5n 5n {tclk/2-5n} {tclk})
Vck2 ck2 0 PULSE(0 {vdd} {td2-5n} 5n 5n {tclk/2-5n} {tclk})
Vck3 ck3 0 PULSE(0 {vdd} {td3-5n} 5n 5n {tclk/2-5n} {tclk})

* flags
Xset vdd1 0 iref pd ph0 bsettled pf_bset
Xset1 vdd 0 iref pd ph1 bs1 pf_bset
Xset2 vdd 0 iref pd ph2 bs2 pf_bset
Xset3 vdd 0 iref pd ph3 bs3 pf_bset

* bench flops
.model bench_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
.model bench_flop d_dff clk_delay=1n set_delay=1n reset_delay=1n ic=0 rise_delay=1n fall_delay=1n
.model bench_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n
abridge [%v(bsettled) %v(bs1) %v(bs2) %v(bs3) %v(ck0) %v(ck1) %v(ck2) %v(ck3)]
+ [bsd0 bsd1 bsd2 bsd3 ckd0 ckd1 ckd2 ckd3] bench_in
aflop0 bsd0 ckd0 NULL NULL seend0 seennd0 bench_flop
aflop1 bsd1 ckd1 NULL NULL seend1 seennd1 bench_flop
aflop2 bsd2 ckd2 NULL NULL seend2 seennd2 bench_flop
aflop3 bsd3 ckd3 NULL NULL seend3 seennd3 bench_flop
aseen [seend0 seend1 seend2 seend3] [%v(seen0) %v(seen1) %v(seen2) %v(seen3)] bench_out

.control
set num_threads=1
save v(vdd) v(bgood) v(bsettled) v(seen0) v(seen1) v(seen2) v(seen3) i(vset1)
+ v(xset.tap) v(xset.held) v(xset.sense)
tran 10n 345u 0 50n

meas tran vdd_v avg v(vdd) from=1u to=4u
let half_v = vdd_v/2
set half = "$&half_v"
let tclk = 3.90625u
let edge_end = 6u
let ramp_end = 270u

* power-down level and current
meas tran pd_level_v max v(bsettled) from=1u to=4.9u
meas tran ipd_set avg i(vset1) from=2u to=4.9u
let ipd_set_na = -1e9*ipd_set

* edge: the flop's last rise before PD at each phase, counted in clock edges
* from the earliest bgood, and steady from 32 us until PD
* Before the mirrors carry current the comparator's output is not defined,
* so an early high sample does not count as the clear.
meas tran t_bgood_edge when v(bgood)=$half rise=1 td=5u
let bgood_after_edge_us = (t_bgood_edge - edge_end)*1e6
let before_pd = time le 59u
let edge_seen0 = v(seen0)*before_pd
let edge_seen1 = v(seen1)*before_pd
let edge_seen2 = v(seen2)*before_pd
let edge_seen3 = v(seen3)*before_pd
meas tran t_seen0 when edge_seen0=0.5 rise=last
meas tran t_seen1 when edge_seen1=0.5 rise=last
meas tran t_seen2 when edge_seen2=0.5 rise=last
meas tran t_seen3 when edge_seen3=0.5 rise=last
let td = 5.705u + vector(4)*tclk/4
let seen_edge = vector(4)
let seen_edge[0] = t_seen0
let seen_edge[1] = t_seen1
let seen_edge[2] = t_seen2
let seen_edge[3] = t_seen3
let edges = floor((seen_edge - td)/tclk + 0.5) + 1
let clear_edges = vecmax(edges)
let clear_after_edge = seen_edge - edge_end
let clear_after_edge_us = 1e6*vecmax(clear_after_edge)
let clear_first_after_edge_us = 1e6*vecmin(clear_after_edge)
let steady = (time ge 32u)*(time le 59u)
let edge_steady = 1
if vecmin(v(seen0)*steady + (1 - steady)) < 0.5
  let edge_steady = 0
end
if vecmin(v(seen1)*steady + (1 - steady)) < 0.5
  let edge_steady = 0
end
if vecmin(v(seen2)*steady + (1 - steady)) < 0.5
  let edge_steady = 0
end
if vecmin(v(seen3)*steady + (1 - steady)) < 0.5
  let edge_steady = 0
end

* full IREF after the edge: supply current over whole periods, margin of the comparison
meas tran iset avg i(vset1) from=43.375u to=59u
let iset_ua = -1e6*iset
meas tran tap_v avg v(xset.tap) from=43.375u to=59u
meas tran held_v avg v(xset.held) from=43.375u to=59u
meas tran sense_v avg v(xset.sense) from=43.375u to=59u
let margin_mv = 1e3*(tap_v - held_v)
let injection_mv = 1e3*(held_v - sense_v)
let drop_v = vdd_v - sense_v
let delta_pct = 100*(tap_v - sense_v)/drop_v
let threshold_pct_us = delta_pct/(1e6*tclk)

* ramp: every sample low from the earlier of bgood's trip and 70% of the ramp
* until the ramp's end, then the first high sample at each phase
meas tran t_bgood_ramp when v(bgood)=$half rise=1 td=70u
let bgood_ramp_pct = 100*(t_bgood_ramp - 70u)/200u
let held_from = 210u
if t_bgood_ramp < held_from
  let held_from = t_bgood_ramp
end
set held_from = "$&held_from"
let ramp = (time ge held_from)*(time le ramp_end)
let ramp_held = 1
if vecmax(v(seen0)*ramp) > 0.5
  let ramp_held = 0
end
if vecmax(v(seen1)*ramp) > 0.5
  let ramp_held = 0
end
if vecmax(v(seen2)*ramp) > 0.5
  let ramp_held = 0
end
if vecmax(v(seen3)*ramp) > 0.5
  let ramp_held = 0
end
meas tran t_ramp0 when v(seen0)=0.5 rise=1 td=$held_from
meas tran t_ramp1 when v(seen1)=0.5 rise=1 td=$held_from
meas tran t_ramp2 when v(seen2)=0.5 rise=1 td=$held_from
meas tran t_ramp3 when v(seen3)=0.5 rise=1 td=$held_from
let ramp_seen = vector(4)
let ramp_seen[0] = t_ramp0
let ramp_seen[1] = t_ramp1
let ramp_seen[2] = t_ramp2
let ramp_seen[3] = t_ramp3
let clear_after_ramp = 1e6*(ramp_seen - ramp_end)
let ramp_clear_first_us = vecmin(clear_after_ramp)
let ramp_clear_last_us = vecmax(clear_after_ramp)

* comparator's offset, with phase 0 stopped and IREF moved slowly up and down
* The trips on the way up and on the way down carry opposite dynamic offsets,
* so their mean is the static one.
meas tran t_trip_up when v(bsettled)=$half fall=1 td=300u
meas tran t_trip_down when v(bsettled)=$half rise=1 td=320u
set trip_up = "$&t_trip_up"
set trip_down = "$&t_trip_down"
meas tran up_tap find v(xset.tap) at=$trip_up
meas tran up_held find v(xset.held) at=$trip_up
meas tran down_tap find v(xset.tap) at=$trip_down
meas tran down_held find v(xset.held) at=$trip_down
let trip_offset_mv = 1e3*(up_tap - up_held + down_tap - down_held)/2
let trip_dynamic_mv = 1e3*(down_tap - down_held - up_tap + up_held)/2
let settled_margin_mv = margin_mv - trip_offset_mv
meas tran settled_end_v avg v(seen0) from=285u to=298u

print pd_level_v ipd_set_na bgood_after_edge_us clear_edges clear_after_edge_us clear_first_after_edge_us edge_steady
print iset_ua margin_mv injection_mv drop_v delta_pct threshold_pct_us
print bgood_ramp_pct ramp_held ramp_clear_first_us ramp_clear_last_us
print trip_offset_mv trip_dynamic_mv settled_margin_mv settled_end_v
.endc
.end
