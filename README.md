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
   |             |  iout <-------------[U3 Gm, ref VREF]<-- A      |
   |             +----------------------------------- y (bench) ---+
   +--T2 (pf_tg)-- sum --+--R_f (xhigh_po + high_po)--+-- OUT
                         +--C_f-----------------------+
                         +--overload clamps-----------+
                    inn -[U2, ref VREF]---------------+
 pf_bias: IREF -> OTA bias, VREF, bgood     pf_swdrv: SAMPLE, PD -> T1, T2
 pf_seq (SystemVerilog): CLK, PD -> SAMPLE, EMIT, READY
```

The held current rises with A, because U1 is an inverting integrator at Y.
U3 is a symmetric-OTA linear transconductor referenced to VREF, balanced
near A = VREF, with Is = 2 (I_VREF - I_A) and a Gm near 100 uS. The design
notes in `doc/design_notes.rst` explain this and the other choices that
differ from a first reading of the plan, and `doc/design_review.rst` keeps
the review findings with the run that covers each.

## Blocks

| Block | File | Contents |
|---|---|---|
| pf_bias | `cells/pf_bias.spice` | IREF diode, 5 uA per OTA, VREF (10 uA into 50 kOhm of res_high_po, 5 pF MIM), bias-good detector at 76 to 82% of IREF, power-down switches |
| pf_tia | `cells/pf_tia.spice` | U2 symmetric OTA (lvt pair, B = 3), R_f 104 kOhm (half res_xhigh_po, half res_high_po), C_f 2 pF, overload clamps across R_f, OUT clamp |
| pf_mem | `cells/pf_mem.spice`, drawn by `layout/pf_mem.py` | U1 integrator OTA, T1, C_SH 20 pF with R_S 7.1 kOhm, C_Y 3 pF, U3 symmetric OTA (lvt pair with res_high_po degeneration, B = 2), clamps of A and P |
| pf_tg | `cells/pf_tg.spice` | T2, 4/0.5 NMOS with a 2/0.5 PMOS half |
| pf_swdrv | `cells/pf_swdrv.spice` | break-before-make driver of T1 and T2 |
| photofront | `cells/photofront.spice` | analog top, connections only |
| pf_seq | `rtl/pf_seq.sv` | wake and autozero sequencer (see `rtl/README.md`) |

Sizes come from the gm/ID tables in `sizing/` (see `sizing/README.md`).

## Layout of the core

pf_mem is drawn by `layout/pf_mem.py` with gdstk, which writes
`build/gds/pf_mem.gds` at build time (no GDS is committed). The U1 and U3
pairs are common-centroid arrays with end dummies, the mirrors are
interdigitated, C_SH is four 50 x 50 um plates with their top plates on Y,
and T1's gate lines run behind a grounded shield. `signoff run
signoff/pf_mem.toml` passes DRC (KLayout and Magic), LVS and the settling row
on the extracted core. `signoff extract` gives an area of 32,145 um2 and
1,496 fF of wiring capacitance (678 fF of it the n-well junction from vdd to
vss, 87 fF on Y). `layout/plot.py` draws `doc/pf_mem_layout.png`.

![pf_mem layout](doc/pf_mem_layout.png)

## Results

The figures below come from the clean-clone run of `.ci/run` on 2026-12-23
at commit b79aa14 (`signoff run signoff/photofront.toml`, its `spec/values.csv`) at the locked
corners tt (1.8 V, 27 C), ss (1.62 V, -40 C, res and cap high) and ff
(1.98 V, 85 C, res and cap low). pf_mem is simulated there as drawn and
extracted (C only), and the other blocks as schematics with junction areas
and estimated wire loads, so signoff labels each row "schematic". The
transimpedance and tone carry the kit's tempco of res_xhigh_po, which
ngspice drops. The real-number model is not built yet.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| tone amplitude at 4 kHz (mV) | 14 to 26 | 19.7 | 24.3 | 15.9 |
| DC residual over the first hold (mV) | at most 25 | 0.85 | 2.14 | 3.43 |
| transimpedance at 4 kHz (kOhm) | 70 to 130 | 98.5 | 121.4 | 80.0 |
| TIA phase margin (deg) | at least 55 | 83.8 | 84.2 | 83.2 |
| memory loop phase margin, sampling (deg) | at least 50 | 69.0 | 75.8 | 59.9 |
| memory hold loop phase margin (deg) | at least 50 | 72.7 | 73.9 | 72.1 |
| settling to 1/1000, both directions (us) | at most 4, ss | | 1.26 | |
| wake to READY (us) | at most 25 | 19.5 | 19.5 | 19.5 |
| active current (uA) | at most 250, tt | 171.4 | | |
| power-down current (uA) | at most 1 | 0.003 | 0.0005 | 0.51 |
| mismatch yield, 20 samples | at least 0.95, ss | | 1.0 | |
| input noise at 4 kHz (pA/rtHz), stretch | at most 5 | 48.4 | 45.3 | 51.5 |

Rows 1, 4 and 7 of the specification are judged on the extracted core. The
same benches with every block as a schematic (`signoff sim
signoff/photofront.toml frontend settle inject --schematic`, same commit)
give these figures beside them:

| Row | Limit | Corner | Schematic | Extracted pf_mem |
|---|---|---|---|---|
| DC residual over the first hold (mV) | at most 25 | tt | 0.90 | 0.85 |
| | | ss | 2.13 | 2.14 |
| | | ff | 3.57 | 3.43 |
| settling to 1/1000, both directions (us) | at most 4 | ss | 1.21 | 1.26 |
| mismatch yield, 20 samples | at least 0.95 | ss | 1.0 | 1.0 |

`signoff run signoff/pf_mem.toml` gives 1.26 us of settling at ss on the
extracted core alone, and `make crossings` found a yield of 1.0 over 100
fixed seeds of `inject` at ss (`doc/crossings.rst`).

The project's own rows hold the plan's levels on the same run. The worst of
each over the three corners is: headroom of tails and mirrors 264 mV (ss),
U3's Gm at 20 uA 84.5 uS (ss), its range 32.8 uA (ss) and its tail margin
135 mV (ss), settling after a light step inside the hold 1.56 us (ff), the
residual through a pattern of five light levels 3.17 mV (ff), droop over the
hold 0.30 mV (tt), P within 243 mV of VREF when a light step overloads the
TIA (ss), bias-good at 75.6% of IREF (ss) and under 92.8% at both ends of the
temperature range, and 0.12 nA through the overload clamps (ff).

The noise stretch row is not met. The `noise` bench prints the figure and each
block's share: U1 gives 72% (mostly its NMOS mirrors, whose noise reaches the
held current through U3's Gm), U3 25% and the reference mirrors 2%. Rows not
built yet (the model's agreement, the sequencer's bench and flow), the parts
still to come and the misses found at the crossings are listed in
`signoff/pending`, which CI prints.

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

The crossings of the ranges and the 100-seed mismatch run take about half
an hour, so they stay outside CI and write `doc/crossings.rst`:

```
make crossings
```

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Yosys,
python3 with numpy, pytest and gdstk, Magic, Netgen and KLayout (for the
drawn core's DRC and LVS), the SKY130 PDK in `$PDK_ROOT`, and `signoff`,
the project's sign-off command. Only a last line of SIGNOFF PASS from
`signoff run` is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list.
