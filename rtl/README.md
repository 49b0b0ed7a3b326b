# pf_seq sequencer

The sequencer wakes the front end from power-down and then runs the periodic autozero. It is a small synchronous block with one clock (256 kHz, 3.90625 us period) and is placed as sky130hd standard cells through the stock OpenROAD flow.

PD is an asynchronous active-high reset of every flop. While PD is high, SAMPLE is high and EMIT and READY are low. BIAS_OK (bgood from pf_bias) and the release of PD pass together through one two-flop synchroniser, whose first stage samples BIAS_OK while PD is low. The rest of the logic is released on the second rising edge at which PD is low and BIAS_OK high, so the sequencer waits in its reset state for the bias however late IREF arrives. From then on an 8-bit counter runs freely and wraps every 256 cycles. SAMPLE, EMIT and READY are each driven from a flop through one PD gate, so the analog switch drivers never see a decode glitch.

BIAS_SETTLED (bsettled from pf_bset) says that IREF has stopped rising. It passes through a flop of its own, and the counter waits at the last count of the forced window until that flop has been seen high, so SAMPLE stays high while the reference is still coming up (see Waiting for the settled bias). SETTLE_PHASE times that flag. It toggles at every rising edge until READY rises, so pf_bset's two hold capacitors take turns and each comparison spans exactly one clock period.

The other flops are also reset by PD itself rather than by the synchroniser. Their D inputs equal their reset values until the synchroniser output rises, so a PD release or a BIAS_OK edge close to a clock edge can only disturb the first synchroniser flop.

## Ports

| Port | Direction | Description |
|---|---|---|
| clk | input | 256 kHz clock from the bench |
| pd | input | Power-down, asynchronous, active high |
| bias_ok | input | Bias good (bgood from pf_bias), synchronised with the PD release |
| bias_settled | input | Bias settled (bsettled from pf_bset), sampled by one flop and used only in the forced window |
| sample | output | High during each autozero window, forced after wake and then periodic |
| emit | output | Gates the emitter, low from one cycle before each window to one cycle after it |
| ready | output | High once OUT has settled after wake, low in power-down and while the bias is not good |
| settle_phase | output | Toggles at every rising edge while PD and READY are low, and is low otherwise. Drives the hold capacitors of pf_bset |

## Timing

Edges are counted as rising clock edges from the first one at which PD is low and BIAS_OK is high, that is after the later of PD's fall and BIAS_OK's rise. The counter value is the one held after that edge.

| Event | Edge | Counter |
|---|---|---|
| Synchroniser first stage set | 1 | 0 |
| Synchroniser releases the counter | 2 | 0 |
| SAMPLE falls (end of the forced window), with BIAS_SETTLED seen high at edge 3 | 4 | 2 |
| READY and EMIT rise | 5 | 3 |
| EMIT falls | 257 | 255 |
| SAMPLE rises | 258 | 0 |
| SAMPLE falls | 260 | 2 |
| EMIT rises | 261 | 3 |

The last four rows repeat every 256 cycles (1 ms). In each period SAMPLE is high for 2 cycles (7.8 us) and EMIT is low for 4 cycles and high for 252. READY stays high through the periodic windows.

Edge 1 comes up to one cycle after the bias is good, so SAMPLE falls 3 to 4 cycles (11.72 to 15.63 us) after it and READY rises 4 to 5 cycles (15.63 to 19.53 us) after it. The forced window is therefore longer than a periodic one at every clock phase. The worst wake is the one with the bias good 3 us after PD's release and rising just after a clock edge, which gives 22.53 us against the 25 us limit. With the bias already good, a release just after an edge gives 19.53 us and a release just before an edge 15.63 us.

## Waiting for the settled bias

pf_bset holds the sense voltage of a mirrored IREF on one of two capacitors at every toggle of SETTLE_PHASE and compares the live voltage against the one that is holding. Just before each rising edge its output is high if IREF has risen by less than the flag's threshold (1% of IREF) over the last clock period, and the settled flop takes exactly that value. SETTLE_PHASE toggles at every edge with PD and READY low, whether the bias is good or not, and its flop is reset by PD and gated by PD like the other outputs. It stops low on the edge that raises READY, because the flag has no effect after that, and it starts again on the edge at which a lost bias drops READY, so the next wake has a working flag.

C_H in pf_mem freezes U3's input voltage, not its current, so a window that ends while IREF is still rising leaves the whole first hold off VREF. The settled flop samples BIAS_SETTLED at every edge. While the counter is at 1 (the last count of a window) and READY has not risen, an edge that finds the flop low leaves the counter at 1, so SAMPLE stays high and EMIT low. The first edge after the flop has been seen high moves the counter to 2 and ends the window. SAMPLE therefore falls 1 to 2 cycles after BIAS_SETTLED rises, and READY and EMIT rise one cycle later, that is 2 to 3 cycles (7.8 to 11.7 us) after it.

A single flop is enough here. Its output is only used at the next edge, so a sample that goes metastable has a whole period to resolve, and a late resolution can only move the end of the window by one cycle. PD resets it like every other flop, but unlike the counter it follows its input while the synchroniser is still low, which is harmless because its value matters only while the counter waits.

With the bench's 1 us IREF edge, the sense voltage has settled well before edge 2, so the comparison from edge 2 to edge 3 reads settled, the flop is high at edge 3 and the timing table holds at every clock phase. The wake is therefore unchanged. On a slow reference the flag reads settled at the first edge that follows a whole period in which IREF rose by less than 1%. For a linear rise of 0.5%/us (0 to 10 uA over 200 us) that is at most about 5.8 us after the rise ends, SAMPLE falls one cycle later and READY one cycle after that, so READY comes at most about 13.6 us after the end of the rise, within 25 us of IREF reaching 95%. The window never ends before the rise does. If BIAS_SETTLED never rises, SAMPLE stays high and READY low for as long as PD is low and the bias is good. Once READY is high the flag has no effect, so a flag that falls later never stretches a periodic window. PD still resets everything, and a loss of BIAS_OK returns the sequencer to its reset state as before, after which the next wake waits for the flag again.

## Loss of the bias

When BIAS_OK falls with PD low, the sequencer returns to its reset state through the same synchroniser. Edges are counted from the first rising edge that samples BIAS_OK low.

| Edge | Effect |
|---|---|
| 1 | Synchroniser first stage clears |
| 2 | Synchroniser output falls. The outputs still follow the counter at this edge |
| 3 | Counter at 0, SAMPLE high, EMIT and READY low |

The outputs thus return to reset 2 to 3 cycles (7.8 to 11.7 us) after BIAS_OK falls, READY included. A low pulse of BIAS_OK that no rising edge samples has no effect. Once BIAS_OK is high again, the wake of the timing table starts over with a full forced window. Note that a window can still end at edge 2. For example, if BIAS_OK falls in the first cycle of a periodic window, SAMPLE falls at the end of the window as usual and rises again one cycle later, while EMIT stays low.

## Power-down gating

Each output also passes through a gate on PD (SAMPLE is ORed with PD, EMIT and READY are ANDed with its inverse), so the outputs take their reset values as soon as PD rises. PD and the flop reset move each output the same way, so the gate adds no glitch. The gate also covers power-up. A flop with PD high from time zero only leaves its unknown state at the first rising edge of PD or of the clock, and until then the gate alone defines the outputs. Note that in simulation PD must not fall before that edge, because the counter would then stay unknown for good, while the cells themselves reset on the level of PD.

## Checks

The RTL must synthesise with Yosys and compile with Icarus:

```
yosys -p "read_slang rtl/pf_seq.sv; synth -top pf_seq"
iverilog -g2012 -o build/rtl/pf_seq.vvp rtl/pf_seq.sv
```

`benches/sequencer/run.sh` runs the self-checking testbench (compiled with the model and pf_seq) and the reset test (pf_seq alone) in Icarus, from the project root, and writes into `$SIGNOFF_DIR` (or the folder given as its argument, `build/sequencer` by default). It prints `failures` and `unknown_outputs`, both of which must be 0, and exits non-zero if a bench does not compile, stops with an error, leaves out a figure or makes fewer checks or samples than a whole run.

The testbench (`tb_pf_seq.sv`) runs pf_seq inside the real-number model of the front end (`photofront_model`, described in `model/README.md`) at the model's defaults, with a constant 20 uA photocurrent. BIAS_OK and BIAS_SETTLED are therefore the model's bgood and bsettled, and the bench moves the bias only through IREF (10 uA, or 0 for a late or lost bias). For the cases of the settled flag it forces bsettled over the model's own, always to the level that the model holds or with PD high, so that the flag moves only where a case moves it. The bench models the synchroniser, the settled flop and the counting of the timing table with bgood as BIAS_OK, and it checks every output at every rising clock edge and at every change of PD and bgood. An output must move exactly when the plan of the bench moves it, within 1 ns of the event that causes it, and not move otherwise. Each edge is also timed against its reference, with a lower and an upper bound (the forced window 3 to 4 cycles after bgood rises, plus one cycle for every edge that waited for the flag, and then 1 to 2 cycles after bsettled rose, the wake at most 25 us after PD's release when no edge waited, each periodic window 2 cycles, each period 256 cycles, and the return to reset 2 to 3 cycles after bgood falls).

SETTLE_PHASE is checked against a reference flop of the bench's own, half a nanosecond after every rising edge and every change of PD: it must have toggled if READY is still low, be low with READY or PD high, and change nowhere else. The bench also requires toggles after a bias loss has dropped READY, which the cases of a lost IREF give.

Two further checks need the model. At every rising edge where SAMPLE falls with bgood high, OUT must be within 10 uV of VREF plus the TIA's offset. At every rising edge with READY and bgood high, OUT must be within 5 mV of VREF. With READY high the largest error is the offset itself (3.46 mV), which OUT shows during every periodic window.

The model resets bgood in power-down and raises it 0.5 us after the release at the earliest, so PD's release never meets an edge of the synchroniser with the bias already good. With IREF early, both PD phases therefore give the same wake, and the shortest forced window comes from a separate case with bgood placed just before an edge. bgood moves only at the model's 20 ns steps, which no clock edge meets (the edges lie at least 0.625 ns off that grid). It rises once the model's delay has passed from the first step that sees IREF above the trip with PD low. The model compares that delay in seconds, so it takes 25 or 26 steps depending on the absolute time. To place bgood just before or just after an edge, the bench repeats the model's arithmetic, takes the first edge with a reachable step less than 2 ns from it on the wanted side, and releases PD or raises IREF half a step ahead of the step that starts the count. It then checks that bgood rose at the planned step. Every other change of PD or IREF is kept at least 1 ns away from a step and from a rising edge.

The cases are PD released just after and just before an edge with IREF early, bgood just before an edge with IREF early, IREF 40 us late, IREF late with bgood 3.01 us after PD's release and just after an edge, IREF lost for 20 us inside a hold and for 10 us inside a window, PD raised inside a hold, a periodic window and the forced window, and a PD pulse between two edges. For the settled flag they are bsettled rising 30 us after bgood, just before an edge and just after an edge, bsettled never rising for 300 cycles (READY must stay low and the counter must not wrap), and bsettled toggling after READY, low through two periodic windows. The longest run holds four whole autozero periods after wake. The bench prints the forced window and the wake of each case:

| Case | Forced window after bgood | Wake from PD's release |
|---|---|---|
| IREF early, PD released just after an edge | 15.10 us | 19.53 us |
| IREF early, PD released just before an edge | 15.10 us | 19.53 us |
| IREF early, bgood just before an edge | 11.72 us | 16.14 us (15.63 us after bgood) |
| IREF 40 us after the release | 13.20 us | 57.62 us (17.10 us after bgood) |
| IREF late, bgood 3.01 us after the release and just after an edge | 15.62 us | 22.54 us |
| bsettled 30 us after bgood | 33.66 us (4.18 us after bsettled) | 38.09 us |
| bsettled just before an edge | 29.76 us (3.91 us after bsettled) | 34.18 us |
| bsettled just after an edge | 29.75 us (7.81 us after bsettled) | 34.18 us |
| bsettled toggling after READY | 13.16 us | 17.58 us |

The reset test (`tb_reset.sv`) holds PD high from time zero, set in its declaration so that it has no edge, and runs two copies of pf_seq, one with its clock running and one with its clock held low for 20 cycles. It samples every output of both copies (SAMPLE, EMIT, READY and SETTLE_PHASE) every 5 ns while PD is high and for 10 cycles after its release, and after every clock edge, and counts each unknown (x or z) value in `unknown_outputs`. The clock of the second copy starts before PD falls, as the gating section requires.

## Co-simulation model

`benches/cosim/pf_seq_cosim.spice` holds the subcircuit `pf_seq_a`, which runs the RTL in Icarus through the XSPICE `d_cosim` model (`ivlng`). We build it from the project root with:

```
benches/cosim/build.sh
```

The script compiles `build/rtl/pf_seq.vvp` and writes the model card `build/rtl/pf_seq_vvp.spice`, which holds the absolute path of the vvp file. The subcircuit includes that card relative to its own folder, so it works from any working directory, in a plain ngspice run as well as under signoff. Run the script again after editing the RTL or moving the work tree.

A bench instantiates the model like this:

```
.include $ROOT/benches/cosim/pf_seq_cosim.spice
xseq vdd 0 clk pd bias_ok bias_settled sample emit ready settle_phase pf_seq_a
```

Signoff replaces `$ROOT` with the project root. A plain ngspice run needs ROOT in the environment (ngspice expands it in `.include` paths) or a path relative to the deck. The model expects a `.param vdd` in the bench.

| Pin | Model |
|---|---|
| clk, pd, bias_ok, bias_settled | adc_bridge with its threshold at vdd/2 against vss, 1 ns delay |
| sample, emit, ready, settle_phase | dac_bridge from vss to {vdd} with 1 ns edges, behind 1 kOhm |
| vdd | Not connected inside the model, and no supply current is modelled |

The d_cosim output delay is 1 ns, so the outputs cross vdd/2 about 3.5 ns after the clock does. `benches/cosim/seq_check.sp` is a short deck that measures the wake time (`ready_us`) and the autozero period (`sample_period_us`) over 1.1 ms, with its bias-good source on both bias inputs.

The model has a few limits that a bench must respect:

- Only one `pf_seq_a` can be placed in a deck. A second d_cosim instance of Icarus crashes ngspice.
- Only one analysis can be run in each ngspice process. After `reset` or a second `tran`, Icarus does not start again and the outputs stay low.
- At the operating point and for the first few nanoseconds, SAMPLE reads low, because d_cosim starts every output at 0 until Icarus has applied PD.
- ngspice lowers the case of the vvp path, so a plain run fails for a project root with capitals. Signoff avoids this by linking the file into its run folder.
- A missing vvp file is only a warning in ngspice, and the run can then hang. Plain runs should be started under `timeout`, and signoff checks for the file before it starts.
- The RTL must keep its `timescale` line. Without it Icarus counts in seconds, the co-simulation never advances, and the outputs stay low without any error.
