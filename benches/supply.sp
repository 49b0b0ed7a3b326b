supply: whole circuit with the co-simulated sequencer, 10 mV of 4 kHz on vdd through 1 Ohm, 20 uA DC and no tone
.include cells/photofront.spice
.include benches/lib/probes.spice
.include benches/cosim/pf_seq_cosim.spice
.include benches/lib/wake_body.spice
.param tone_amp=0

* supply: vdd pin behind 1 Ohm from {vdd} plus the ripple
* The sequencer's bridges and the bench's logic sources stay on the clean {vdd}.
.param ripple=10m fripple=4k
Vvdd supply 0 DC {vdd} SIN({vdd} {ripple} {fripple})
Rsupply supply vdd 1

* calibration current at twice the ripple's frequency, so it fits the same whole
* periods: OUT's share of it gives the transimpedance to refer the ripple through
.param fcal=8k ical=0.2u
Ical p 0 DC 0 SIN(0 {ical} {fcal})

* clock 256 kHz behind 1 kOhm with 5 ns edges; PD released 20 ns after a rising edge
.param tclk=3.90625u edge=5n trel={2*tclk+20n}
Vclk clksrc 0 PULSE(0 {vdd} 0 {edge} {edge} {tclk/2-edge} {tclk})
Rclk clksrc clk 1k
Vpd pdsrc 0 PWL(0 {vdd} {trel} {vdd} {trel+edge} 0)
Rpd pdsrc pd 1k

* IREF follows PD with 1 us edges
Iref 0 iref PWL(0 0 {trel} 0 {trel+1u} 10u)
Rref iref 0 10meg

.control
set num_threads=1
save v(out) v(vref) v(xtop.sum) v(ready) v(sample) v(emit) v(pd) v(p) v(vdd) v(bgood) i(vvdd) i(vrx) i(vrh)
tran 50n 1.07m 0 1u
set wr_singlescale
set wr_vecnames
wrdata supply.dat v(out) v(vref) v(xtop.sum) v(ready) v(sample) v(emit) v(pd) v(p) v(vdd) v(bgood) i(vvdd)

meas tran rx_current avg i(vrx) from=0.5m to=1m
meas tran rh_current avg i(vrh) from=0.5m to=1m
let rf_xhigh_sim_ohm = abs(10m/rx_current)
let rf_high_sim_ohm = abs(10m/rh_current)
print rf_xhigh_sim_ohm rf_high_sim_ohm
.endc
.end
