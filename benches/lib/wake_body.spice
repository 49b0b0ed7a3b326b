* whole circuit for the wake benches: sequencer, analog top, photodiode with the gated tone

* sequencer and analog top
Xseq vdd 0 clk pd bgood bsettled sample emit ready settle_phase pf_seq_a
Xtop vdd 0 iref pd sample p out vref y bgood bsettled settle_phase photofront
Cload out 0 2p

* photodiode with 20 uA of ambient light and the 0.2 uA zero-mean tone gated by EMIT
.param tone_amp=0.2u
Xpd p 0 photodiode idc=20u
Btone p 0 I = {tone_amp}*sin(2*pi*4k*time)*min(max(v(emit)/{vdd}, 0), 1)

* lone copies of the R_f segments, for the tempco that ngspice drops
Vrx rx 0 10m
Xrx rx 0 0 sky130_fd_pr__res_xhigh_po w=0.69 l=16.57
Vrh rh 0 10m
Xrh rh 0 0 sky130_fd_pr__res_high_po w=0.69 l=109.3

* power-down start: res_xhigh_po has a false solution far above the rails
.nodeset v(xtop.xtia.rfm)=0 v(out)=0 v(xtop.sum)=0
