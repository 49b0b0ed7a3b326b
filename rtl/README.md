# pf_seq sequencer

The sequencer wakes the front end from power-down and then runs the periodic autozero. It is a small synchronous block with one clock (256 kHz, 3.90625 us period) and is placed as sky130hd standard cells through the stock OpenROAD flow.

PD is an asynchronous active-high reset of every flop. While PD is high, SAMPLE is high and EMIT and READY are low. When PD falls, a two-flop synchroniser releases the rest of the logic on the second rising clock edge, and from then on an 8-bit counter runs freely and wraps every 256 cycles. SAMPLE, EMIT and READY are each driven straight from a flop, so the analog switch drivers never see a decode glitch.

The other flops are also reset by PD itself rather than by the synchroniser. Their D inputs equal their reset values until the synchroniser output rises, so a PD release close to a clock edge can only disturb the first synchroniser flop.

## Ports

| Port | Direction | Description |
|---|---|---|
| clk | input | 256 kHz clock from the bench |
| pd | input | Power-down, asynchronous, active high |
| sample | output | High during each autozero window, forced after wake and then periodic |
| emit | output | Gates the emitter, low from one cycle before each window to one cycle after it |
| ready | output | High once OUT has settled after wake, low only in power-down |

## Timing

Edges are counted as rising clock edges after PD falls. The counter value is the one held after that edge.

| Event | Edge | Counter |
|---|---|---|
| Synchroniser first stage set | 1 | 0 |
| Synchroniser releases the counter | 2 | 0 |
| SAMPLE falls (end of the forced window) | 4 | 2 |
| READY and EMIT rise | 5 | 3 |
| EMIT falls | 257 | 255 |
| SAMPLE rises | 258 | 0 |
| SAMPLE falls | 260 | 2 |
| EMIT rises | 261 | 3 |

The last four rows repeat every 256 cycles (1 ms). In each period SAMPLE is high for 2 cycles (7.8 us) and EMIT is low for 4 cycles and high for 252. READY stays high through the periodic windows.

The wake time depends on where PD falls in the clock period. A release just after an edge gives the worst case of 5 cycles (19.53 us, against the 25 us limit), and a release just before an edge gives 4 cycles (15.63 us). The forced window is at least 3 cycles (11.72 us), longer than a periodic one at every clock phase.

## Checks

The RTL must synthesise with Yosys and compile with Icarus:

```
yosys -p "read_slang rtl/pf_seq.sv; synth -top pf_seq"
iverilog -g2012 -o build/rtl/pf_seq.vvp rtl/pf_seq.sv
```

Note that Icarus shows X on every output until the first rising edge of PD or of the clock with PD high, so a testbench should start with PD low and raise it.

## Co-simulation model

`benches/cosim/pf_seq_cosim.spice` holds the subcircuit `pf_seq_a`, which runs the RTL in Icarus through the XSPICE `d_cosim` model (`ivlng`). We build it from the project root with:

```
benches/cosim/build.sh
```

The script compiles `build/rtl/pf_seq.vvp` and writes the model card `build/rtl/pf_seq_vvp.spice`, which holds the absolute path of the vvp file. The subcircuit includes that card relative to its own folder, so it works from any working directory, in a plain ngspice run as well as under signoff. Run the script again after editing the RTL or moving the work tree.

A bench instantiates the model like this:

```
.include $ROOT/benches/cosim/pf_seq_cosim.spice
xseq vdd 0 clk pd sample emit ready pf_seq_a
```

Signoff replaces `$ROOT` with the project root. A plain ngspice run needs ROOT in the environment (ngspice expands it in `.include` paths) or a path relative to the deck. The model expects a `.param vdd` in the bench.

| Pin | Model |
|---|---|
| clk, pd | adc_bridge with its threshold at vdd/2 against vss, 1 ns delay |
| sample, emit, ready | dac_bridge from vss to {vdd} with 1 ns edges, behind 1 kOhm |
| vdd | Not connected inside the model, and no supply current is modelled |

The d_cosim output delay is 1 ns, so the outputs cross vdd/2 about 3.5 ns after the clock does. `benches/cosim/seq_check.sp` is a short deck that measures the wake time (`ready_us`) and the autozero period (`sample_period_us`) over 1.1 ms.

The model has a few limits that a bench must respect:

- Only one `pf_seq_a` can be placed in a deck. A second d_cosim instance of Icarus crashes ngspice.
- Only one analysis can be run in each ngspice process. After `reset` or a second `tran`, Icarus does not start again and the outputs stay low.
- At the operating point and for the first few nanoseconds, SAMPLE reads low, because d_cosim starts every output at 0 until Icarus has applied PD.
- ngspice lowers the case of the vvp path, so a plain run fails for a project root with capitals. Signoff avoids this by linking the file into its run folder.
- A missing vvp file is only a warning in ngspice, and the run can then hang. Plain runs should be started under `timeout`, and signoff checks for the file before it starts.
- The RTL must keep its `timescale` line. Without it Icarus counts in seconds, the co-simulation never advances, and the outputs stay low without any error.
