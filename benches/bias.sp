bias: bias-good trip against IREF, with every mirror loaded by its own stage
.include benches/lib/probes.spice

* supplies and controls
Vvdd vdd 0 {vdd}
Vpd pd 0 0
* The trips come from a slow transient ramp, because a DC sweep in this flow
* solves every point afresh and cannot follow bgood's hysteresis. With the
* hysteresis switched off the ramp itself leaves 0.5 points between the trips
Iref 0 iref DC 0 PWL(0 2u {ramp} 12u {2*ramp} 2u)
Rref iref 0 10meg
.param ramp=1m
.csparam ramp={ramp}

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
let vdet_full_v = v(xbias.vdet)
set tia_full = "$&tia_full"
set int_full = "$&int_full"
set gm_full = "$&gm_full"
print bgood_full_v vref_full_v vdet_full_v

let half_op = v(vdd)/2
set half = "$&half_op"

* IREF up from 2 to 12 uA and down again
save v(bgood) v(iref) i(vtia) i(vint) i(vgm)
let stop = 2*ramp
tran 0.1u $&stop 0 0.2u
let iref_in = 2u + 10u*(1 - abs(time/ramp - 1))
let share_tia = i(vtia)/$tia_full
let share_int = i(vint)/$int_full
let share_gm = i(vgm)/$gm_full
let share_least = share_tia
let share_least = share_least*(share_least <= share_int) + share_int*(share_int < share_least)
let share_least = share_least*(share_least <= share_gm) + share_gm*(share_gm < share_least)

* rising trip
meas tran time_trip when v(bgood)=$half rise=1
meas tran iref_trip find iref_in at=time_trip
meas tran tia_trip find share_tia at=time_trip
meas tran int_trip find share_int at=time_trip
meas tran gm_trip find share_gm at=time_trip
meas tran least_trip find share_least at=time_trip
let trip_iref_pct = 100*iref_trip/10u
let trip_mirror_pct = 100*least_trip
print trip_iref_pct tia_trip int_trip gm_trip trip_mirror_pct

* falling trip, the last fall on the way down
meas tran time_drop when v(bgood)=$half fall=last
meas tran iref_drop find iref_in at=time_drop
meas tran tia_drop find share_tia at=time_drop
meas tran int_drop find share_int at=time_drop
meas tran gm_drop find share_gm at=time_drop
meas tran least_drop find share_least at=time_drop
let drop_iref_pct = 100*iref_drop/10u
let drop_mirror_pct = 100*least_drop
let hysteresis_pct = trip_mirror_pct - drop_mirror_pct
print drop_iref_pct tia_drop int_drop gm_drop drop_mirror_pct hysteresis_pct
.endc
.end
