frontend: whole circuit with the co-simulated sequencer, wake and the first hold at 20 uA DC with the gated tone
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
Xseq vdd 0 clk pd bgood sample emit ready pf_seq_a
Xtop vdd 0 iref pd sample p out vref y bgood photofront
Cload out 0 2p

* photodiode with 20 uA of ambient light and the 0.2 uA zero-mean tone gated by EMIT
Xpd p 0 photodiode idc=20u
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
save v(out) v(vref) v(xtop.sum) v(ready) v(sample) v(emit) v(pd) v(p) i(vvdd) i(vrx) i(vrh)
tran 50n 1.06m 0 1u
set wr_singlescale
set wr_vecnames
wrdata frontend.dat v(out) v(vref) v(xtop.sum) v(ready) v(sample) v(emit) v(pd) v(p) i(vvdd)

meas tran rx_current avg i(vrx) from=0.5m to=1m
meas tran rh_current avg i(vrh) from=0.5m to=1m
let rf_xhigh_sim_ohm = abs(10m/rx_current)
let rf_high_sim_ohm = abs(10m/rh_current)
print rf_xhigh_sim_ohm rf_high_sim_ohm
.endc
.end
