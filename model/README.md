# Real-number model of the front end

`photofront.sv` holds `photofront_model`, a real-number SystemVerilog model of the analog front end with the sequencer RTL (`rtl/pf_seq.sv`) inside it. It runs in plain Icarus (`iverilog -g2012`) with no analog solver. A fixed 20 ns step advances three states: the held current Is of the memory, OUT through the TIA's first-order pole and the bias-good detector, whose output drives pf_seq's BIAS_OK. The bias-settled flag, which drives BIAS_SETTLED, compares IREF with a sample of itself taken at each toggle of pf_seq's SETTLE_PHASE. Records that are too long for the transistor benches, such as the autozero transfer over tens of milliseconds, are made with the model.

## Equations

In hold (SAMPLE low) the photodiode sees the TIA, and OUT follows

    dOUT/dt = 2 pi f_p (VREF + V_os + Zt (Iph - Is) - OUT)
    dIs/dt  = droop

While SAMPLE is high, T2 is open, so OUT relaxes to VREF + V_os through the same pole and the memory loop pulls the held current towards the photocurrent:

    dIs/dt = (Iph - Is) / tau_mem

When SAMPLE falls, the sampling error and the charge injection are added at once (Is becomes Is + is_error), and the hold starts from there. In power-down, Is, OUT and VREF are zero (C_SH discharged, OUT clamped). Otherwise VREF = vref_v0 IREF / 10 uA. bgood rises once IREF has stayed at or above bias_trip_a for bias_delay_s and falls as soon as IREF drops below it. Until bgood rises, the P clamp holds the memory at zero current.

The bias-settled flag follows pf_bset. At every change of SETTLE_PHASE, which toggles at each rising clock edge until READY, the model takes a sample I_held of IREF, and in power-down the sample is zero, as both of pf_bset's plates then sit at vdd:

    bsettled = not PD and (1 - bset_delta) IREF < I_held

Just before each edge the flag therefore says whether IREF rose by less than bset_delta over the last clock period, which is what pf_seq's settled flop samples. A rise of 0.5%/us reads 1.95% over a period, about twice the threshold, and the flag is first seen high at the second edge after the rise ends (or the first, if the rise ended early in a period).

Each state is advanced by its exact exponential for an input held over the step, so the step needs no relation to the time constants. The testbench updates the photocurrent halfway between the model's steps, so every step sees the value at its own middle. The model is linear and has no overload, so OUT never saturates and an ambient step inside a hold is simply passed to OUT at Zt.

## Ports and parameters

| Port | Direction | Type | Description |
|---|---|---|---|
| clk | input | logic | 256 kHz clock |
| pd | input | logic | power-down, active high |
| iph_a | input | real | photocurrent in A, DC and tone |
| iref_a | input | real | reference current in A (10 uA nominal) |
| sample, emit, ready | output | logic | pf_seq's outputs |
| bgood | output | logic | bias good, into pf_seq's BIAS_OK |
| bsettled | output | logic | bias settled, into pf_seq's BIAS_SETTLED |
| out_v | output | real | OUT in V |
| vref_v | output | real | VREF in V |

Every parameter can be replaced at time 0 by a plusarg of the same name (`+zt_ohm=121e3`). The model prints the value that it runs with, and `simulate.py` fails unless each value that it asked for comes back.

| Parameter | Default (tt) | Meaning |
|---|---|---|
| vref_v0 | 0.476 V | VREF at the nominal IREF |
| zt_ohm | 98.5 kOhm | in-band transimpedance |
| tia_pole_hz | 390 kHz | closed-loop pole of the TIA |
| tau_mem_s | 0.3 us | time constant of the memory loop while sampling |
| is_error_a | 30.7 nA | held-current error added at SAMPLE's fall |
| out_offset_v | 3.46 mV | OUT - VREF with no current error |
| droop_a_per_s | -4.9 uA/s | drift of the held current in hold |
| bias_trip_a | 7.6 uA | IREF at which bgood trips |
| bias_delay_s | 0.5 us | bgood delay after the trip |
| bset_delta | 0.0102 | threshold of the flag as a share of IREF |

The transimpedance is the tia bench's figure at tt, VREF the frontend bench's and the trip the bias bench's 76% of IREF. tau_mem_s is the design value of the memory loop, a little above C_SH/Gm (0.21 us for 20 pF and 95 uS). The pole, the error, the offset and the droop come from the frontend bench at tt on the extracted core (commit e93f80a). Its tone lags by 0.585 deg at 4 kHz, which puts the pole near 390 kHz. OUT - VREF is 3.46 mV while sampling and 0.44 mV at the start of the hold, so the held current is 30.7 nA above the photocurrent. OUT then rises by 0.49 mV/ms. No bench measures bgood's delay. The 0.5 us default is only bounded by the wake of 19.5 us at tt, for which bgood must rise within 3.1 us of IREF reaching the trip. The flag's threshold comes from the model bench's block run of pf_bset at tt (`benches/model/settled.sp`), as the tap's height above the held sample over the string's drop at full IREF (1.02%). A run at another corner passes that corner's figures with `--param`.

## Running it

`simulate.py` compiles the testbench, the model and pf_seq into its run folder and writes the record `photofront.rec` there:

```
python3 model/simulate.py --out build/model --param zt_ohm=121e3 --tone-hz 4300 --stop 1.1e-3
```

| Option | Default | Meaning |
|---|---|---|
| --out | (required) | run folder |
| --param NAME=VALUE | | model parameter, repeatable |
| --idc | 20 uA | DC photocurrent |
| --tone, --tone-hz | 0.2 uA, 4 kHz | amplitude and frequency of the zero-mean sine |
| --ungated | | leave the tone on while EMIT is low (by default it is multiplied by EMIT) |
| --stop | 1.1 ms | stop time |
| --iref-delay | 0 | delay of IREF's ramp after the release of PD |
| --iref-ramp | 1 us | rise time of IREF's linear ramp (200e-6 for a slow reference) |

PD is released 20 ns after the second rising clock edge, as in the frontend bench. The record has a header line and one row every fifth of a clock period (781.25 ns). Rows fall halfway between two points of the clock's grid, so an edge that is read by linear interpolation between rows lands exactly on the clock edge.

| Column | Unit | Content |
|---|---|---|
| time | s | row time |
| out, vref | V | OUT and VREF |
| sample, emit, ready | 0 or 1 | pf_seq's outputs |
| tone | A | the tone's own current, gated if the tone is |
| pd, bgood, bsettled | 0 or 1 | power-down, bias good and bias settled |

The sequencer's testbench (`benches/sequencer/tb_pf_seq.sv`) also places the model, without `simulate.py`. It drives PD and IREF itself and follows bgood as BIAS_OK. It reads the model's `delay` and `offset` variables through the hierarchy, to place bgood on the step grid and to check OUT at the end of each window, and it forces the output `bsettled` for the flag's cases, so these three names must be kept.

## Measurement

`measure.py` reads the model's record and the transistor bench's ngspice `wrdata` record alike. A header with `v(out)` selects the ngspice names (`v(out)`, `v(vref)`, `v(sample)`, `v(emit)`, `v(ready)`). The tone's current is named with `--tone`, and `--logic-high` gives the high level of the logic columns (1 for the model, the supply for ngspice). Edges are taken at half of it. A missing, empty or unreadable record, a missing column, a field that is not a finite number and a time that steps back all fail with exit status 2 and print no figure.

The record is read as piecewise linear and resampled at the midpoints of a uniform grid, so sines on whole periods of the span are orthogonal however uneven the rows are. The phasors come from a least-squares fit over that grid.

```
python3 model/measure.py zt build/model/photofront.rec --tone-hz 4000
python3 model/measure.py zt frontend.dat --tone 'i(vtone)' --logic-high 1.8
```

`zt` is the transimpedance of the gated tone over the first hold after wake. The hold runs from READY's rise to the next fall of EMIT, and the span is the N whole tone periods from READY's rise that fit inside it. The output OUT - VREF is fitted with a constant, a ramp for the droop and the first five harmonics of the tone, and the tone column with a constant and the tone. `zt_kohm` and `zt_phase_deg` are the magnitude and phase of the ratio of the two phasors at the tone frequency.

```
python3 model/measure.py transfer build/transfer/tone_1200hz/photofront.rec --tone-hz 1200 --zt-ohm 98.5e3
```

`transfer` takes an ungated record that spans many autozero periods. The span starts where a window ends (SAMPLE's fall, the sampling instant) and is the longest run of whole autozero periods in the record that also holds whole tone periods. The output is fitted at the tone f and at each image f + n/Ts (n = -1 and +1 by default). Each term is given relative to zt_ohm times the tone's phasor, both referred to the start of the span. An image at a negative frequency shows at its magnitude as the conjugate. A tone on a multiple of 1/(2 Ts) is refused, because there an image of the tone's negative-frequency half lands on the tone itself.

## Theory and the transfer sweep

The autozero subtracts from the photocurrent its own sample held from one sampling instant to the next ("Integrated photodiode amplifier with DC rejection by means of the autozero technique", Arnaud and Silveira, section 2). With the samples at t = k Ts, the tone itself passes with

    H0(f) = 1 - sinc(f Ts) exp(-j pi f Ts)

and the output at each image f' = f + n/Ts (n not zero) carries

    Hn(f') = -sinc(f' Ts) exp(-j pi f' Ts)

times the input at f. The minus sign of Hn follows from the reference's equation (1), although its equation (2) prints Hn with a plus sign. The reference also writes both exponents as positive, which belongs to the opposite sign convention of the transform. With phasors in exp(+j 2 pi f t) the hold delays the sample by Ts/2, so the exponent is negative, as in the specification. The TIA's pole 1/(1 + j f'/f_p) multiplies every term at its output frequency.

`make transfer` runs `model/transfer.py`. It sweeps the ungated 0.2 uA tone over 21 frequencies from 50 Hz to 9.95 kHz, with 20 uA of DC and the model's defaults, each run covering 20 autozero periods after the first hold. The points are log spaced on a 50 Hz grid and include 950, 1050, 1950, 2050, 3950, 4050 and 9950 Hz, next to multiples of 1 kHz. Exact multiples of 500 Hz are left out. The sweep writes `build/transfer/transfer.csv` with the model and the theory side by side (H0 and the terms n = -1 and +1, magnitude, phase and deviation) and prints the worst deviation. The deviation of a term is |H_model - H_theory| with both relative to Zt, so 0.02 is 2% of the passband gain. The target exits non-zero if any term of any point exceeds 0.02. `python3 doc/plots/transfer.py` (matplotlib) draws `doc/transfer.png` from the CSV.

![Autozero transfer](../doc/transfer.png)

The sweep gives these terms (magnitudes relative to Zt):

| Tone (Hz) | H0 model | H0 theory | H0 deviation | n = -1 deviation | n = +1 deviation |
|---|---|---|---|---|---|
| 50 | 0.1543 | 0.1566 | 0.0024 | 0.0025 | 0.0024 |
| 100 | 0.3061 | 0.3107 | 0.0047 | 0.0049 | 0.0048 |
| 150 | 0.4530 | 0.4597 | 0.0068 | 0.0072 | 0.0071 |
| 200 | 0.5926 | 0.6012 | 0.0088 | 0.0093 | 0.0091 |
| 300 | 0.8415 | 0.8531 | 0.0122 | 0.0129 | 0.0126 |
| 400 | 1.0382 | 1.0512 | 0.0143 | 0.0153 | 0.0148 |
| 600 | 1.2406 | 1.2516 | 0.0144 | 0.0159 | 0.0148 |
| 850 | 1.1513 | 1.1541 | 0.0069 | 0.0089 | 0.0071 |
| 950 | 1.0514 | 1.0518 | 0.0025 | 0.0045 | 0.0026 |
| 1050 | 0.9529 | 0.9532 | 0.0022 | 0.0002 | 0.0022 |
| 1200 | 0.8729 | 0.8787 | 0.0088 | 0.0068 | 0.0089 |
| 1700 | 1.0866 | 1.0959 | 0.0123 | 0.0116 | 0.0126 |
| 1950 | 1.0247 | 1.0252 | 0.0026 | 0.0026 | 0.0027 |
| 2050 | 0.9757 | 0.9760 | 0.0021 | 0.0019 | 0.0020 |
| 2450 | 0.9733 | 0.9881 | 0.0148 | 0.0144 | 0.0150 |
| 3450 | 0.9751 | 0.9898 | 0.0148 | 0.0145 | 0.0149 |
| 3950 | 1.0118 | 1.0124 | 0.0028 | 0.0030 | 0.0031 |
| 4050 | 0.9876 | 0.9878 | 0.0019 | 0.0016 | 0.0017 |
| 4950 | 1.0092 | 1.0099 | 0.0029 | 0.0032 | 0.0032 |
| 7050 | 0.9927 | 0.9929 | 0.0015 | 0.0011 | 0.0011 |
| 9950 | 1.0035 | 1.0046 | 0.0035 | 0.0041 | 0.0041 |

The worst deviation is 0.0159 (n = -1 at 600 Hz), within the 0.02 limit. Almost all of it is the sampling window, which the reference's analysis takes as short against Ts. For the 7.8 us of each window OUT sits at VREF instead of following the tone less its last sample, and that difference reaches twice the tone's amplitude. The window's share is therefore at most 2 T_AZ/Ts, which is 1.6% here. It is largest near odd multiples of 500 Hz, where successive samples of the tone differ most, and it stays below 0.5% next to multiples of 1 kHz.

With the tone gated by EMIT, the memory samples the DC alone and the hold passes the tone at Zt. `make model` runs wake and the first hold at 4 kHz and gives 98.47 kOhm at -0.64 deg. The pole alone gives 98.49 kOhm at -0.59 deg, and the rest is mostly the onset of the tone at READY's rise, which the span includes.

## The model bench

In sign-off the model runs with parameters from the corner itself. The `model` bench (`benches/model/run.py`, a command bench of `signoff/photofront.toml`) simulates two block runs through signoff's header and netlists: an `.ac` of the TIA in hold at 20 uA gives Zt at 4 kHz (with the kit's tempco of res_xhigh_po on the share across R_f) and the pole 3 dB under it, a transient with bench-driven switching gives the memory's time constant, held-current error, offset, droop and the IREF at which bgood rises (or its delay, if it rises only after IREF's ramp), and a transient of pf_bias with pf_bset (`benches/model/settled.sp`, settle_phase from a bench clock) gives the flag's threshold and fails unless the flag is seen high after bgood on the 1 us edge and low at every edge of a 0.5%/us rise. It then runs the model with the gated 4 kHz tone and a 1.1 ms transient of the whole analog top with PD, SAMPLE and EMIT from bench sources, measures both with `measure.py zt`, and prints `zt_kohm` (the model), `zt_transistor_kohm` and `zt_error_pct`. The defaults above are used only by `make model` and `make transfer`.

## Tests

`tests/test_model_measure.py` checks the measurement on synthetic records with known answers in both record layouts, on uneven rows with doubled edges, with tones off multiples of 1 kHz. Each test asserts tightly enough that a factor of 2, a swapped sign and an edge taken from the wrong signal all fail. It also checks the theory against a brute-force Fourier integral of a sampled tone, the refusal of bad records and spans, and the worst point of the sweep in both orders. Five short runs of the model in Icarus check H0 and the terms n = -1 and +1 at 1.3, 2.7 and 4.7 kHz against the theory within 0.02, Zt and its phase with overridden parameters, and a wake with IREF 40 us late. A missing Icarus fails these tests.

```
python3 -m pytest -q tests/test_model_measure.py
```
