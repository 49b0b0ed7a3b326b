# photofront datasheet

photofront is a SKY130 hard macro for an on-chip photodiode. It amplifies a
small signal near 4 kHz at 100 kOhm while an autozeroed current memory
removes up to 20 uA of ambient DC photocurrent. Once every millisecond the
sequencer darkens the emitter (EMIT low), takes the photodiode off the
transimpedance stage and lets the memory sample the photocurrent for two
clock cycles (7.8 us). For the rest of the millisecond the memory sources the
held current into the photodiode node, so the transimpedance stage sees only
the modulated signal. The macro powers down to under 1 uA and wakes to a
cancelled state, and READY rises once the output is valid.

The macro has two parts: the analog top `photofront` (`cells/photofront.spice`,
with the current memory pf_mem drawn in `layout/pf_mem.py`) and the
sequencer `pf_seq` (`rtl/pf_seq.sv`, sky130hd standard cells). The technique
is that of "Integrated photodiode amplifier with DC rejection by means of the
autozero technique" (Arnaud and Silveira, sections 2 and 3).

## Pins

| Pin | Part | Direction | Description |
|---|---|---|---|
| vdd, vss | photofront | supply | 1.62 to 1.98 V |
| iref | photofront | input | reference current, 10 uA into the macro, off in power-down |
| pd | both | input | power-down, active high, asynchronous. It must be high while the supply comes up, because it is pf_seq's only reset |
| pdiode | photofront | analog | photodiode node P (cathode side, reverse biased at VREF) |
| out | photofront | output | OUT = VREF + Zt (Iph - Is) in hold |
| vref | photofront | output | reference level of OUT, about 0.48 V |
| sample | photofront, pf_seq | pf_seq output, photofront input | autozero window |
| bgood | photofront | output | bias good, to pf_seq's bias_ok |
| bsettled | photofront | output | bias settled, to pf_seq's bias_settled |
| settle_phase | photofront, pf_seq | pf_seq output, photofront input | toggles at every clock edge until READY, for the bias-settled flag |
| y | photofront | analog | test pin on the hold capacitor, left open in use |
| clk | pf_seq | input | 256 kHz clock |
| bias_ok | pf_seq | input | from bgood |
| bias_settled | pf_seq | input | from bsettled |
| emit | pf_seq | output | emitter enable, low from one cycle before each window to one cycle after it |
| ready | pf_seq | output | high while OUT is valid |

## Operating conditions

| Quantity | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Ambient photocurrent | 0 to 20 uA |
| Photodiode capacitance | up to 30 pF with 10 MOhm or more of shunt resistance (the benches use 20 pF and 100 MOhm, and 30 pF and 10 MOhm for the rows `pm_memory_30pf` and `pm_tia_30pf`) |
| IREF | 9.5 to 10 uA, source resistance 10 MOhm or more, following PD; a reference that ramps in must rise faster than 0.26% of its final value per microsecond (full scale in under about 380 us) for the first hold to start from the full bias. The 25 us wake needs a 1 us edge. A slower reference delays READY until up to 25 us after IREF passes 95% |
| Clock | 256 kHz |
| Load on OUT | 2 pF, and no less. The load compensates U2, so a lighter one lowers the TIA's phase margin while sampling |

## Operation and timing

In power-down (PD high) T1 is closed, T2 open, every bias is off, the
photodiode node and OUT are clamped to vss and the hold capacitor is
discharged. When PD falls, IREF ramps up and bgood rises once IREF times an
n-diffusion resistor exceeds the threshold step between a regular and an lvt
NMOS. That happens when every OTA mirror carries 72.7% (ss) to 79.1% (ff) of
its current at the locked corners, and 63.9 to 89.9% over every combination
of process, passives, temperature and supply, so IREF from 9.5 to 10 uA wakes
the macro everywhere. bgood falls again only 3.3 to 4.8 points lower, which is
wider than the kick of the clamps letting go. The sequencer passes PD's
release and bias_ok through one two-flop synchroniser. Two clock cycles after
the synchronised release SAMPLE would fall, but the counter waits there while
bias_settled says that IREF rose by more than 1% over the last clock period
(0.26% of its final value per microsecond). The flag compares IREF with its
own value one period earlier on two hold capacitors that settle_phase swaps
at every edge. After a fast IREF edge it is settled by the edge at which the
window would end anyway, so the wake is unchanged. On a slow reference the
forced window lasts until the ramp has ended, so the first hold starts from
the full bias. SAMPLE then falls, T2 connects the photodiode to the
transimpedance stage, and READY rises one cycle later. From then on SAMPLE
rises every 256 cycles (1 ms) for two cycles, with EMIT low from one cycle
before to one cycle after the window. If bgood falls, the sequencer returns
to its reset state (SAMPLE high, EMIT and READY low) on the second or third
clock edge, and wakes again when the bias returns.

| Event | Time |
|---|---|
| bgood after PD's release, IREF with a 1 us edge | 2.63 us (tt), 2.64 us (ss), 2.52 us (ff) |
| SAMPLE falls after bgood | 3 to 4 clock cycles (11.7 to 15.6 us) |
| READY rises after bgood | 4 to 5 cycles (15.6 to 19.5 us) |
| Wake, PD's release to READY, worst clock phase, IREF with a 1 us edge | 22.20 us (tt), 22.22 us (ss), 22.10 us (ff) |
| Wake with IREF at 9.5 uA with a 1 us edge, worst clock phase | 22.33 us (tt), 22.35 us (ss), 22.29 us (ff) |
| Wake at every combination of the ranges, 9.5 and 10 uA, IREF with a 1 us edge | at most 23.0 us (worst phase, `frontend` at each combination) |
| READY after a linear IREF ramp of 200 us | 210.9 us after PD's release, 20.9 us after IREF passes 95%, at every corner and combination run |
| Autozero period | 256 cycles (1 ms) |
| Window (SAMPLE high) | 2 cycles (7.8 us) |
| EMIT low | 4 cycles, from one cycle before SAMPLE rises |
| READY falls after bgood falls | 2 to 3 cycles (9.0 to 9.2 us in the `biasloss` bench) |

A reference that rises more slowly than 0.26% of its final value per
microsecond, that is one that takes longer than about 380 us to reach full
scale, is not seen as rising, and the first hold then starts with U3's tail
short of its final current.

The wake row is measured at its worst phase, with bgood rising just after a
clock edge. The bench's clock holds high from PD's release until bgood and
then falls half a period later, so the first edge that samples bgood comes
3.95 us after it. That is 45 ns more than a period, so the figure is slightly
pessimistic.

![Wake and the first hold](wake.png)

The plot shows the `frontend` bench at tt with the extracted core: PD falls at
7.8 us, bgood rises 2.63 us later, the forced window ends at 26.1 us and READY
rises at 30.0 us. The lower panel is the whole first hold, with the 0.2 uA
tone at 4 kHz on 20 uA of ambient light. The record is that of the
extracted run of the results table below (commit 305e756), drawn by
`doc/plots/wake.py`.

## Results

Every row below is one of the specification's locked rows or one of the
project's own, with its limit. Each cell gives the figure with every block as
a schematic, then the figure with pf_mem drawn and extracted (C only) and the
other blocks as schematics, which is what CI signs off. The logic rows have a
single figure. The extracted figures come from `signoff sim
signoff/photofront.toml tia memloop memhold settle powerdown frontend supply
latebias biasloss pattern inject noise u3sweep model wake bias clamp bset
sampled supply_ac -j 5` on commit 305e756 (with 20 mismatch seeds for the
bset row, which CI runs with 10), the logic rows from `signoff sim
signoff/photofront.toml sequencer` and `flow` on the same sources, and the
schematic figures from the same benches with `--schematic --samples 0` on the
same commit, so the mismatch rows have no schematic figure. The table was made by
`doc/plots/results_table.py` from those runs' `spec/values.csv`. Corners are
tt (1.8 V, 27 C), ss (1.62 V, -40 C, res and cap high) and ff (1.98 V, 85 C,
res and cap low).

| Row | Figure | Limit | Unit | tt | ss | ff |
|---|---|---|---|---|---|---|
| tone_typical | `frontend.tone_mv` | 14 to 26 | mV | 19.74 / 19.74 |  |  |
| tone | `frontend.tone_mv` | 14 to 26 | mV | 19.74 / 19.74 | 24.25 / 24.25 | 16.11 / 16.06 |
| residual | `frontend.residual_mv` | at most 25 | mV | 4.389 / 4.398 | 1.441 / 1.417 | 9.89 / 10.03 |
| transimpedance | `tia.zt_kohm` | 70 to 130 | kOhm | 98.9 / 98.9 | 121.8 / 121.8 | 80.27 / 80.27 |
| pm_tia | `tia.pm_deg` | at least 55 | deg | 68.23 / 68.23 | 69.34 / 69.34 | 69.11 / 69.1 |
| pm_memory | `memloop.pm_deg` | at least 50 | deg | 75.53 / 72.39 | 72.46 / 68.77 | 77.26 / 75.36 |
| pm_hold | `memhold.pm_deg` | at least 50 | deg | 66.84 / 59.25 | 69.19 / 61.49 | 65.5 / 58.64 |
| settling | `settle.settle_us` | at most 4 | us |  | 2.338 / 2.347 |  |
| wake | `frontend.ready_us` | at most 25 | us | 22.21 / 22.2 | 22.22 / 22.22 | 22.1 / 22.1 |
| active_current | `frontend.iactive_ua` | at most 250 | uA | 183.8 / 183.8 |  |  |
| powerdown_current | `powerdown.ipd_ua` | at most 1 | uA | 0.002788 / 0.003165 | 0.0002133 / 0.0005048 | 0.4695 / 0.4701 |
| mismatch_yield | `inject.pass` | at least 0.95 |  |  | 1 (mean of 20 samples) |  |
| noise | `noise.in_pa` | at most 5, stretch | pA/rtHz | 11.67 / 11.62 | 11.4 / 11.37 | 15.86 / 15.71 |
| model_agreement | `model.zt_error_pct` | at most 5 | % | 0.0006961 / 0.0004435 | 0.0007961 / 0.0008176 | 0.01368 / 0.01357 |
| sequencer_bench | `sequencer.failures` | at most 0 |  | 0 |  |  |
| sequencer_reset | `sequencer.unknown_outputs` | at most 0 |  | 0 |  |  |
| sequencer_setup_slack | `flow.setup_slack_ns` | at least 0 | ns | 4.15 |  |  |
| sequencer_hold_slack | `flow.hold_slack_ns` | at least 0 | ns | 0.1603 |  |  |
| sequencer_route | `flow.violations` | at most 0 |  | 0 |  |  |
| headroom | `tia.headroom_mv` | at least 50 | mV | 264.8 / 264.8 | 239.6 / 239.4 | 104.3 / 104.3 |
| transconductor_zero | `u3sweep.u3_a_zero_v` | at least 0.15 | V | 0.4751 / 0.4751 | 0.5214 / 0.5214 | 0.4566 / 0.4569 |
| transconductor_tails | `u3sweep.u3_tail_margin_mv` | at least 50 | mV | 340.4 / 340.4 | 106.9 / 106.4 | 264.5 / 264.6 |
| transconductor_gm | `u3sweep.u3_gm20_us` | at least 75 | uS | 93.07 / 93.03 | 105.7 / 105.6 | 78.99 / 78.99 |
| transconductor_range | `u3sweep.is_max_ua` | at least 27.5 | uA | 35.46 / 35.46 | 33.2 / 33.18 | 36.56 / 36.57 |
| settling_after_hold_step | `settle.settle_hold_step_us` | at most 4 | us | 2.033 / 2.043 | 2.077 / 1.889 | 2.767 / 2.762 |
| pattern | `pattern.pattern_residual_mv` | at most 25 | mV | 4.248 / 4.197 | 0.9767 / 0.9957 | 10.86 / 10.65 |
| photodiode_overload | `settle.p_overload_mv` | at most 300 | mV | 159.5 / 159.5 | 220.4 / 220.4 | 161.6 / 161.6 |
| droop | `frontend.droop_mv` | at most 5 | mV | 0.348 / 0.3298 | 2.41 / 2.335 | 1.589 / 0.9253 |
| late_bias_residual | `latebias.residual_mv` | at most 25 | mV | 4.392 / 4.4 | 1.441 / 1.418 | 9.871 / 10.02 |
| late_bias_window | `latebias.ready_after_bias_us` | at least 11.7 | us | 15.94 / 15.95 | 15.93 / 15.93 | 16.05 / 16.06 |
| bias_loss_ready | `biasloss.ready_drop_us` | at most 12 | us | 9.135 / 9.133 | 9.022 / 9.02 | 9.215 / 9.219 |
| bias_loss_rewake | `biasloss.rewake_us` | at most 25 | us | 18.99 / 18.99 | 19.09 / 19.09 | 18.86 / 18.86 |
| bias_loss_residual | `biasloss.rewake_residual_mv` | at most 25 | mV | 4.08 / 4.111 | 0.8806 / 0.8324 | 9.911 / 10.07 |
| bias_loss_node_low | `biasloss.p_min_v` | at least -0.3 | V | -0.009033 / -0.009823 | -0.00918 / -0.009881 | -0.01186 / -0.01318 |
| bias_loss_node_high | `biasloss.p_max_v` | at most 1.92 | V | 0.6091 / 0.6116 | 0.6558 / 0.6571 | 0.5441 / 0.5466 |
| photodiode_node_low | `frontend.p_min_v` | at least -0.3 | V | -0.00381 / -0.003813 | -0.003802 / -0.004162 | -0.003837 / -0.00384 |
| photodiode_node_high | `frontend.p_max_v` | at most 1.92 | V | 0.6092 / 0.6116 | 0.6559 / 0.657 | 0.5438 / 0.5469 |
| supply_ripple | `supply.ripple_na` | at most 10 | nA | 11.31 / 11.24 | 16.2 / 15.97 | 13.03 / 13.26 |
| pm_memory_30pf | `memloop.pm_deg` | at least 50 | deg | 67.03 / 64.17 (pd_cap=30p pd_shunt=10meg) | 65.6 / 61.82 (pd_cap=30p pd_shunt=10meg) | 67.73 / 65.84 (pd_cap=30p pd_shunt=10meg) |
| pm_tia_30pf | `tia.pm_deg` | at least 55 | deg | 68.23 / 68.23 (pd_cap=30p pd_shunt=10meg) | 69.34 / 69.34 (pd_cap=30p pd_shunt=10meg) | 69.11 / 69.1 (pd_cap=30p pd_shunt=10meg) |
| wake_low_iref | `frontend.ready_us` | at most 25 | us | 22.34 / 22.33 (iref_amp=9.5u) | 22.34 / 22.35 (iref_amp=9.5u) | 22.29 / 22.29 (iref_amp=9.5u) |
| wake_low_iref_residual | `frontend.residual_mv` | at most 25 | mV | 4.649 / 4.645 (iref_amp=9.5u) | 1.682 / 1.669 (iref_amp=9.5u) | 10.28 / 10.4 (iref_amp=9.5u) |
| slow_reference_residual | `wake.residual_mv` | at most 25 | mV | 4.389 / 4.397 (iref_ramp=200u) | 1.442 / 1.417 (iref_ramp=200u) | 9.908 / 10.06 (iref_ramp=200u) |
| slow_reference_ready | `wake.ready_after_iref95_us` | 0 to 25 | us | 20.92 / 20.92 (iref_ramp=200u) | 20.92 / 20.92 (iref_ramp=200u) | 20.92 / 20.92 (iref_ramp=200u) |
| bias_good_steady | `wake.bgood_falls_steady` | at most 0 |  | 0 / 0 (iref_ramp=1u)<br>0 / 0 (iref_ramp=200u) | 0 / 0 (iref_ramp=1u)<br>0 / 0 (iref_ramp=200u) | 0 / 0 (iref_ramp=1u)<br>0 / 0 (iref_ramp=200u) |
| bias_good_trip | `bias.trip_mirror_pct` | 70 to 95 | % | 74.97 / 74.97 | 72.72 / 72.73 | 79.1 / 79.1 |
| bias_good_margin | `bias.trip_mirror_pct` | at most 95 | % | 79.4 / 79.4 (temp=-40)<br>71.22 / 71.22 (temp=85) | 72.72 / 72.73 (temp=-40)<br>64.88 / 64.88 (temp=85) | 87.6 / 87.6 (temp=-40)<br>79.1 / 79.1 (temp=85) |
| clamp_leakage | `clamp.clamp_leak_na` | at most 2 | nA | 0.002183 / 0.002183 | 1.904e-06 / 1.904e-06 | 0.1358 / 0.1358 |
| model_transimpedance | `model.zt_kohm` | 70 to 130 | kOhm | 98.87 / 98.87 | 122.2 / 122.2 | 79.95 / 79.95 |
| bias_settled_edge | `bset.clear_edges` | at most 3 |  | 3 / 3 | 3 / 3 | 3 / 3 |
| bias_settled_edge_steady | `bset.edge_steady` | at least 1 |  | 1 / 1 | 1 / 1 | 1 / 1 |
| bias_settled_ramp_held | `bset.ramp_held` | at least 1 |  | 1 / 1 | 1 / 1 | 1 / 1 |
| bias_settled_ramp_early | `bset.ramp_clear_first_us` | at least 0 | us | 2.314 / 2.314 | 2.314 / 2.314 | 2.314 / 2.314 |
| bias_settled_ramp_late | `bset.ramp_clear_last_us` | at most 7.1 | us | 5.243 / 5.243 | 5.243 / 5.243 | 5.243 / 5.243 |
| bias_settled_margin | `bset.settled_margin_mv` | at least 2 | mV |  | 6.889 (sample 1)<br>7.403 (sample 10)<br>6.606 (sample 11)<br>7.843 (sample 12)<br>6.68 (sample 13)<br>7.38 (sample 14)<br>7.236 (sample 15)<br>7.253 (sample 16)<br>6.263 (sample 17)<br>6.035 (sample 18)<br>6.98 (sample 19)<br>7.059 (sample 2)<br>7.657 (sample 20)<br>6.657 (sample 3)<br>6.501 (sample 4)<br>6.608 (sample 5)<br>8.014 (sample 6)<br>7.741 (sample 7)<br>6.3 (sample 8)<br>7.901 (sample 9) | 5.825 (sample 1)<br>6.375 (sample 10)<br>5.551 (sample 11)<br>6.737 (sample 12)<br>5.745 (sample 13)<br>6.268 (sample 14)<br>6.186 (sample 15)<br>6.228 (sample 16)<br>5.284 (sample 17)<br>5.1 (sample 18)<br>5.883 (sample 19)<br>6.065 (sample 2)<br>6.591 (sample 20)<br>5.728 (sample 3)<br>5.41 (sample 4)<br>5.617 (sample 5)<br>6.88 (sample 6)<br>6.505 (sample 7)<br>5.116 (sample 8)<br>6.763 (sample 9) |

Every row is met except the noise stretch row, which gates nothing, and
`supply_ripple`, which is open in `signoff/pending`. The settling and mismatch
rows are the specification's rows 1, 4 and 7, which it sets on the extracted
core. The transimpedance and tone carry the kit's tempco of res_xhigh_po,
which ngspice drops: each bench scales the share of OUT across R_f by the
kit's R_f over the simulated one. ngspice has no periodic noise analysis, so
the noise figure is an estimate from `.noise` in hold and leaves out the
sampled noise of the hold capacitors, which is given below. The rows on the
bias-settled flag (`bset`) and on the slow reference (`wake` with a 200 us
ramp) judge the flag's timing in clock edges after IREF stops rising.

`signoff run signoff/pf_mem.toml` signs off the drawn core alone: DRC in
KLayout and Magic, LVS, and 2.35 us of settling at ss on its extracted
netlist (`signoff run signoff/pf_mem.toml` on commit f4f1440).

## The model against the transistors

The real-number model (`model/photofront.sv`, described in `model/README.md`)
holds pf_seq itself and runs in Icarus. The `model` bench takes its
parameters from two block runs at the corner (the TIA's transimpedance and
pole from an `.ac` in hold, the memory's time constant, held-current error,
offset, droop and bgood trip from a transient, and the bias-settled flag's
threshold from a third), runs the model with the gated
tone, and compares its in-band transimpedance with a 1.1 ms transient of the
whole analog top whose PD, SAMPLE and EMIT come from bench sources. The same
code (`model/measure.py`) fits the tone on both records over the whole tone
periods of the first hold.

| Corner | Model Zt | Transistor Zt | Error | Model phase | Transistor phase |
|---|---|---|---|---|---|
| tt | 98.88 kOhm | 98.88 kOhm | 0.00044% | -0.38 deg | -0.52 deg |
| ss | 122.23 kOhm | 122.23 kOhm | 0.00082% | -0.46 deg | -0.61 deg |
| ff | 79.95 kOhm | 79.96 kOhm | 0.014% | -0.32 deg | -0.45 deg |

These are the extracted runs of the results table. The model uses a single
pole for the TIA, placed 3 dB under the 4 kHz value of the `.ac` run, and
matches the magnitude at 4 kHz by construction of its Zt parameter. The
comparison therefore tests the model's sampling, hold and gating and the
transistors' large-signal transient against the small-signal figure, not the
pole. The model's phase lags 0.13 to 0.15 deg less than the transistors'. The
model's bgood has no hysteresis.

![Transimpedance over corners](transimpedance_corners.png)

## Autozero transfer

For an ungated ambient tone, the autozero subtracts a held sample of the
photocurrent taken once every Ts = 1 ms. The tone then reaches OUT with the
transfer H0 = 1 - sinc(f Ts) e^(-j pi f Ts) and appears again at f + n/Ts
with the aliasing term Hn = -sinc(f Ts) e^(-j pi f Ts) (section 2 of the
reference, whose equation (1) gives this sign). Both are taken relative to
Zt times the tone and multiplied by the TIA's pole at each output frequency.
Below 1 kHz the cancellation follows the tone, so slow changes of ambient
light are removed. At multiples of 1 kHz sinc(f Ts) is zero, so H0 is 1 and
a tone at exactly 4 kHz would not show H0 at all. The gated tone of the
application is dark during each window, so it is never sampled and its
in-band gain is Zt.

`make transfer` sweeps the model from 50 Hz to 10 kHz (21 tones off the
multiples of 500 Hz, 20 autozero periods each) with its tt parameters and
writes `build/transfer/transfer.csv`. It fails if H0 or the aliasing terms
n = -1 and +1 lie more than 0.02 (relative to the passband) from the theory.
The worst deviation was 0.0159, for n = -1 at 600 Hz, almost all of it from
the 7.8 us window, during which OUT sits at VREF while the theory takes the
sample as instantaneous. The plot is drawn by `doc/plots/transfer.py` from
that file.

![Autozero transfer](transfer.png)

## Layout

The current memory pf_mem is drawn by `layout/pf_mem.py` (gdstk). Its area
is 41,101 um2 with 2,616 fF of wiring capacitance (`signoff extract`,
commit f987bd1). The U1 and U3 pairs are common-centroid arrays with end
dummies on rails, U3's pair sits in its own n-well tied to its tail, and
U1's 1:3 NMOS mirrors are common-centroid beside its pair. C_SH is one column
of four 50 x 50 um plates with their top plates on Y, and C_Y, C_H and C_HB
are 22 x 22 um plates on a shared VREF bottom plate beside it. T1's gate
lines s1 and s1b each run between two vss tracks over their whole length, and
a VREF track runs between the held and heldb lines. A met5 plate covers the
devices against light (on vss over the NMOS and PMOS groups, on VREF above
U3's pair), and no met5 lies over a MIM plate. The extracted wiring puts
84 fF on Y, 62 fF on A and 36 fF on each of held and heldb.

![pf_mem layout](pf_mem_layout.png)

pf_seq is 61 sky130hd cells after synthesis (15 flops) on a 48 x 48 um die,
placed and routed by the stock OpenROAD flow (`flow/run.sh`, see
`flow/README.md`). At the slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V,
-40 C) Liberty corners with a 5% derate, the worst setup slack is 4.15 ns and
the worst hold slack 0.16 ns, with no routing or antenna violation
(`signoff sim signoff/photofront.toml flow`, on the sources of commit
434c1b8). The picture is drawn by `flow/layout_png.py` from that run's
routed GDS.

![pf_seq layout](pf_seq_layout.png)

## Noise and supply rejection

In hold the held current is set by U3 alone: T3 and T4 open with T1 at the
end of each window, and U3's two inputs stay on the 1 pF capacitors C_H and
C_HB, both referenced to VREF. U1's noise and ripple therefore no longer
reach the photodiode node. The input-referred noise density below is an
estimate from `.noise` in hold at 20 uA, with the sampled kT/C noise of the
hold capacitors excluded and the res_xhigh_po body of R_f left out by
ngspice (its 0.3 pA/rtHz is added to the 4 kHz figure only). Flicker noise
of U3's tail reference still dominates at 4 kHz.

![input noise density](noise_density.png)

| Corner | Density at 4 kHz (pA/rtHz) | In 10 Hz at 4 kHz (pA rms) |
|---|---|---|
| tt | 11.6 | 36.7 |
| ss | 11.4 | 35.9 |
| ff | 15.7 | 49.7 |

These figures come from `signoff sim signoff/photofront.toml noise --corner
tt,ss,ff` on commit 305e756 with pf_mem extracted. The bench's pins on the
hold nodes reach them through 100 MH, so they load C_H by under 0.1% at 4 kHz.
The stretch row asks for 5 pA/rtHz and is not met.

Each window also freezes the noise that sits on C_H and C_HB when T3 and T4
open, and U3 holds it as a step of held current for the whole period. The
`sampled` bench integrates the noise of held minus heldb while sampling from
1 kHz to 10 GHz and multiplies it by U3's Gm:

| Corner | On held - heldb (uV rms) | Held current per window (nA rms) | At OUT (mV rms) | Density over 10 Hz at 4 kHz (pA/rtHz) | Density at 4.5 kHz (pA/rtHz) |
|---|---|---|---|---|---|
| tt | 514 | 47.8 | 4.73 | 1.56 | 151 |
| ss | 370 | 39.1 | 4.76 | 1.27 | 124 |
| ff | 534 | 42.2 | 3.39 | 1.38 | 134 |

Most of it is U1's noise between 1 and 10 MHz, around the memory loop's
crossover. The held sequence has the density 2 sigma^2 Ts sinc^2(f Ts) with
Ts = 1 ms, which vanishes at every multiple of 1 kHz, so a tone at exactly
4 kHz, demodulated over whole periods, hardly sees it. A tone 500 Hz away
from a multiple of the autozero rate sees the last column. The residual row
is a transient figure, in which ngspice's devices are silent, so it leaves
this random step out.

10 mV of ripple on vdd at 4 kHz reaches the input as the current below
(`supply_ac`, the same run), about 10 to 13 nA over the corners and nearly
flat from 100 Hz to 100 kHz. The `supply` bench, a whole-circuit transient
with the sequencer, gives the row `supply_ripple`, whose limit is 10 nA; it
is not met at every corner (see `signoff/pending`).

![supply rejection](supply_rejection.png)

## Known limits

- The input noise at 4 kHz is 11.4 to 15.7 pA/rtHz against the stretch goal
  of 5 pA/rtHz. U3's tail reference (XMGM and XMREF in pf_bias) gives most
  of it, because the pair's imbalance at 20 uA of held current carries the
  tail's noise into the held current.
- Each window freezes 39 to 48 nA rms of held current (see Noise and supply
  rejection), which the `.noise` estimate excludes.
- 10 mV of 4 kHz on vdd puts 11.2 to 16.0 nA on the input, against the 10 nA
  of `supply_ripple`. U3's tail current follows vdd through its output
  conductance.
- At the crossings of the ranges (`doc/crossings.rst`): bgood trips at 63.9
  to 67.8% of IREF with res and cap high at 85 C, under the 70% of
  `bias_good_trip`, while the macro wakes at every combination; U3's Gm at
  20 uA is 69.8 uS at ff, 1.98 V, 85 C with res and cap high, under the
  75 uS of `transconductor_gm`; with res and cap low at ss, 1.62 V, -40 C the
  memory loop keeps 49.7 deg with a 30 pF photodiode and P moves 303.8 mV in
  overload, against 50 deg and 300 mV.
- The falling window settles slowest at ff (3.3 to 3.8 us over 40 mismatch
  seeds), because U3's Gm near zero held current falls to about 30 uS there.
- A reference that takes longer than about 380 us to reach full scale is not
  seen as rising by the bias-settled flag.
- READY stays high while an ambient step inside a hold, a stopped clock or
  light beyond U3's range leaves the cancellation invalid. There is no
  overrange flag yet.
