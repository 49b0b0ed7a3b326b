pattern: whole circuit with the co-simulated sequencer, ambient light stepping 20, 5, 15, 0 and 10 uA before successive windows
.include cells/photofront.spice
.include benches/lib/probes.spice
.include benches/cosim/pf_seq_cosim.spice

* clock 256 kHz behind 1 kOhm with 5 ns edges; PD released 20 ns after a rising edge
.param tclk=3.90625u edge=5n trel={2*tclk+20n}
Vvdd vdd 0 {vdd}
Vclk clksrc 0 PULSE(0 {vdd} 0 {edge} {edge} {tclk/2-edge} {tclk})
Rclk clksrc clk 1k
Vpd pdsrc 0 PWL(0 {vdd} {trel} {vdd} {trel+edge} 0)
Rpd pdsrc pd 1k

* IREF follows PD with 1 us edges
Iref 0 iref PWL(0 0 {trel} 0 {trel+1u} 10u)
Rref iref 0 10meg

* sequencer and analog top
Xseq vdd 0 clk pd bgood bsettled sample emit ready settle_phase pf_seq_a
Xtop vdd 0 iref pd sample p out vref y bgood bsettled settle_phase photofront
Cload out 0 2p

* ambient light in uA as the voltage of node level
* Window n opens on the clock edge at (260 + 256 (n - 1)) tclk, one cycle
* after EMIT falls. Each step ends 0.4 us before that edge, so the window and
* the hold after it see one level.
.param tstep1={260*tclk-0.5u} tstep2={tstep1+256*tclk} tstep3={tstep2+256*tclk} tstep4={tstep3+256*tclk}
Vlevel level 0 PWL(0 20 {tstep1} 20 {tstep1+100n} 5 {tstep2} 5 {tstep2+100n} 15
+ {tstep3} 15 {tstep3+100n} 0 {tstep4} 0 {tstep4+100n} 10)
Glight p 0 level 0 1u

* photodiode with the 0.2 uA zero-mean tone gated by EMIT
Xpd p 0 photodiode idc=0
Btone p 0 I = 0.2u*sin(2*pi*4k*time)*min(max(v(emit)/{vdd}, 0), 1)

* lone copies of the R_f segments, for the tempco that ngspice drops
Vrx rx 0 10m
Xrx rx 0 0 sky130_fd_pr__res_xhigh_po w=0.69 l=16.57
Vrh rh 0 10m
Xrh rh 0 0 sky130_fd_pr__res_high_po w=0.69 l=109.3

* power-down start: res_xhigh_po has a false solution far above the rails
.nodeset v(xtop.xtia.rfm)=0 v(out)=0 v(xtop.sum)=0

.control
set num_threads=1
save v(out) v(vref) v(xtop.sum) v(sample) v(emit) v(level) v(bgood) i(vrx) i(vrh)
tran 50n 5.02m 0 1u
set wr_singlescale
set wr_vecnames
wrdata pattern.dat v(out) v(vref) v(xtop.sum) v(sample) v(emit) v(level) v(bgood)

meas tran rx_current avg i(vrx) from=1m to=5m
meas tran rh_current avg i(vrh) from=1m to=5m
let rf_xhigh_sim_ohm = abs(10m/rx_current)
let rf_high_sim_ohm = abs(10m/rh_current)
print rf_xhigh_sim_ohm rf_high_sim_ohm
.endc
.end
