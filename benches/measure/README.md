# Bench measurement scripts

These scripts run as the `post` step of a bench. Each reads what its deck wrote in the run folder and prints figures as `name = number`, which signoff judges against the rows. A script that cannot read its input prints the reason to stderr, prints no figures and exits with 2, which voids the run.

| Script | Bench | Reads | Prints |
|---|---|---|---|
| `tia.py` | tia | `run.log` | `zt_kohm`, `rf_true_kohm`, `rf_sim_kohm` |
| `frontend.py` | frontend, latebias | `frontend.dat` (`latebias.dat`), `run.log` | wake, residual, droop, tone, supply, P range, R_f |
| `wake.py` | wake | `wake.dat`, `run.log` | the frontend figures, bgood's edges, IREF's 95% time |
| `pattern.py` | pattern | `pattern.dat`, `run.log` | residual of each hold after a light step |
| `supply.py` | supply | `supply.dat`, `run.log` | 4 kHz input current for 10 mV on vdd |
| `noise.py` | noise | `run.log`, `noise_totals.txt` | input noise and each block's share |
| `feedback.py` | (module) | `cells/pf_tia.spice`, the PDK's resistor models | true R_f of a run |

## True R_f

ngspice makes the body of `res_xhigh_po` a behavioural resistor and keeps no tc1 or tc2 for it, so the simulated R_f is 116.7 kOhm at ss and 91.0 kOhm at ff where the kit's equations give 127.6 and 85.2 kOhm. The tia, frontend, pattern and supply decks hold a lone copy of each R_f segment (XRF1 and XRF2 of pf_tia, same geometry) at the run's temperature and print their values as `rf_xhigh_sim_ohm` and `rf_high_sim_ohm`.

`feedback.py` reads the geometry of XRF1 and XRF2 from `cells/pf_tia.spice` and evaluates the kit's subcircuits and model cards (`models_resistors.spice` with the `parameters_res_*` and `parameters_fet_*` files of `$PDK_ROOT`) twice: as the kit means them, and as ngspice simulates them, with no tempco on a resistor whose value reads a node voltage. Each lone copy must agree with the second within 0.5%, or the script fails, because the deck's copies then differ from the netlist or ngspice has started to keep the tempco. The true R_f is each lone copy scaled by the kit's true over simulated value for that segment.

The corner comes from the environment that signoff gives a post step. Every one of these must be set, or the script fails:

| Variable | Example | Use |
|---|---|---|
| `SIGNOFF_CORNER` | `ss` | name in messages |
| `SIGNOFF_PROCESS` | `ss` | `parameters_fet_ss.spice` |
| `SIGNOFF_RES` | `typ`, `high`, `low` | `parameters_res_nom`, `_high`, `_low` |
| `SIGNOFF_TEMP` | `-40` | temperature in C |

Figures that follow R_f are scaled by k = true R_f / simulated R_f. The tone scales whole. For the residual and droop we split OUT - VREF at the summing node into U2's input share (sum - VREF) and R_f's share (OUT - sum), and scale only the latter. A residual or droop is then the larger magnitude of the simulated and the corrected value, so the correction never lowers it (at ff, k is below one). The raw figures are printed beside the corrected ones with `_sim` in their names.

## frontend.py

```
python3 benches/measure/frontend.py frontend.dat --log run.log --vdd 1.8 --tone-hz 4000
```

The deck runs the whole circuit with the sequencer, releases PD just after a clock edge and drives 20 uA DC with the EMIT-gated 0.2 uA, 4 kHz tone. Every edge is taken where the signal crosses half of `--vdd`, with linear interpolation between rows.

The release is the first fall of PD. Wake is the first rise of READY after it, and the hold runs from wake to the next fall of EMIT (252 clock cycles, 984.4 us). We tile N = floor(hold x tone frequency) whole tone periods forward from wake and N backward from the fall of EMIT, so the two tilings cover the whole hold and the last period ends exactly where EMIT falls. At 4 kHz N is 3.

| Figure | Unit | Definition |
|---|---|---|
| `ready_us` | us | wake minus release |
| `hold_us` | us | wake to the fall of EMIT |
| `residual_mv` | mV | worst magnitude, over all 2N periods, of the mean of OUT - VREF in one period, R_f corrected |
| `residual_sim_mv` | mV | the same with the simulated R_f |
| `droop_mv` | mV | magnitude of the last period's mean less the first period's, R_f corrected |
| `droop_sim_mv` | mV | the same with the simulated R_f |
| `residual_periods` | | N |
| `tone_mv` | mV | peak amplitude of the tone-frequency component of OUT - VREF over the N forward periods, R_f corrected |
| `tone_sim_mv` | mV | the same with the simulated R_f |
| `iactive_ua` | uA | mean of `-i(vvdd)` over the N forward periods |
| `p_min_v`, `p_max_v` | V | lowest and highest `v(p)` in the whole record |
| `rf_true_kohm`, `rf_sim_kohm` | kOhm | R_f of the kit and of the simulation |

The record is treated as piecewise linear between rows. Means are trapezoidal, with the values at the period ends interpolated. The tone is |2/T ∫ x(t) exp(-j 2 pi f t) dt| over T = N/f, and each linear piece is integrated against the exponential in closed form, so a constant offset contributes nothing to `tone_mv`, while a droop that ramps at slope s adds 2s/(2 pi f) to it. Note that ngspice reports `i(vvdd)` negative while the supply delivers current.

## pattern.py

```
python3 benches/measure/pattern.py pattern.dat --log run.log --vdd 1.8 --holds 5
```

The deck runs the whole circuit as the frontend deck does, with the light at 20 uA through wake and then stepping to 5, 15, 0 and 10 uA. Each step ends 0.4 us before a window opens, in the cycle where EMIT is already low. Node `level` carries the light at 1 V per uA.

A hold is an interval of EMIT high that ends inside the record. There must be exactly `--holds` of them. The light must stay within 0.01 uA from the opening of the window before each hold to the hold's end, and it must differ from the previous hold's level. Each hold gets the residual of `frontend.py` (both tilings, R_f corrected).

| Figure | Unit | Definition |
|---|---|---|
| `holdK_light_ua` | uA | light during hold K |
| `holdK_residual_mv` | mV | residual of hold K |
| `pattern_residual_mv` | mV | worst `holdK_residual_mv` over holds 2 and later |
| `pattern_residual_sim_mv` | mV | the same with the simulated R_f |
| `pattern_holds` | | number of holds |
| `rf_true_kohm`, `rf_sim_kohm` | kOhm | as in `frontend.py` |

Hold 1 follows wake and is judged by the frontend bench, so it is printed but left out of the worst.

## supply.py

```
python3 benches/measure/supply.py supply.dat --log run.log --vdd 1.8
```

The deck runs the whole circuit as the frontend deck does, with 20 uA DC and no tone, and with the macro's vdd pin behind 1 Ohm from {vdd} plus 10 mV peak at 4 kHz. The sequencer's bridges stay on the clean {vdd}. A calibration current of 0.2 uA at 8 kHz runs into P for the whole record. The hold is found as in `frontend.py`, and the fit covers the N whole 4 kHz periods from wake, which hold exactly 2N periods of 8 kHz.

Each phasor is the tone component of `frontend.py` with a straight drift taken off. A whole period's mean holds no sine, so the means of the first and last period give the drift's slope, and the slope times the phasor of a unit ramp is subtracted. Without it, a droop of 5 mV over the hold would read as 0.4 mV of 4 kHz, about 4 nA.

OUT is split at the summing node as for the frontend figures, and R_f's share is scaled to the true R_f. The true transimpedance is the calibration current's phasor in OUT - VREF over its 0.2 uA. It sits 5% under R_f, because of the loop gain, and dividing by R_f would read the ripple that much low. The ripple is referred to the input both as OUT - VREF and as OUT against vss, and the larger counts.

| Figure | Unit | Definition |
|---|---|---|
| `ripple_na` | nA | larger of `ripple_vref_na` and `ripple_vss_na` |
| `ripple_vref_na`, `ripple_vss_na` | nA | 4 kHz amplitude of OUT - VREF and of OUT, over the true transimpedance |
| `ripple_sim_na` | nA | `ripple_na` with the simulated R_f |
| `zt_kohm`, `zt_sim_kohm` | kOhm | transimpedance at 8 kHz, true and simulated |
| `vdd_ripple_mv`, `vref_ripple_mv` | mV | 4 kHz amplitude on the vdd pin and on VREF |
| `ripple_periods` | | N |
| `ready_us` | us | wake |
| `rf_true_kohm`, `rf_sim_kohm` | kOhm | as in `frontend.py` |

The script fails as `frontend.py` does on a bad record, and also when vdd carries less than half of the applied ripple or the calibration gives a transimpedance off R_f by more than a factor of 2. The supply_ac deck gives the same path as an `.ac` in hold from 100 Hz to 100 kHz (input current per volt of vdd, against the `.ac` transimpedance) and writes `supply_rejection.dat`, which `doc/plots/supply_rejection.py` draws.

## tia.py

```
python3 benches/measure/tia.py run.log
```

The tia deck prints `zt_sim_kohm` only when its operating point passes its checks. The script prints `zt_kohm` = `zt_sim_kohm` x k with the R_f figures, and fails when `zt_sim_kohm` is missing.

## Bias over a measured interval

A bench whose bgood never rises still prints numbers, because the light then flows through the P clamp and looks like a settled current. Every script and deck that measures a window or a hold therefore checks that bgood stays above vdd/2 over the whole interval, and prints no figures otherwise. The scripts use `require_bias` of `frontend.py`, which also takes the values at both ends of the interval by interpolation. The decks that take an operating point in hold or in sampling (tia, memloop, memhold, noise, supply_ac, clamp, and the model bench's `hold_ac.sp`) check `v(xfe.bgood)` (or `v(bgood)`) at the operating point with the other operating-point checks, and the transient decks (settle, inject, and the model bench's `memory.sp` and `transient.sp`) check it over the windows and holds they measure.

## wake.py

```
python3 benches/measure/wake.py wake.dat --log run.log --vdd 1.8
```

The deck runs the whole circuit with a clock that runs freely from time 0, releases PD 20 ns after a clock edge and ramps IREF from 0 to `iref_amp` over `iref_ramp` behind 10 MOhm. Node `ireflevel` carries the ramp at 1 V per uA. The hold figures are those of `frontend.py` (the clock phase is not checked). If they cannot be taken, the message gives bgood's edges over the whole run.

| Figure | Unit | Definition |
|---|---|---|
| `bgood_rise_us` | us | first rise of bgood after PD's release |
| `bgood_rises`, `bgood_falls` | | edges of bgood over the whole record |
| `bgood_falls_steady` | | falls after IREF is within 0.01% of its final value |
| `iref95_us` | us | IREF passing 95% of its final value, from PD's release |
| `ready_after_iref95_us` | us | READY's rise less `iref95_us`, negative when READY comes first |

## Records

The decks set `wr_singlescale` and `wr_vecnames` before `wrdata`. ngspice 45 then writes one header line of names, the first being `time`, and one row of numbers per time point, each field a name or a number in `% .10e` form padded with spaces:

```
 time              v(out)            v(vref)           v(xtop.sum)       v(ready)  ...
 0.0000000000e+00  7.5830392010e-08  5.1573544397e-07  3.9381509651e-07  0.0000000000e+00  ...
```

`frontend.py` needs `time`, `v(out)`, `v(vref)`, `v(xtop.sum)`, `v(ready)`, `v(emit)`, `v(pd)`, `v(p)`, `i(vvdd)` and `v(bgood)`, `wake.py` needs these and `v(ireflevel)`, and `pattern.py` needs `time`, `v(out)`, `v(vref)`, `v(xtop.sum)`, `v(sample)`, `v(emit)`, `v(level)` and `v(bgood)`. Other columns are ignored. The time steps are uneven, and a breakpoint can appear as two rows with the same time.

## Failures

Besides a missing or wrong corner variable, a lone copy off the kit and a missing value in `run.log`, a record fails when:

- the file is missing or empty, or has no header or fewer than two rows,
- the header repeats `time` or a name, or lacks a needed column,
- a row has too few or too many fields, or a field is not a number (NaN and inf included),
- the time steps back (equal times are allowed),
- PD never falls, READY is high at or before the release, READY never rises after it, or EMIT never falls after wake (`frontend.py`),
- the number of holds is wrong, the light moves inside a window or hold, or does not step before a hold (`pattern.py`),
- a hold is shorter than one tone period,
- bgood is at or below half of `--vdd` anywhere in an interval that a figure is taken over (the first hold in `frontend.py` and `wake.py`, every hold in `pattern.py`, the whole periods of the first hold in `supply.py`, the tone period after the rewake in `biasloss.py`).

## Tests

`tests/test_supply_measure.py` checks the supply figures on synthetic records with a drift, VREF ripple of either sign and each corner's R_f. `tests/test_frontend_measure.py` and `tests/test_pattern_measure.py` build synthetic records with known figures on uneven grids with duplicated breakpoints, including records in which only the first or the last period of a hold is off and unequal values in both orders. The frontend test also runs ngspice on `tests/cases/frontend/wrdata_record.cir`, a deck of ideal sources whose figures are known, to check the parser against the real header. `tests/test_tia_measure.py` checks the scaling at ss and ff, and `tests/test_feedback_resistor.py` checks R_f over the corners and the kit reader.

```
python3 -m pytest tests/test_frontend_measure.py tests/test_pattern_measure.py tests/test_tia_measure.py
```
