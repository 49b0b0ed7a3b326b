frontend: whole circuit with the co-simulated sequencer, wake at the worst clock phase and the first hold at 20 uA DC with the gated tone
.include cells/photofront.spice
.include benches/lib/probes.spice
.include benches/cosim/pf_seq_cosim.spice
.include benches/lib/wake_body.spice

.param tclk=3.90625u edge=5n trel=7.8u
Vvdd vdd 0 {vdd}
Vpd pdsrc 0 PWL(0 {vdd} {trel} {vdd} {trel+edge} 0)
Rpd pdsrc pd 1k

* IREF follows PD with 1 us edges
.param iref_amp=10u
Iref 0 iref PWL(0 0 {trel} 0 {trel+1u} {iref_amp})
Rref iref 0 10meg

* clock 256 kHz behind 1 kOhm with 5 ns edges, at the phase that delays wake most
* In power-down the clock runs freely, so every flop of pf_seq is reset. From
* PD's release it holds high until bgood rises, then falls half a period later,
* so the first rising edge that can see bgood comes a whole period after it. No
* flop changes state while PD and bias_ok are low, so the held clock changes
* nothing else. The ring of one NAND gate runs only once bgood is high,
* because at the operating point it has no stable state.
Vfree freesrc 0 PULSE(0 {vdd} 0 {edge} {edge} {tclk/2-edge} {tclk})
Asense [%vd(bgood 0) %vd(pd 0) %vd(freesrc 0)] [bgood_d pd_d free_d] clock_sense
.model clock_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
Aring [bgood_d ring_d] ring_d clock_half_period
.model clock_half_period d_nand rise_delay={tclk/2} fall_delay={tclk/2}
Apdn pd_d run_d clock_inv
.model clock_inv d_inverter rise_delay=1p fall_delay=1p
Afree [pd_d free_d] free_gated clock_and
Arun [run_d ring_d] ring_gated clock_and
.model clock_and d_and rise_delay=1p fall_delay=1p
Aclk [free_gated ring_gated] clock_d clock_or
.model clock_or d_or rise_delay=1p fall_delay=1p
Aclock [clock_d] [%vd(clksrc 0)] clock_drive
.model clock_drive dac_bridge out_low=0 out_high={vdd} t_rise={edge} t_fall={edge}
Rclk clksrc clk 1k

.control
set num_threads=1
save v(out) v(vref) v(xtop.sum) v(ready) v(sample) v(emit) v(pd) v(p) v(bgood) v(clk) i(vvdd) i(vrx) i(vrh)
tran 50n 1.07m 0 1u
set wr_singlescale
set wr_vecnames
wrdata frontend.dat v(out) v(vref) v(xtop.sum) v(ready) v(sample) v(emit) v(pd) v(p) v(bgood) v(clk) i(vvdd)

meas tran rx_current avg i(vrx) from=0.5m to=1m
meas tran rh_current avg i(vrh) from=0.5m to=1m
let rf_xhigh_sim_ohm = abs(10m/rx_current)
let rf_high_sim_ohm = abs(10m/rh_current)
print rf_xhigh_sim_ohm rf_high_sim_ohm
.endc
.end
