* pf_seq sequencer RTL in ngspice through d_cosim

* Model card with the vvp path, written by benches/cosim/build.sh
.include ../../build/rtl/pf_seq_vvp.spice

.subckt pf_seq_a vdd vss clk pd bias_ok bias_settled sample emit ready settle_phase

* Inputs
.model pf_seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
ain [%vd(clk vss) %vd(pd vss) %vd(bias_ok vss) %vd(bias_settled vss)] [clk_d pd_d bias_ok_d bias_settled_d]
+ pf_seq_in

* RTL
* The digital nodes follow the port order of the Verilog module, inputs first
* and then outputs.
aseq [clk_d pd_d bias_ok_d bias_settled_d] [sample_d emit_d ready_d settle_phase_d] pf_seq_vvp

* Outputs
.model pf_seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1p t_rise=1n t_fall=1n
aout [sample_d emit_d ready_d settle_phase_d]
+ [%vd(sample_drive vss) %vd(emit_drive vss) %vd(ready_drive vss) %vd(settle_phase_drive vss)] pf_seq_out
rsample sample_drive sample 1k
remit emit_drive emit 1k
rready ready_drive ready 1k
rsettle_phase settle_phase_drive settle_phase 1k

.ends pf_seq_a
