latebias: whole circuit with the co-simulated sequencer, IREF arriving 40 us after PD's release, and the first hold after it
.include cells/photofront.spice
.include benches/lib/probes.spice
.include benches/cosim/pf_seq_cosim.spice
.include benches/lib/wake_body.spice

* clock 256 kHz behind 1 kOhm with 5 ns edges; PD released 20 ns after a rising edge
.param tclk=3.90625u edge=5n trel={2*tclk+20n} tlate=40u
Vvdd vdd 0 {vdd}
Vclk clksrc 0 PULSE(0 {vdd} 0 {edge} {edge} {tclk/2-edge} {tclk})
Rclk clksrc clk 1k
Vpd pdsrc 0 PWL(0 {vdd} {trel} {vdd} {trel+edge} 0)
Rpd pdsrc pd 1k

* IREF arrives late, with a 1 us edge
Iref 0 iref PWL(0 0 {trel+tlate} 0 {trel+tlate+1u} 10u)
Rref iref 0 10meg

.control
set num_threads=1
save v(out) v(vref) v(xtop.sum) v(ready) v(sample) v(emit) v(pd) v(p) v(bgood) v(clk) i(vvdd) i(vrx) i(vrh)
tran 50n 1.11m 0 1u
set wr_singlescale
set wr_vecnames
wrdata latebias.dat v(out) v(vref) v(xtop.sum) v(ready) v(sample) v(emit) v(pd) v(p) v(bgood) v(clk) i(vvdd)

meas tran rx_current avg i(vrx) from=0.5m to=1m
meas tran rh_current avg i(vrh) from=0.5m to=1m
let rf_xhigh_sim_ohm = abs(10m/rx_current)
let rf_high_sim_ohm = abs(10m/rh_current)
print rf_xhigh_sim_ohm rf_high_sim_ohm
.endc
.end
