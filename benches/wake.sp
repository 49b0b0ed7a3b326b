wake: whole circuit with a free-running clock, IREF ramping in after PD's release, through the first hold
.include cells/photofront.spice
.include benches/lib/probes.spice
.include benches/cosim/pf_seq_cosim.spice
.include benches/lib/wake_body.spice

* clock 256 kHz behind 1 kOhm with 5 ns edges, free-running from time 0; PD released 20 ns after a rising edge
.param tclk=3.90625u edge=5n trel={2*tclk+20n}
Vvdd vdd 0 {vdd}
Vclk clksrc 0 PULSE(0 {vdd} 0 {edge} {edge} {tclk/2-edge} {tclk})
Rclk clksrc clk 1k
Vpd pdsrc 0 PWL(0 {vdd} {trel} {vdd} {trel+edge} 0)
Rpd pdsrc pd 1k

* IREF ramps from PD's release to its final value behind 10 MOhm
* Node ireflevel carries the source's current at 1 V per uA, so the record
* shows when the reference has reached its final value.
.param iref_amp=10u iref_ramp=1u
Vireflevel ireflevel 0 PWL(0 0 {trel} 0 {trel+iref_ramp} {iref_amp*1e6})
Giref 0 iref ireflevel 0 1u
Rref iref 0 10meg

* the first hold ends about 1.03 ms after IREF is full
.csparam tstop={trel+iref_ramp+1.06m}

.control
set num_threads=1
save v(out) v(vref) v(xtop.sum) v(ready) v(sample) v(emit) v(pd) v(p) v(bgood) v(clk) v(ireflevel) i(vvdd) i(vrx) i(vrh)
tran 50n $&tstop 0 1u
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(out) v(vref) v(xtop.sum) v(ready) v(sample) v(emit) v(pd) v(p) v(bgood) v(clk) v(ireflevel) i(vvdd)

meas tran rx_current avg i(vrx) from=0.5m to=1m
meas tran rh_current avg i(vrh) from=0.5m to=1m
let rf_xhigh_sim_ohm = abs(10m/rx_current)
let rf_high_sim_ohm = abs(10m/rh_current)
print rf_xhigh_sim_ohm rf_high_sim_ohm
.endc
.end
