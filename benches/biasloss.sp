biasloss: whole circuit with the co-simulated sequencer, IREF lost for 40 us inside the first hold and then back
.include cells/photofront.spice
.include benches/lib/probes.spice
.include benches/cosim/pf_seq_cosim.spice
.include benches/lib/wake_body.spice

* clock 256 kHz behind 1 kOhm with 5 ns edges; PD released 20 ns after a rising edge
.param tclk=3.90625u edge=5n trel={2*tclk+20n} tdrop=150u tback=190u
Vvdd vdd 0 {vdd}
Vclk clksrc 0 PULSE(0 {vdd} 0 {edge} {edge} {tclk/2-edge} {tclk})
Rclk clksrc clk 1k
Vpd pdsrc 0 PWL(0 {vdd} {trel} {vdd} {trel+edge} 0)
Rpd pdsrc pd 1k

* IREF follows PD, then drops and returns with 1 us edges
Iref 0 iref PWL(0 0 {trel} 0 {trel+1u} 10u {tdrop} 10u {tdrop+1u} 0 {tback} 0 {tback+1u} 10u)
Rref iref 0 10meg

.control
set num_threads=1
save v(out) v(vref) v(ready) v(sample) v(emit) v(p) v(bgood)
tran 50n 480u 0 1u
set wr_singlescale
set wr_vecnames
wrdata biasloss.dat v(out) v(vref) v(ready) v(sample) v(emit) v(p) v(bgood)
.endc
.end
