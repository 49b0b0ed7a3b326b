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
                    inn -[U2, ref VREF]---------------+
 pf_bias: IREF -> OTA bias, VREF, bgood     pf_swdrv: SAMPLE, PD -> T1, T2
 pf_seq (SystemVerilog): CLK, PD -> SAMPLE, EMIT, READY
```

The held current rises with A (Is = 22 uA + (A - VREF)/(R_D + 2/gm), less a
3.5 uA floor sink), because U1 is an inverting integrator at Y. The design
notes in `doc/design_notes.rst` explain this and the other choices that
differ from a first reading of the plan.

## Blocks

| Block | File | Contents |
|---|---|---|
| pf_bias | `cells/pf_bias.spice` | IREF diode, 5 uA per OTA, VREF (10 uA into 50 kOhm of res_high_po, 5 pF MIM), bgood, power-down switches |
| pf_tia | `cells/pf_tia.spice` | U2 symmetric OTA (lvt pair, B = 3), R_f 96.5 kOhm, C_f 2 pF, OUT clamp |
| pf_mem | `cells/pf_mem.spice` | U1 integrator OTA, T1, C_SH 20 pF with R_S 10 kOhm, C_Y 3 pF, U3 degenerated lvt pair, floor sink, clamps of A and P |
| pf_tg | `cells/pf_tg.spice` | T2, 4/0.5 NMOS with a 2/0.5 PMOS half |
| pf_swdrv | `cells/pf_swdrv.spice` | break-before-make driver of T1 and T2 |
| photofront | `cells/photofront.spice` | analog top, connections only |
| pf_seq | `rtl/pf_seq.sv` | wake and autozero sequencer (see `rtl/README.md`) |

Sizes come from the gm/ID tables in `sizing/` (see `sizing/README.md`).

## Results

Every figure below comes from one run of `signoff run
signoff/photofront.toml` (its `spec/values.csv`, 2026-12-23) on the
schematic netlists, with junction areas and estimated wire loads, at the
locked corners tt (1.8 V, 27 C), ss (1.62 V, -40 C, res and cap high) and
ff (1.98 V, 85 C, res and cap low). No block is drawn yet, so no figure comes
from an extracted layout, and the real-number model is not built yet.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| tone amplitude at 4 kHz (mV) | 14 to 26 | 18.2 | 20.4 | 15.7 |
| DC residual over the first hold (mV) | at most 25 | 1.5 | 1.7 | 4.6 |
| transimpedance at 4 kHz (kOhm) | 70 to 130 | 90.9 | 102.3 | 78.4 |
| TIA phase margin (deg) | at least 55 | 83.4 | 83.9 | 82.9 |
| memory loop phase margin, sampling (deg) | at least 50 | 90.8 | 93.7 | 85.9 |
| memory hold loop phase margin (deg) | at least 50 | 76.2 | 76.9 | 75.7 |
| settling to 1/1000 (us) | at most 4, ss | | 3.51 | |
| wake to READY (us) | at most 25 | 19.5 | 19.5 | 19.5 |
| active current (uA) | at most 250, tt | 153.5 | | |
| power-down current (uA) | at most 1 | 0.003 | 0.0001 | 0.51 |
| mismatch yield, 20 samples | at least 0.95, ss | | 1.0 | |
| input noise at 4 kHz (pA/rtHz), stretch | at most 5 | 40.5 | 40.4 | 41.1 |

The project's own rows hold the plan's levels on the same runs: least
headroom of tails and mirrors 120 mV (ff), A at zero held current 0.159 V
(ff), settling after a light step inside the hold 3.51 us (ss), and the
photodiode node between -0.066 V and 0.544 V through wake and hold.

The noise stretch row is not met. The `noise` bench prints the figure and each
block's share: U1 gives 41% (mostly its NMOS mirrors), U3 with its bias
diode 40% and the reference mirrors 18%. Rows not built yet (the model's agreement, the sequencer's bench and flow) and the
parts still to come are listed in `signoff/pending`, which CI prints.

## Commands

The main job runs the whole circuit with the co-simulated sequencer at the
typical corner and prints its figures:

```
make frontend
```

The tests run the unit tests and then the whole sign-off, and print the
pending list:

```
make test
```

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Yosys,
python3 with numpy and pytest, the SKY130 PDK in `$PDK_ROOT`, and `signoff`,
the project's sign-off command. Only a last line of SIGNOFF PASS from
`signoff run` is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list.
