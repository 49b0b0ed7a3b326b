u3sweep: held current against A, Gm, range and headroom of the transconductor
.include benches/lib/probes.spice

* memory with bias, U3's input held driven by the bench, P held at its virtual-ground level
Vvdd vdd 0 {vdd}
Vpd pd 0 0
Vbgood bgood 0 {vdd}
Xiref iref 0 iref_source
Xbias vdd 0 iref pd vref ib_tia ib_int ib_gm bgood_unused pf_bias
Xmem vdd 0 ib_int ib_gm vref 0 vdd p iout y pd bgood u1out held held vref pf_mem
Vheld held 0 0.3
Vis iout pnode 0
* P is set to VREF, where the TIA or the memory loop holds it
Vp pnode 0 DC 0.5

* replicas of U3's tail, outputs and PMOS-side mirror
* Their terminals copy the net voltages of the devices in pf_mem, so their
* Vdsat holds once pf_mem is extracted and renumbered. Sizes must match pf_mem.
Etail_g tail_g 0 ib_gm 0 1
Etail_d tail_d 0 xmem.tail3 0 1
Etail_s tail_s 0 xmem.st3 0 1
Xtail tail_d tail_g tail_s vdd sky130_fd_pr__pfet_01v8 w=320 l=1 nf=32 ad=46.4 as=49.3 pd=330 ps=350
Esource_g source_g 0 xmem.gp3 0 1
Esource_d source_d 0 iout 0 1
Esource_s source_s 0 xmem.sop 0 1
Xsource source_d source_g source_s vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=4 nf=8 ad=9.28 as=11.6 pd=66.3 ps=82.9
Esink_g sink_g 0 xmem.da3 0 1
Esink_d sink_d 0 iout 0 1
Esink_s sink_s 0 xmem.son 0 1
Xsink sink_d sink_g sink_s 0 sky130_fd_pr__nfet_01v8 w=48 l=8 nf=4 ad=6.96 as=10.4 pd=49.2 ps=73.7
Emirror_g mirror_g 0 xmem.db3 0 1
Emirror_d mirror_d 0 xmem.gp3 0 1
Emirror_s mirror_s 0 xmem.smb 0 1
Xmirror mirror_d mirror_g mirror_s 0 sky130_fd_pr__nfet_01v8 w=24 l=8 nf=2 ad=3.48 as=6.96 pd=24.6 ps=49.2

.control
set num_threads=1
save all @m.xtail.msky130_fd_pr__pfet_01v8[vdsat] @m.xsource.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xsink.msky130_fd_pr__nfet_01v8[vdsat] @m.xmirror.msky130_fd_pr__nfet_01v8[vdsat]
op
let vref_op = v(vref)
set vref_dc = "$&vref_op"
alter vp dc = $vref_dc
dc vheld 0 1.2 2m

* range and Gm
let is_ua = 1e6*i(vis)
let gm_us = deriv(is_ua)
meas dc a_zero_v when is_ua=0.2 rise=1
meas dc a_balance_v when is_ua=0 rise=1
meas dc a_20_v when is_ua=20 rise=1
meas dc a_full_v when is_ua=22 rise=1
meas dc is_max_ua max is_ua
meas dc is_min_ua min is_ua
meas dc u3_gm0_us find gm_us at=a_balance_v
meas dc u3_gm20_us find gm_us at=a_20_v

* headroom where the held current reaches 22 uA
let tail_mv = 1000*(v(xmem.st3) - v(xmem.tail3) - abs(@m.xtail.msky130_fd_pr__pfet_01v8[vdsat]))
let source_mv = 1000*(v(xmem.sop) - v(iout) - abs(@m.xsource.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let sink_mv = 1000*(v(iout) - v(xmem.son) - abs(@m.xsink.msky130_fd_pr__nfet_01v8[vdsat]))
let mirror_mv = 1000*(v(xmem.gp3) - v(xmem.smb) - abs(@m.xmirror.msky130_fd_pr__nfet_01v8[vdsat]))
meas dc tail_margin_mv find tail_mv at=a_full_v
meas dc source_margin_mv find source_mv at=a_full_v
meas dc sink_margin_mv find sink_mv at=a_full_v
meas dc mirror_margin_mv find mirror_mv at=a_full_v
let u3_tail_margin_mv = tail_margin_mv
if source_margin_mv < u3_tail_margin_mv
  let u3_tail_margin_mv = source_margin_mv
end
if sink_margin_mv < u3_tail_margin_mv
  let u3_tail_margin_mv = sink_margin_mv
end
if mirror_margin_mv < u3_tail_margin_mv
  let u3_tail_margin_mv = mirror_margin_mv
end

let u3_a_zero_v = a_zero_v
let u3_a_full_v = a_full_v
let vref_v = $vref_dc
print vref_v a_balance_v u3_a_zero_v u3_a_full_v is_min_ua is_max_ua u3_gm0_us u3_gm20_us
print tail_margin_mv source_margin_mv sink_margin_mv mirror_margin_mv u3_tail_margin_mv
.endc
.end
