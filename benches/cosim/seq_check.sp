pf_seq co-simulation check: wake time and autozero period

.include pf_seq_cosim.spice

.param vdd=1.8
.param period=3.90625u
* PD released just after a rising clock edge, bias good 1.5 us later
.param t_release={2*period + 10n}
.param t_bias={t_release + 1.5u}

* Supply and stimulus
vvdd vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 0 5n 5n {period/2 - 5n} {period})
rclk clk_source clk 1k
vpd pd_source 0 pwl(0 {vdd} {t_release} {vdd} {t_release + 5n} 0)
rpd pd_source pd 1k
vbias bias_source 0 pwl(0 0 {t_bias} 0 {t_bias + 5n} {vdd})
rbias bias_source bias_ok 1k

xseq vdd 0 clk pd bias_ok bias_ok sample emit ready settle_phase pf_seq_a
csample sample 0 50f
cemit emit 0 50f
cready ready 0 50f

.tran 100n 1.1m

* Measures
.meas tran t_release when v(pd)={vdd/2} fall=1
.meas tran t_ready when v(ready)={vdd/2} rise=1
.meas tran t_forced_end when v(sample)={vdd/2} fall=1 td={t_release}
.meas tran t_window_start when v(sample)={vdd/2} rise=1 td={t_release}
.meas tran t_window_end when v(sample)={vdd/2} fall=2 td={t_release}
.meas tran ready_us param='(t_ready - t_release)*1e6'
.meas tran sample_period_us param='(t_window_end - t_forced_end)*1e6'
.meas tran sample_high_us param='(t_window_end - t_window_start)*1e6'

* No run command here. Batch mode runs the .tran by itself, and a second run
* would find Icarus already stopped.
.control
set num_threads=1
.endc

.end
