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
| pd | both | input | power-down, active high, asynchronous |
| pdiode | photofront | analog | photodiode node P (cathode side, reverse biased at VREF) |
| out | photofront | output | OUT = VREF + Zt (Iph - Is) in hold |
| vref | photofront | output | reference level of OUT, about 0.48 V |
| sample | photofront, pf_seq | pf_seq output, photofront input | autozero window |
| bgood | photofront | output | bias good, to pf_seq's bias_ok |
| y | photofront | analog | test pin on the hold capacitor, left open in use |
| clk | pf_seq | input | 256 kHz clock |
| bias_ok | pf_seq | input | from bgood |
| emit | pf_seq | output | emitter enable, low from one cycle before each window to one cycle after it |
| ready | pf_seq | output | high while OUT is valid |

## Operating conditions

| Quantity | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Ambient photocurrent | 0 to 20 uA |
| Photodiode capacitance | up to 30 pF with 10 MOhm or more of shunt resistance (the benches use 20 pF and 100 MOhm, and 30 pF and 10 MOhm for the rows `pm_memory_30pf` and `pm_tia_30pf`) |
| IREF | 10 uA, source resistance 10 MOhm or more, following PD |
| Clock | 256 kHz |
| Load on OUT | 2 pF |

## Operation and timing

In power-down (PD high) T1 is closed, T2 open, every bias is off, the
photodiode node and OUT are clamped to vss and the hold capacitor is
discharged. When PD falls, IREF ramps up and bgood rises once every OTA
mirror carries 76% (tt) to 82% (ff) of its current. The sequencer passes PD's
release and bias_ok through one two-flop synchroniser. Two clock cycles after
the synchronised release SAMPLE falls, T2 connects the photodiode to the
transimpedance stage, and READY rises one cycle later. From then on SAMPLE
rises every 256 cycles (1 ms) for two cycles, with EMIT low from one cycle
before to one cycle after the window. If bgood falls, the sequencer returns
to its reset state (SAMPLE high, EMIT and READY low) on the second or third
clock edge, and wakes again when the bias returns.

| Event | Time |
|---|---|
| bgood after PD's release | 0.92 us (tt), 0.93 us (ss), 0.95 us (ff) |
| SAMPLE falls after bgood | 3 to 4 clock cycles (11.7 to 15.6 us) |
| READY rises after bgood | 4 to 5 cycles (15.6 to 19.5 us) |
| Wake, PD's release to READY, worst clock phase | 20.54 us (tt), 20.55 us (ss), 20.57 us (ff) |
| Autozero period | 256 cycles (1 ms) |
| Window (SAMPLE high) | 2 cycles (7.8 us) |
| EMIT low | 4 cycles, from one cycle before SAMPLE rises |
| READY falls after bgood falls | 2 to 3 cycles (9.8 to 9.9 us in the `biasloss` bench) |

The wake row is measured at its worst phase, with bgood rising just after a
clock edge. The bench's clock holds high from PD's release until bgood and
then falls half a period later, so the first edge that samples bgood comes
3.95 us after it. That is 45 ns more than a period, so the figure is slightly
pessimistic.

![Wake and the first hold](wake.png)

The plot shows the `frontend` bench at tt with the extracted core: PD falls at
7.8 us, bgood rises 0.92 us later, the forced window ends at 24.4 us and READY
rises at 28.3 us. The lower panel is the whole first hold, with the 0.2 uA
tone at 4 kHz on 20 uA of ambient light. The record is that of the
extracted run of the results table below (commit 336f580), drawn by
`doc/plots/wake.py`.

## Results

Every row below is one of the specification's locked rows or one of the
project's own, with its limit. Each cell gives the figure with every block as
a schematic, then the figure with pf_mem drawn and extracted (C only) and the
other blocks as schematics, which is what CI signs off. The logic rows have a
single figure. The extracted figures come from `signoff sim
signoff/photofront.toml tia memloop memhold settle powerdown frontend
latebias biasloss pattern inject noise u3sweep bias clamp model -j 3` on
commit 336f580, the schematic figures from the same command with
`--schematic`, and the logic rows from `signoff sim signoff/photofront.toml
sequencer` on commit 522d57a and `flow` on commit 33c8629. The table was made by
`doc/plots/results_table.py` from those runs' `spec/values.csv`. Corners are
tt (1.8 V, 27 C), ss (1.62 V, -40 C, res and cap high) and ff (1.98 V, 85 C,
res and cap low). The model bench's bgood trip was changed after commit
336f580, and the model rows at tt, ss and ff printed the same figures again
on commit 20ee507.

| Row | Figure | Limit | Unit | tt | ss | ff |
|---|---|---|---|---|---|---|
| tone_typical | `frontend.tone_mv` | 14 to 26 | mV | 19.68 / 19.68 |  |  |
| tone | `frontend.tone_mv` | 14 to 26 | mV | 19.68 / 19.68 | 24.35 / 24.35 | 15.92 / 15.94 |
| residual | `frontend.residual_mv` | at most 25 | mV | 0.8961 / 0.8469 | 2.129 / 2.144 | 3.571 / 3.425 |
| transimpedance | `tia.zt_kohm` | 70 to 130 | kOhm | 98.55 / 98.55 | 121.4 / 121.4 | 79.97 / 79.96 |
| pm_tia | `tia.pm_deg` | at least 55 | deg | 83.79 / 83.79 | 84.21 / 84.21 | 83.19 / 83.2 |
| pm_memory | `memloop.pm_deg` | at least 50 | deg | 70.29 / 69 | 77.6 / 75.79 | 60.8 / 59.94 |
| pm_hold | `memhold.pm_deg` | at least 50 | deg | 78.31 / 72.69 | 78.91 / 73.9 | 77.94 / 72.07 |
| settling | `settle.settle_us` | at most 4 | us |  | 1.213 / 1.264 |  |
| wake | `frontend.ready_us` | at most 25 | us | 20.54 / 20.54 | 20.55 / 20.55 | 20.57 / 20.57 |
| active_current | `frontend.iactive_ua` | at most 250 | uA | 171.5 / 171.4 |  |  |
| powerdown_current | `powerdown.ipd_ua` | at most 1 | uA | 0.002965 / 0.003402 | 0.0001405 / 0.0004603 | 0.5085 / 0.5091 |
| mismatch_yield | `inject.pass` | at least 0.95 |  |  | 1 / 1 (mean of 20 samples) |  |
| noise | `noise.in_pa` | at most 5, stretch | pA/rtHz | 48.15 / 48.41 | 45.19 / 45.33 | 51.23 / 51.49 |
| model_agreement | `model.zt_error_pct` | at most 5 | % | 0.0003486 / 0.0005075 | 0.003887 / 0.00422 | 0.00796 / 0.009291 |
| sequencer_bench | `sequencer.failures` | at most 0 |  | 0 |  |  |
| sequencer_reset | `sequencer.unknown_outputs` | at most 0 |  | 0 |  |  |
| sequencer_setup_slack | `flow.setup_slack_ns` | at least 0 | ns | 4.204 |  |  |
| sequencer_hold_slack | `flow.hold_slack_ns` | at least 0 | ns | 0.1608 |  |  |
| sequencer_route | `flow.violations` | at most 0 |  | 0 |  |  |
| headroom | `tia.headroom_mv` | at least 50 | mV | 376.1 / 376.1 | 263.8 / 263.8 | 326.4 / 325.7 |
| transconductor_zero | `u3sweep.u3_a_zero_v` | at least 0.15 | V | 0.477 / 0.477 | 0.4936 / 0.4936 | 0.445 / 0.445 |
| transconductor_tails | `u3sweep.u3_tail_margin_mv` | at least 50 | mV | 364.4 / 364.6 | 131.1 / 135 | 316.4 / 316.1 |
| transconductor_gm | `u3sweep.u3_gm20_us` | at least 75 | uS | 94.47 / 94.32 | 85.18 / 84.49 | 103.1 / 103.4 |
| transconductor_range | `u3sweep.is_max_ua` | at least 27.5 | uA | 37.13 / 37.05 | 33.04 / 32.75 | 39.89 / 40.03 |
| settling_after_hold_step | `settle.settle_hold_step_us` | at most 4 | us | 1.304 / 1.318 | 1.213 / 1.196 | 1.539 / 1.558 |
| pattern | `pattern.pattern_residual_mv` | at most 25 | mV | 0.6852 / 0.6269 | 2.762 / 2.816 | 3.329 / 3.175 |
| photodiode_overload | `settle.p_overload_mv` | at most 300 | mV | 164.7 / 164.7 | 242.6 / 242.6 | 155.8 / 155.8 |
| droop | `frontend.droop_mv` | at most 5 | mV | 0.3045 / 0.3022 | 0.2414 / 0.239 | 0.03741 / 0.1996 |
| late_bias_residual | `latebias.residual_mv` | at most 25 | mV | 0.8961 / 0.8469 | 2.142 / 2.158 | 3.571 / 3.419 |
| late_bias_window | `latebias.ready_after_bias_us` | at least 11.7 | us | 17.66 / 17.66 | 17.64 / 17.64 | 17.63 / 17.63 |
| bias_loss_ready | `biasloss.ready_drop_us` | at most 12 | us | 9.804 / 9.806 | 9.8 / 9.797 | 9.874 / 9.874 |
| bias_loss_rewake | `biasloss.rewake_us` | at most 25 | us | 16.11 / 16.12 | 16.1 / 16.1 | 16.09 / 16.09 |
| bias_loss_residual | `biasloss.rewake_residual_mv` | at most 25 | mV | 0.6264 / 0.5799 | 1.907 / 1.921 | 3.288 / 3.17 |
| bias_loss_node_low | `biasloss.p_min_v` | at least -0.3 | V | -0.01134 / -0.01151 | -0.01371 / -0.01404 | -0.009657 / -0.009778 |
| bias_loss_node_high | `biasloss.p_max_v` | at most 1.92 | V | 0.5335 / 0.5371 | 0.5296 / 0.5335 | 0.5306 / 0.5336 |
| photodiode_node_low | `frontend.p_min_v` | at least -0.3 | V | -0.00381 / -0.003812 | -0.003972 / -0.003806 | -0.003839 / -0.003842 |
| photodiode_node_high | `frontend.p_max_v` | at most 1.92 | V | 0.5337 / 0.5371 | 0.5286 / 0.5331 | 0.5299 / 0.532 |
| bias_good_trip | `bias.trip_mirror_pct` | 70 to 95 | % | 76.18 / 76.18 | 75.57 / 75.57 | 81.71 / 81.71 |
| bias_good_margin | `bias.trip_mirror_pct` | at most 95 | % | 82.17 / 82.17 (temp=-40)<br>71.18 / 71.18 (temp=85) | 75.57 / 75.57 (temp=-40)<br>64.58 / 64.58 (temp=85) | 92.75 / 92.75 (temp=-40)<br>81.71 / 81.71 (temp=85) |
| clamp_leakage | `clamp.clamp_leak_na` | at most 2 | nA | 0.002161 / 0.002161 | 2.358e-06 / 2.358e-06 | 0.1231 / 0.1231 |
| model_transimpedance | `model.zt_kohm` | 70 to 130 | kOhm | 98.53 / 98.52 | 121.9 / 121.9 | 79.63 / 79.63 |

Every row is met except the noise stretch row, which gates nothing. The
residual, settling and mismatch rows are the specification's rows 1, 4 and 7,
which it sets on the extracted core. The transimpedance and tone carry the
kit's tempco of res_xhigh_po, which ngspice drops: each bench scales the
share of OUT across R_f by the kit's R_f over the simulated one. ngspice has
no periodic noise analysis, so the noise figure is an estimate from `.noise`
in hold and leaves out the sampled kT/C noise.

`signoff run signoff/pf_mem.toml` signs off the drawn core alone: DRC in
KLayout and Magic, LVS, and 1.26 us of settling at ss on its extracted
netlist.

## The model against the transistors

The real-number model (`model/photofront.sv`, described in `model/README.md`)
holds pf_seq itself and runs in Icarus. The `model` bench takes its
parameters from two block runs at the corner (the TIA's transimpedance and
pole from an `.ac` in hold, the memory's time constant, held-current error,
offset, droop and bgood trip from a transient), runs the model with the gated
tone, and compares its in-band transimpedance with a 1.1 ms transient of the
whole analog top whose PD, SAMPLE and EMIT come from bench sources. The same
code (`model/measure.py`) fits the tone on both records over the whole tone
periods of the first hold.

| Corner | Model Zt | Transistor Zt | Error | Model phase | Transistor phase |
|---|---|---|---|---|---|
| tt | 98.52 kOhm | 98.52 kOhm | 0.0005% | -0.39 deg | -0.52 deg |
| ss | 121.87 kOhm | 121.87 kOhm | 0.004% | -0.47 deg | -0.61 deg |
| ff | 79.63 kOhm | 79.64 kOhm | 0.009% | -0.33 deg | -0.46 deg |

These are the extracted runs of the results table. The model uses a single
pole for the TIA, placed 3 dB under the 4 kHz value of the `.ac` run, and
matches the magnitude at 4 kHz by construction of its Zt parameter. The
comparison therefore tests the model's sampling, hold and gating and the
transistors' large-signal transient against the small-signal figure, not the
pole. The model's phase lags 0.13 deg less than the transistors'.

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

pf_seq is 63 sky130hd cells (13 flops) on a 48 x 48 um die, placed and routed
by the stock OpenROAD flow (`flow/run.sh`, see `flow/README.md`). At the slow
(ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) Liberty corners with a 5%
derate, the worst setup slack is 4.20 ns and the worst hold slack 0.16 ns,
with no routing or antenna violation.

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
| tt | 11.2 | 35.5 |
| ss | 9.7 | 30.7 |
| ff | 16.3 | 51.5 |

These figures come from `signoff sim signoff/photofront.toml noise --corner
tt,ss,ff` on commit 5b9eafb with pf_mem extracted. The stretch row asks for
5 pA/rtHz and is not met.

10 mV of ripple on vdd at 4 kHz reaches the input as the current below
(`supply_ac`, the same run), about 10 to 13 nA over the corners and nearly
flat from 100 Hz to 100 kHz. The `supply` bench, a whole-circuit transient
with the sequencer, gives the row `supply_ripple`, whose limit is 10 nA; it
is not met at every corner (see `signoff/pending`).

![supply rejection](supply_rejection.png)

## Known limits

- The input noise at 4 kHz is 9.7 to 16.3 pA/rtHz against the stretch goal
  of 5 pA/rtHz. U3's tail reference (XMGM and XMREF in pf_bias) gives most
  of it, because the pair's imbalance at 20 uA of held current carries the
  tail's noise into the held current.
- 10 mV of 4 kHz on vdd puts 10 to 16 nA on the input, against the 10 nA of
  `supply_ripple`. U3's tail current follows vdd through its output
  conductance.
- At two crossings of the ranges bgood trips below 70% of IREF, and at one it
  trips above 95%. The sheet spread of res_high_po alone uses nearly the
  whole window of the row (`doc/design_notes.rst`, `doc/crossings.rst`).
- READY stays high while an ambient step inside a hold, a stopped clock or
  light beyond U3's range leaves the cancellation invalid. There is no
  overrange flag yet.
