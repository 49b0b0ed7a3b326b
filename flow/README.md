# pf_seq on sky130hd

The sequencer (`rtl/pf_seq.sv`) is synthesised, placed and routed on sky130hd by the stock OpenROAD-flow-scripts flow in `$FLOW_HOME`. After routing we time the final database at the slow and the fast corner with a 5% derate and count the routing and antenna violations. The design has 61 standard cells after synthesis (15 flops) on a die of 48 x 48 um.

## Running the flow

```
flow/run.sh build/flow
```

The argument is the work folder. Without it the script uses `$SIGNOFF_DIR`, which is how signoff runs it as the command bench `flow`. Every file of the run is written there (the flow's logs, reports and results, one SPEF and one timing log for each corner), never into the repository or `$FLOW_HOME`. The script prints three figures and nothing else on stdout:

| Figure | Meaning |
|---|---|
| setup_slack_ns | worst setup or recovery slack of the slow and the fast corner |
| hold_slack_ns | worst hold slack of both corners |
| violations | detailed routing DRC count plus antenna pin violations after routing |

It exits non-zero, and prints no figure, if any step of the flow fails, if a report is missing, or if a count or a slack can't be read. The DRC report of the router is empty when routing is clean, so its count is checked against the last count in the route log, which must be present.

The image `doc/pf_seq_layout.png` is drawn from the routed GDS of a run:

```
klayout -zz -rd gds=build/flow/results/sky130hd/pf_seq/base/6_final.gds \
    -rd png=doc/pf_seq_layout.png -r flow/layout_png.py
```

## What the flow does

| File | Contents |
|---|---|
| `config.mk` | design, corners, floorplan and repair settings for ORFS |
| `pf_seq.sdc` | constraints, read by the flow and by the final timing |
| `post_cts.tcl` | timing repair after the clock tree |
| `timing.tcl` | final timing at one corner |
| `run.sh` | flow, final timing and figures |
| `layout_png.py` | image of the routed layout |

Yosys reads the RTL with its built-in slang frontend. The core is sized for 30% utilisation, and the flow repairs against both Liberty corners in one session. The stock repair after CTS is skipped (`SKIP_CTS_REPAIR_TIMING`) and `post_cts.tcl` does it instead, after reading the SDC again with `::clock_tree_built` set, so that the port delays count from the registers' mean clock arrival (`at_mean_arrival` from `/opt/signoff/sdc.tcl`). Hold is repaired to a margin of 0.1 ns, which covers the derate on the short flop-to-flop paths. The flow's own `make lvs` is not run.

The final timing opens `6_final.odb` once for each corner with only that corner's Liberty loaded. It extracts parasitics with the kit's OpenRCX rules (max at the slow corner, min at the fast one), reads the SDC with the tree built and sets the derate to 0.95 early and 1.05 late.

| Corner | Liberty | RC rules |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_n40C_1v60 | rules.openrcx.sky130A.max.calibre |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | rules.openrcx.sky130A.min.calibre |

At 1.60 V the ss view is slower cold than hot. On one routed database it gave 0.29 ns less setup slack than ss_100C_1v60, and it matches the specification's slow corner (-40 C, 1.62 V). The ff view at -40 C gave 14 ps less hold slack than ff_100C_1v95, so it is the safe choice for the specification's fast corner at 85 C.

## Constraints

| Item | Value |
|---|---|
| clk | 3906.25 ns (256 kHz) |
| Clock uncertainty | 0.2 ns setup, 0.05 ns hold |
| Driver of every input | sky130_fd_sc_hd__buf_4 |
| Load of every output | 5 fF |
| Derate | 0.95 early, 1.05 late, on cells and nets |
| pd, bias_ok, bias_settled | input delay 0 on the bare clock, hold cut, at most 5 ns to every flop |
| sample, emit, ready, settle_phase | output delay of the period less 20 ns (max) and 0 (min), against the mean clock arrival |

PD and BIAS_OK are asynchronous. PD is the reset of every flop, and BIAS_OK enters the first synchroniser flop, which can see it at any phase of the clock. No input delay relative to clk would be realistic for either, so we treat both as false paths for hold and removal. Their setup and recovery paths keep a bound instead of being cut: `set_max_delay -ignore_clock_latency 5` from both pins to every flop keeps the wires short and leaves no flop untimed. Recovery on the flops behind the synchroniser is harmless in any case, because their D inputs equal their reset values until the synchroniser output rises.

The outputs drive the level-sensitive switch drivers of the macro, and nothing samples them on the clock. We only require that each one settles within 20 ns of the clock edge, or of PD for the paths through the output gates, which is a small part of the 7.8 us window. The minimum output delay of 0 keeps a hold check on every output.

Note that the inputs are modelled as driven by a buf_4 of the chip. The 5 ns clock edges of the analog benches are beyond the Liberty's 1.5 ns maximum transition, so the product's clock must come from a standard cell.

## Results

Figures of `flow/run.sh build/flow` at the present RTL and constraints:

| Figure | Value | Limit |
|---|---|---|
| setup_slack_ns | 4.2042 | at least 0 |
| hold_slack_ns | 0.1608 | at least 0 |
| violations | 0 | at most 0 |

The setup figure is set by the 5 ns bound from PD to the SET_B pin of the SAMPLE flop at the slow corner. Flop-to-flop setup slack is about 3903 ns, and the outputs keep at least 17.9 ns of their 20 ns. The hold figure is the synchroniser's second flop at the fast corner. A run takes 60 to 65 s of wall time and 70 to 75 s of CPU time (user and system), almost all of it in the flow itself.
