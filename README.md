# photofront

photofront is a SKY130 hard macro for an on-chip photodiode. It converts the
photocurrent into a voltage at 100 kOhm while an autozeroed current memory
removes up to 20 uA of ambient DC light, so a small modulated signal near
4 kHz can be amplified without saturating the stage. Once every millisecond
the sequencer darkens the emitter, takes the photodiode off the
transimpedance stage and lets the memory loop sample the photocurrent for
7.8 us. For the rest of the millisecond the memory sources the held current
into the photodiode node. The macro powers down to under 1 uA and wakes to a
cancelled state, and READY tells the user when.

The technique follows the autozero photodiode amplifier of Arnaud and
Silveira ("Integrated photodiode amplifier with DC rejection by means of the
autozero technique", sections 2 and 3), redone for 1.8 V SKY130.

```
                 +------------------- pf_mem ----------------------+
 photodiode P    |  sense --T1-- Y --+--[U1, ref VREF]---+-- A      |
 (20 pF) --------+            (C_Y)  +---R_S---C_SH------+          |
   |             |  iout <--[U3 Gm]<-- held --T3-- A  (C_H, C_HB)  |
   |             +----------------------------------- y (bench) ---+
   +--T2 (pf_tg)-- sum --+--R_f (xhigh_po + high_po)--+-- OUT
                         +--C_f-----------------------+
                         +--overload clamps-----------+
                    inn -[U2, ref VREF]---------------+
 pf_bias: IREF -> OTA bias, VREF, bgood     pf_swdrv: SAMPLE, PD -> T1, T2
 pf_bset: IREF, settle_phase -> bsettled
 pf_seq (SystemVerilog): CLK, PD, BIAS_OK (bgood), BIAS_SETTLED (bsettled)
                         -> SAMPLE, EMIT, READY, SETTLE_PHASE
```

The held current rises with A, because U1 is an inverting integrator at Y.
U3 is a symmetric-OTA linear transconductor referenced to VREF, balanced
near A = VREF, with Is = 2 (I_VREF - I_A) and a Gm of 79 to 106 uS. While
sampling, T3 passes A to U3's input `held` and T4 passes VREF to its other
input `heldb`. Both open with T1 at the end of the window, so in hold U3's
inputs stay on the 1 pF capacitors C_H and C_HB, whose bottom plates are on
VREF, and neither U1's noise nor its supply ripple reaches the held current. The design
notes in `doc/design_notes.rst` explain this and the other choices that
differ from a first reading of the plan, and `doc/design_review.rst` keeps
the review findings with the run that covers each.

## Blocks

| Block | File | Contents |
|---|---|---|
| pf_bias | `cells/pf_bias.spice` | IREF diode, 5 uA per OTA, VREF (10 uA into 50 kOhm of res_high_po, 5 pF MIM), VREF's source at L 8 on its own diode, bias-good detector (IREF times 94 kOhm of res_generic_nd against the threshold step between a regular and an lvt NMOS, 64 to 90% of IREF at every combination of the ranges, 3 to 5 points of hysteresis), power-down switches |
| pf_tia | `cells/pf_tia.spice` | U2 symmetric OTA (lvt pair, B = 3), R_f 104 kOhm (half res_xhigh_po, half res_high_po), C_f 2 pF, overload clamps across R_f, OUT clamp |
| pf_mem | `cells/pf_mem.spice`, drawn by `layout/pf_mem.py` | U1 integrator OTA, T1, C_SH 20 pF with R_S 12 kOhm, C_Y 1 pF on VREF, T3 and T4 with C_H and C_HB (1 pF each, on VREF), U3 symmetric OTA (lvt pair in its own well on the tail, res_high_po degeneration of the pair, loads, mirrors and outputs, B = 2), clamps of A and P |
| pf_tg | `cells/pf_tg.spice` | T2, 4/0.5 NMOS with a 2/0.5 PMOS half |
| pf_bset | `cells/pf_bset.spice` | bias-settled flag: half of IREF through a high_po string, compared with its own value one clock period earlier on two MIM plates that take turns (settle_phase from pf_seq), a 1% tap as the threshold (0.26%/us) |
| pf_swdrv | `cells/pf_swdrv.spice` | break-before-make driver of T1 and T2 |
| photofront | `cells/photofront.spice` | analog top, connections only |
| pf_seq | `rtl/pf_seq.sv` | wake and autozero sequencer with the bias-good and bias-settled inputs and the settle_phase output (see `rtl/README.md`), placed and routed by `flow/run.sh` (see `flow/README.md`) |
| model | `model/photofront.sv` | real-number model of the front end around pf_seq, for Icarus (see `model/README.md`) |

Sizes come from the gm/ID tables in `sizing/` (see `sizing/README.md`).

## Layout of the core

pf_mem is drawn by `layout/pf_mem.py` with gdstk, which writes
`build/gds/pf_mem.gds` at build time (no GDS is committed). The U1 and U3
pairs are common-centroid arrays with end dummies on rails, U3's pair sits in
its own n-well tied to its tail, U1's mirrors are common-centroid beside its
pair, C_SH is a column of four 50 x 50 um plates with their top plates on Y,
and C_Y, C_H and C_HB share a VREF bottom plate beside it. s1 and s1b each
run between two vss tracks, and a met5 plate covers the devices against
light, with no met5 over a MIM plate. `signoff run signoff/pf_mem.toml`
passes DRC (KLayout and Magic), LVS and the settling row on the extracted
core. `signoff extract` gives an area of 41,101 um2 and 2,616 fF of wiring
capacitance (84 fF on Y, 36 fF on each of held and heldb).
`layout/plot.py` draws `doc/pf_mem_layout.png`.

![pf_mem layout](doc/pf_mem_layout.png)

## Results

The datasheet, `doc/datasheet.md`, gives the pins, the operating conditions,
the timing of wake and autozero, every row at tt, ss and ff with the
schematic and the extracted figure side by side, the model against the
transistors, the autozero transfer and the layouts. The main figures, with
pf_mem drawn and extracted, from the runs that the datasheet names:

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| tone amplitude at 4 kHz (mV) | 14 to 26 | 19.7 | 24.3 | 16.1 |
| DC residual over the first hold (mV) | at most 25 | 4.40 | 1.42 | 10.0 |
| transimpedance at 4 kHz (kOhm) | 70 to 130 | 98.9 | 121.8 | 80.3 |
| TIA phase margin (deg) | at least 55 | 68.2 | 69.3 | 69.1 |
| memory loop phase margin, sampling (deg) | at least 50 | 72.4 | 68.8 | 75.4 |
| memory loop phase margin, 30 pF photodiode (deg) | at least 50 | 64.2 | 61.8 | 65.8 |
| settling to 1/1000, both directions (us) | at most 4, ss | | 2.35 | |
| wake to READY, worst clock phase, IREF with a 1 us edge (us) | at most 25 | 22.2 | 22.2 | 22.1 |
| wake with IREF at 9.5 uA with a 1 us edge (us) | at most 25 | 22.3 | 22.3 | 22.3 |
| first hold after a 200 us IREF ramp (mV) | at most 25 | 4.40 | 1.42 | 10.1 |
| active current (uA) | at most 250, tt | 183.8 | | |
| power-down current (uA) | at most 1 | 0.003 | 0.0005 | 0.47 |
| mismatch yield, 20 samples | at least 0.95, ss | | 1.0 | |
| model against transistors, Zt at 4 kHz (%) | at most 5 | 0.0004 | 0.0008 | 0.014 |
| input noise at 4 kHz (pA/rtHz), stretch | at most 5 | 11.6 | 11.4 | 15.7 |
| supply ripple, 10 mV at 4 kHz on vdd (nA) | at most 10 | 11.2 | 16.0 | 13.3 |

The macro wakes at all 36 combinations of process, passives, temperature
and supply with IREF at 10 and at 9.5 uA, where bgood trips at 63.9 to 89.9%
of IREF (`doc/crossings.rst`).
The sequencer's self-checking bench and reset test find no failure and no
unknown output, and the routed pf_seq has 4.2 ns of setup and 0.16 ns of hold
slack at the slow and fast corners with a 5% derate, with no violation. The
noise stretch row and the supply row are not met. What is still open, including the misses found
at the crossings of the ranges, is listed in `signoff/pending`, which CI
prints.

## Commands

The main job runs the whole circuit with the co-simulated sequencer at the
typical corner and prints its figures:

```
make frontend
```

The tests build the sequencer and the drawn core, run the unit tests, sign
off every configuration in `signoff/` whole (`photofront.toml` and
`pf_mem.toml`), and print the pending list:

```
make test
```

The crossings of the ranges (each block's short bench and the supply bench at
seven crossing corners, the whole-circuit wake at all 36 combinations of
process, passives, temperature and supply with IREF at 10 and 9.5 uA and with
a 200 us ramp, and bgood's trips at every combination) and the mismatch runs
of 100 seeds at ss and 40 at ff take about half an hour on 8 cores (153
CPU-minutes), so they stay outside CI and write `doc/crossings.rst`:

```
make crossings
```

The real-number model runs the wake and first hold with its typical
parameters (`make model`), and its autozero transfer from 50 Hz to 10 kHz is
compared with the theory outside CI (`make transfer`, about a minute). The
datasheet's plots are drawn by the scripts in `doc/plots/` from the records
and `spec/values.csv` files that the datasheet names.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Yosys,
python3 with numpy, pytest and gdstk, Magic, Netgen and KLayout (for the
drawn core's DRC and LVS), OpenROAD with OpenROAD-flow-scripts in
`$FLOW_HOME` (for pf_seq), the SKY130 PDK in `$PDK_ROOT`, and `signoff`,
the project's sign-off command. The plot scripts also need matplotlib, which
CI does not run. Only a last line of SIGNOFF PASS from
`signoff run` is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list.
