model transistor run: whole analog top with bench-driven switching, wake and the first hold at 20 uA DC with the gated tone
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/photofront.spice
.include $ROOT/benches/lib/probes.spice
.include rf_copies.spice

* the sequencer's timing from bench sources: PD released at 2 us, the forced
* window ends at t0, EMIT rises one cycle later, falls at 253 cycles, and the
* next window runs from 254 to 256 cycles
.param tclk=3.90625u edge=5n trel=2u t0=20u
.param emit_on={t0+tclk} emit_off={t0+253*tclk} window={t0+254*tclk} window_end={t0+256*tclk}
.csparam hold_start={t0} hold_end={window}
Vvdd vdd 0 {vdd}
Vpd pdsrc 0 PWL(0 {vdd} {trel} {vdd} {trel+edge} 0)
Rpd pdsrc pd 1k
Vsample samplesrc 0 PWL(0 {vdd} {t0} {vdd} {t0+edge} 0 {window} 0 {window+edge} {vdd} {window_end} {vdd} {window_end+edge} 0)
Rsample samplesrc sample 1k
Vemit emit 0 PWL(0 0 {emit_on} 0 {emit_on+edge} {vdd} {emit_off} {vdd} {emit_off+edge} 0 {window_end+tclk} 0 {window_end+tclk+edge} {vdd})
Vready ready 0 PWL(0 0 {emit_on} 0 {emit_on+edge} {vdd})
Iref 0 iref PWL(0 0 {trel} 0 {trel+1u} 10u)
Rref iref 0 10meg

* analog top and photodiode with 20 uA of light and the 0.2 uA tone gated by EMIT
Xtop vdd 0 iref pd sample p out vref y bgood bsettled 0 photofront
Cload out 0 2p
Xpd p 0 photodiode idc=20u
Btone p 0 I = 0.2u*sin(2*pi*4k*time)*min(max(v(emit)/{vdd}, 0), 1)

* power-down start: res_xhigh_po has a false solution far above the rails
.nodeset v(xtop.xtia.rfm)=0 v(out)=0 v(xtop.sum)=0

.control
set num_threads=1
save v(out) v(vref) v(xtop.sum) v(sample) v(emit) v(ready) v(bgood) i(vrx) i(vrh)
tran 50n 1.1m 0 1u

* least bgood over the hold that is measured
let inside = (time ge hold_start) * (time le hold_end)
let bgood_min_v = vecmin(v(bgood)*inside + @vvdd[dc]*(1 - inside))
print bgood_min_v
let tone = 0.2u*sin(2*pi*4k*time)*v(emit)/@vvdd[dc]
set wr_singlescale
set wr_vecnames
wrdata transient.dat v(out) v(vref) v(xtop.sum) v(sample) v(emit) v(ready) tone

meas tran rx_current avg i(vrx) from=0.5m to=1m
meas tran rh_current avg i(vrh) from=0.5m to=1m
let rf_xhigh_sim_ohm = abs(10m/rx_current)
let rf_high_sim_ohm = abs(10m/rh_current)
print rf_xhigh_sim_ohm rf_high_sim_ohm
.endc
.end
