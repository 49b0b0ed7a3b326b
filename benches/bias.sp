bias: bias-good trip against IREF, with every mirror loaded by its own stage
.include benches/lib/probes.spice

* supplies and controls
Vvdd vdd 0 {vdd}
Vpd pd 0 0
Iref 0 iref DC 0
Rref iref 0 10meg

* reference and its loads: the mirror currents are sensed into each OTA's diode
Xbias vdd 0 iref pd vref ib_tia_s ib_int_s ib_gm_s bgood pf_bias
Vtia ib_tia_s ib_tia 0
Vint ib_int_s ib_int 0
Vgm ib_gm_s ib_gm 0
Xtia vdd 0 ib_tia vref sum sum out pd pf_tia
Xmem vdd 0 ib_int ib_gm vref 0 vdd p p y pd bgood u1out a held vref pf_mem
Vp p 0 0.5
Vy y 0 0.5
Va a 0 0.5
Ru1out u1out 0 1meg
Cbgood bgood 0 20f

.nodeset v(xtia.rfm)=0.5 v(out)=0.5 v(sum)=0.5

.control
set num_threads=1

* mirror currents at the nominal 10 uA
alter iref dc = 10u
op
let tia_full = i(vtia)
let int_full = i(vint)
let gm_full = i(vgm)
let bgood_full_v = v(bgood)
let vref_full_v = v(vref)
let vg_full_v = v(xbias.vg)
set tia_full = "$&tia_full"
set int_full = "$&int_full"
set gm_full = "$&gm_full"
print bgood_full_v vref_full_v vg_full_v

let half_op = v(vdd)/2
set half = "$&half_op"

* rising sweep of IREF
dc iref 2u 12u 50n
meas dc iref_trip when v(bgood)=$half rise=1
let share_tia = i(vtia)/$tia_full
let share_int = i(vint)/$int_full
let share_gm = i(vgm)/$gm_full
meas dc tia_trip find share_tia at=iref_trip
meas dc int_trip find share_int at=iref_trip
meas dc gm_trip find share_gm at=iref_trip
let trip_iref_pct = 100*iref_trip/10u
let trip_mirror_pct = 100*tia_trip
if int_trip*100 < trip_mirror_pct
  let trip_mirror_pct = 100*int_trip
end
if gm_trip*100 < trip_mirror_pct
  let trip_mirror_pct = 100*gm_trip
end
print trip_iref_pct tia_trip int_trip gm_trip trip_mirror_pct

* falling sweep for the hysteresis
dc iref 12u 2u -50n
meas dc iref_drop when v(bgood)=$half fall=1
let drop_iref_pct = 100*iref_drop/10u
print drop_iref_pct
.endc
.end
