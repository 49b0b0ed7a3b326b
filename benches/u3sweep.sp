u3sweep: held current against A, range and tail headroom of the transconductor
.include benches/lib/probes.spice

* memory with bias, A driven by the bench, P held at its virtual-ground level
Vvdd vdd 0 {vdd}
Vpd pd 0 0
Vbgood bgood 0 {vdd}
Xiref iref 0 iref_source
Xbias vdd 0 iref pd vref ib_tia ib_int ib_gm bgood_unused pf_bias
Xmem vdd 0 ib_int ib_gm vref 0 vdd p iout y pd bgood u1out a pf_mem
Va a 0 0.3
Vis iout pnode 0
* P is set to VREF, where the TIA or the memory loop holds it
Vp pnode 0 DC 0.5

.control
set num_threads=1
op
let vref_op = v(vref)
set vref_dc = "$&vref_op"
alter vp dc = $vref_dc
dc va 0 1.2 5m
let is_ua = 1e6*i(vis)
meas dc a_zero_v when is_ua=0.2 rise=1
meas dc a_full_v when is_ua=22 rise=1
meas dc is_max_ua max is_ua

* tail headroom where the held current reaches 22 uA
let vds_a = v(vdd) - v(xmem.sa)
let vds_b = v(vdd) - v(xmem.sb)
let sat_a = abs(@m.xmem.xmt3a.msky130_fd_pr__pfet_01v8[vdsat])
let sat_b = abs(@m.xmem.xmt3b.msky130_fd_pr__pfet_01v8[vdsat])
let margin_a = 1000*(vds_a - sat_a)
let margin_b = 1000*(vds_b - sat_b)
meas dc tail_a_mv find margin_a at=a_full_v
meas dc tail_b_mv find margin_b at=a_full_v
let u3_tail_margin_mv = tail_a_mv
if tail_b_mv < tail_a_mv
  let u3_tail_margin_mv = tail_b_mv
end
let u3_a_zero_v = a_zero_v
let u3_a_full_v = a_full_v
let vref_v = $vref_dc
print vref_v u3_a_zero_v u3_a_full_v is_max_ua u3_tail_margin_mv
.endc
.end
