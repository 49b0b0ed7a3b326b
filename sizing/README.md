# Sizing tables

We size the analog blocks from gm/ID tables of the three 1.8 V core devices (sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8 and sky130_fd_pr__pfet_01v8_lvt). `gmid.py` builds them in ngspice from the kit's continuous models, with the model header of the sign-off decks less the includes that these devices do not use. Every device is 5 um wide and is swept in VGS from 0 to 1.8 V in 20 mV steps, with |VDS| at 0.6 V and source and bulk at the rail. The tables cover lengths of 0.15, 0.5, 1 and 2 um. The lvt PMOS starts at 0.35 um because that is its minimum length in the kit.

The corners are the locked ones of `signoff/photofront.limits.toml`, with the FET models of each corner at its temperature.

| Corner | FET models | Temperature |
| --- | --- | --- |
| tt | tt | 27 C |
| ss | ss | -40 C |
| ff | ff | 85 C |

Resistor and capacitor parameters stay nominal, as they do not touch these devices. There is one file per device and corner in `tables/`, for example `tables/pfet_01v8_lvt_ss.csv`.

## Columns

| Column | Meaning |
| --- | --- |
| length_um | drawn channel length (um) |
| vgs_v | gate-source voltage at the terminals (V) |
| id_a | drain current of the 5 um device (A) |
| gm_over_id | gm/ID (1/V) |
| id_over_w_a_per_um | drain current per um of drawn width (A/um) |
| ft_hz | gm / (2 pi Cgg) (Hz) |
| gm_over_gds | intrinsic gain at VDS 0.6 V |
| vdsat_v | VDSAT reported by BSIM4 (V) |

PMOS voltages and currents are stored as magnitudes, so vgs_v is VSG for those tables. The Cgg used for fT includes the gate overlap capacitances, because the cgg that ngspice reports for BSIM4 is the intrinsic part only. Junction capacitance is not included.

## Looking up an operating point

`lookup.py` interpolates the tables at a target gm/ID and gives ID/W, VGS, fT, gm/gds and VDSAT. It can be imported (`lookup.lookup(device, corner, length_um, gm_over_id)`) or run from the command line. With `--current` it also prints the width for a given drain current.

```
$ python3 sizing/lookup.py nfet_01v8 tt 0.5 --gmid 10 15 --current 20e-6
nfet_01v8 tt L=0.5 um
 gm/ID  ID/W uA/um  VGS V   fT MHz  gm/gds  VDSAT V     W um
  10.0       8.682  0.800     4331    79.2    0.159      2.3
  15.0       2.928  0.712     2310   105.4    0.105     6.83
```

Only the tabulated lengths can be looked up. Note that gm/ID of the regular pfet_01v8 is not monotonic in VGS. It has a hump in moderate inversion (around 17 to 22 1/V, depending on corner and length), so the same gm/ID can be reached at up to three bias points. The lookup returns the one at the highest VGS and says so when there are others. Because the curve is flat there, a small change in gm/ID moves ID/W a lot, and we prefer to bias that device outside the hump.

## Regenerating

The tables are generated files and should not be edited by hand. From the top of the work tree, run

```
python3 sizing/gmid.py
```

It reads the kit from `$PDK_ROOT/sky130A` (default `/opt/pdk`) and needs ngspice and numpy. The decks, ngspice logs and raw data go to `build/sizing/`. A single corner can be rebuilt with `--corners ss`. The whole run takes a few seconds.

## Feedback resistor

The transimpedance resistor R_f is checked over the corners by `tests/test_feedback_resistor.py`, which evaluates the kit's resistor models directly. This is needed because ngspice loses the temperature coefficient of the res_xhigh_po body.
