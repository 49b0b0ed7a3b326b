# Frontend bench measurement

`frontend.py` reads the record that the frontend deck writes with `wrdata` and prints the figures that the limits file judges. The deck runs the whole circuit with the sequencer, releases PD just after a clock edge and drives 20 uA DC with the EMIT-gated 0.2 uA, 4 kHz tone.

```
python3 benches/measure/frontend.py frontend.dat --vdd 1.8 --tone-hz 4000
```

Both options have these defaults. Every edge is taken where the signal crosses half of `--vdd`, with linear interpolation between rows.

## Record

The deck must set `wr_singlescale` and `wr_vecnames` before `wrdata`. ngspice 45 then writes one header line of names, the first being `time`, and one row of numbers per time point. Each field is a leading space and a name padded to 15 characters, or a number written as `% .8e` and a space:

```
 time            v(out)          v(vref)         v(ready)        v(sample)       v(emit)         v(pd)           v(p)            i(vvdd)
 0.00000000e+00  9.03000000e-01  9.00000000e-01  0.00000000e+00  1.80000000e+00  0.00000000e+00  1.80000000e+00  6.00000000e-01 -1.80000000e-04
```

The columns `time`, `v(out)`, `v(vref)`, `v(ready)`, `v(emit)`, `v(pd)`, `v(p)` and `i(vvdd)` are needed. `v(sample)` is written by the deck but not used. The time steps are uneven, and a breakpoint can appear as two rows with the same time. Note that ngspice reports `i(vvdd)` negative while the supply delivers current, so the supply current is `-i(vvdd)`.

## Figures

The release is the first fall of PD. Wake is the first rise of READY after it, and the measured hold runs from wake to the next fall of EMIT. We measure over the N = floor(hold x tone frequency) whole tone periods that start at wake. A hold of 254 or 255 clock cycles (992 or 996 us) gives N = 3 at 4 kHz. Note that a hold of exactly 256 cycles would be exactly four tone periods, and N would then depend on the edge delays of READY and EMIT.

| Figure | Unit | Definition |
|---|---|---|
| `ready_us` | us | wake minus release |
| `hold_us` | us | length of the measured hold |
| `residual_mv` | mV | worst magnitude, over the N periods, of the mean of OUT - VREF in one period |
| `residual_periods` | | N |
| `tone_mv` | mV | peak amplitude of the tone-frequency component of OUT - VREF over the N periods |
| `iactive_ua` | uA | mean of `-i(vvdd)` over the N periods |
| `p_min_v` | V | lowest `v(p)` in the whole record |
| `p_max_v` | V | highest `v(p)` in the whole record |

The record is treated as piecewise linear between rows. Means are trapezoidal, with the values at the period ends interpolated. The tone is |2/T ∫ x(t) exp(-j 2 pi f t) dt| over T = N/f, and each linear piece is integrated against the exponential in closed form. A constant offset therefore contributes nothing to `tone_mv`, while a droop that ramps at slope s adds a component of 2s/(2 pi f) to it.

## Failures

The script prints the reason to stderr, prints no figures and exits with 2 when any of these holds:

- the file is missing or empty, or has no header or fewer than two rows,
- the header repeats `time` or a name, or lacks a needed column,
- a row has too few or too many fields, or a field is not a number (NaN and inf included),
- the time steps back (equal times are allowed),
- PD never falls, READY is high at or before the release, READY never rises after it, or EMIT never falls after wake,
- the hold is shorter than one tone period.

## Tests

`tests/test_frontend_measure.py` builds synthetic records with known figures on uneven grids with duplicated breakpoints. It also runs ngspice on `tests/cases/frontend/wrdata_record.cir`, a deck of ideal sources whose figures are known, to check the parser against the real header. The test fails if ngspice is not on PATH.

```
python3 -m pytest tests/test_frontend_measure.py
```
