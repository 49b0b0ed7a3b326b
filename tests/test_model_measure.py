"""Tests of the model's tone measurement, its theory and the model itself in Icarus."""

import cmath
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import measure  # noqa: E402
from measure import MeasureError, alias_theory, h0_theory, read_record, transfer, transimpedance  # noqa: E402
from simulate import simulate  # noqa: E402
from transfer import theory, worst  # noqa: E402

SCRIPT = ROOT / "model" / "measure.py"
CLOCK = 3.90625e-6
PERIOD = 256 * CLOCK
WAKE = 7 * CLOCK
FIRST_FALL = 6 * CLOCK
# Three whole periods fall 3.3 us short of the hold's end, so an end taken
# from any later edge takes a fourth period from outside the hold.
TONE_HZ = 4050.0
TONE_A = 0.2e-6
ZT = 98.5e3
ZT_DEG = -7.3


# Synthetic records

def logic_columns(time, falls):
    """SAMPLE, EMIT and READY of the sequencer for windows that end at each fall."""
    sample = np.zeros_like(time)
    emit = np.zeros_like(time)
    sample[time < FIRST_FALL] = 1
    for fall in falls:
        sample[(time >= fall - 2 * CLOCK) & (time < fall)] = 1
        emit[(time >= fall + CLOCK) & (time < fall + 253 * CLOCK)] = 1
    emit[(time >= WAKE) & (time < WAKE + 252 * CLOCK)] = 1
    ready = (time >= WAKE).astype(float)
    return sample, emit, ready


def uniform_grid(stop, step=CLOCK / 8):
    """Rows halfway between the clock's grid, as the model writes them."""
    return np.arange(0, stop - step / 2, step) + step / 2


def uneven_grid(stop, edges, seed=3):
    """Uneven steps with every edge written twice, before and after, as ngspice can."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.05e-6, 1.5e-6, size=int(stop / 0.05e-6))
    grid = np.concatenate([[0.0], np.cumsum(steps)])
    grid = grid[grid < stop]
    edges = np.array([edge for edge in edges if edge < stop])
    time = np.concatenate([grid, edges, edges])
    after = np.concatenate([np.ones_like(grid), np.zeros_like(edges), np.ones_like(edges)])
    order = np.lexsort((after, time))
    return time[order], after[order].astype(bool)


def gated_record(time, after=None, zt=ZT, zt_deg=ZT_DEG, tone_hz=TONE_HZ):
    """First hold with a known Zt, a droop and a second harmonic, and a different tone outside it."""
    falls = [FIRST_FALL + PERIOD]
    sample, emit, ready = logic_columns(time, falls)
    if after is not None:
        # the row before an edge keeps the old level
        for edge in (WAKE, WAKE + 252 * CLOCK, FIRST_FALL, falls[0] - 2 * CLOCK, falls[0]):
            before = (time == edge) & ~after
            sample[before], emit[before], ready[before] = logic_columns(time[before] - 1e-12, falls)

    omega = 2 * np.pi * tone_hz
    tone = TONE_A * np.sin(omega * time) * emit
    phase = math.radians(zt_deg)
    hold = (time >= WAKE) & (time < WAKE + 252 * CLOCK)
    inside = (3.1e-3 + 0.35e-3 * (time - WAKE) / 1e-3 + zt * TONE_A * np.sin(omega * time + phase)
              + 0.3 * zt * TONE_A * np.sin(2 * omega * time + 0.7))
    outside = 0.02 + 0.5 * zt * TONE_A * np.sin(omega * time + 1.0)
    vref = np.full_like(time, 0.476)
    return {"time": time, "out": vref + np.where(hold, inside, outside), "vref": vref,
            "sample": sample, "emit": emit, "ready": ready, "tone": tone}


def write_model(path, record):
    names = ["time", "out", "vref", "sample", "emit", "ready", "tone"]
    rows = np.column_stack([record[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_wrdata(path, record, vdd=1.8, tone="i(vtone)"):
    names = ["time", "v(out)", "v(vref)", "v(sample)", "v(emit)", "v(ready)", tone, "v(p)"]
    columns = [record["time"], record["out"], record["vref"], vdd * record["sample"], vdd * record["emit"],
               vdd * record["ready"], record["tone"], np.full_like(record["time"], 0.48)]
    lines = ["".join(f" {name:<17}" for name in names)]
    lines += ["".join(f"{value: .10e}  " for value in row) for row in np.column_stack(columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def expected_stop(tone_hz=TONE_HZ):
    return WAKE + math.floor(252 * CLOCK * tone_hz) / tone_hz


def run_script(*arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


# Transimpedance

def test_zt_known_answer():
    result = transimpedance(gated_record(uniform_grid(1.1e-3)), TONE_HZ)
    assert result["zt_ohm"] == pytest.approx(ZT, rel=1e-4)
    assert result["zt_phase_deg"] == pytest.approx(ZT_DEG, abs=0.02)
    assert result["periods"] == 3
    assert result["start"] == pytest.approx(WAKE, abs=1e-9)
    assert result["stop"] == pytest.approx(expected_stop(), abs=1e-9)


def test_zt_wrdata_on_uneven_rows(tmp_path):
    edges = [FIRST_FALL, WAKE, WAKE + 252 * CLOCK, FIRST_FALL + PERIOD - 2 * CLOCK, FIRST_FALL + PERIOD]
    time, after = uneven_grid(1.1e-3, edges)
    path = write_wrdata(tmp_path / "frontend.dat", gated_record(time, after))
    status, figures, error = run_script("zt", path, "--tone", "i(vtone)", "--tone-hz", TONE_HZ, "--logic-high", 1.8)
    assert status == 0, error
    assert figures["zt_kohm"] == pytest.approx(ZT / 1e3, rel=1e-3)
    assert figures["zt_phase_deg"] == pytest.approx(ZT_DEG, abs=0.05)
    assert figures["zt_periods"] == 3


def test_zt_command_on_model_record(tmp_path):
    path = write_model(tmp_path / "photofront.rec", gated_record(uniform_grid(1.1e-3), zt=121e3, zt_deg=3.0))
    status, figures, error = run_script("zt", path, "--tone-hz", TONE_HZ)
    assert status == 0, error
    assert figures["zt_kohm"] == pytest.approx(121.0, rel=1e-4)
    assert figures["zt_phase_deg"] == pytest.approx(3.0, abs=0.02)


WRDATA_DECK = """model measurement check on a real ngspice wrdata record
* ideal sources with a known Zt of 98.5 kOhm at -7.3 deg for the gated 4050 Hz tone
Vsample sample 0 PWL(0 1.8 23.4375u 1.8 23.4385u 0)
Vready ready 0 PWL(0 0 27.34375u 0 27.34475u 1.8)
Vemit emit 0 PWL(0 0 27.34375u 0 27.34475u 1.8 1011.71875u 1.8 1011.71975u 0)
Vvref vref 0 DC 0.476
Btone 0 tone I = 0.2u*sin(2*pi*4050*time)*v(emit)/1.8
Vtone tone 0 DC 0
Bout out 0 V = 0.476 + 1m + 98.5k*0.2u*sin(2*pi*4050*time - 7.3*pi/180)*v(emit)/1.8
.control
set num_threads=1
tran 0.2u 1.1m 0 0.2u
set wr_singlescale
set wr_vecnames
wrdata model.dat v(out) v(vref) v(sample) v(emit) v(ready) i(vtone)
.endc
.end
"""


def test_zt_on_a_real_wrdata_record(tmp_path):
    (tmp_path / "model.cir").write_text(WRDATA_DECK)
    run = subprocess.run(["ngspice", "-b", "model.cir"], capture_output=True, text=True, cwd=tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    path = tmp_path / "model.dat"
    assert path.read_text().splitlines()[0].split() == ["time", "v(out)", "v(vref)", "v(sample)", "v(emit)",
                                                         "v(ready)", "i(vtone)"]
    status, figures, error = run_script("zt", path, "--tone", "i(vtone)", "--tone-hz", TONE_HZ, "--logic-high", 1.8)
    assert status == 0, error
    assert figures["zt_kohm"] == pytest.approx(98.5, rel=1e-3)
    assert figures["zt_phase_deg"] == pytest.approx(ZT_DEG, abs=0.05)
    assert figures["zt_periods"] == 3


def double_output(record):
    record["out"] = record["vref"] + 2 * (record["out"] - record["vref"])


def invert_output(record):
    record["out"] = record["vref"] - (record["out"] - record["vref"])


def ready_for_emit(record):
    record["ready"], record["emit"] = 1 - record["emit"], record["ready"]


def emit_rise_for_fall(record):
    record["emit"] = 1 - record["emit"]


def sample_rise_for_emit_fall(record):
    record["emit"] = 1 - record["sample"]


@pytest.mark.parametrize("fault", [double_output, invert_output, ready_for_emit, emit_rise_for_fall,
                                   sample_rise_for_emit_fall])
def test_zt_faults_leave_the_known_answer(fault):
    record = gated_record(uniform_grid(1.1e-3))
    fault(record)
    try:
        result = transimpedance(record, TONE_HZ)
    except MeasureError:
        return
    off_gain = abs(result["zt_ohm"] / ZT - 1) > 1e-3
    off_phase = abs(result["zt_phase_deg"] - ZT_DEG) > 0.05
    assert off_gain or off_phase


def test_zt_hold_shorter_than_a_period():
    record = gated_record(uniform_grid(1.1e-3))
    with pytest.raises(MeasureError, match="shorter than one tone period"):
        transimpedance(record, 900.0)


def test_zt_without_wake_or_end():
    record = gated_record(uniform_grid(1.1e-3))
    record["ready"][:] = 1
    with pytest.raises(MeasureError, match="READY is high"):
        transimpedance(record, TONE_HZ)
    record = gated_record(uniform_grid(0.9e-3))
    with pytest.raises(MeasureError, match="EMIT never falls"):
        transimpedance(record, TONE_HZ)


def test_zt_without_tone():
    record = gated_record(uniform_grid(1.1e-3))
    record["tone"][:] = 0
    with pytest.raises(MeasureError, match="no 4050 Hz tone"):
        transimpedance(record, TONE_HZ)


# Theory

def brute_force_terms(tone_hz, orders, count=400000):
    """Fourier components of x - x_s over one autozero period, for x = exp(j 2 pi f t) sampled at t = k Ts."""
    t = (np.arange(count) + 0.5) * PERIOD / count
    autozeroed = np.exp(2j * np.pi * tone_hz * t) - 1
    terms = {}
    for order in orders:
        image = tone_hz + order / PERIOD
        terms[order] = np.mean(autozeroed * np.exp(-2j * np.pi * image * t))
    return terms


@pytest.mark.parametrize("tone_hz", [130.0, 1300.0, 4270.0])
def test_theory_against_the_sampled_tone(tone_hz):
    terms = brute_force_terms(tone_hz, (0, -2, -1, 1, 3))
    assert abs(complex(h0_theory(tone_hz, PERIOD)) - terms[0]) < 1e-6
    for order in (-2, -1, 1, 3):
        image = tone_hz + order / PERIOD
        assert abs(complex(alias_theory(image, PERIOD)) - terms[order]) < 1e-6


def test_theory_values():
    assert complex(h0_theory(0.0, PERIOD)) == 0
    assert complex(h0_theory(0.5 / PERIOD, PERIOD)) == pytest.approx(1 + 2j / math.pi, abs=1e-12)
    assert complex(alias_theory(0.5 / PERIOD, PERIOD)) == pytest.approx(2j / math.pi, abs=1e-12)
    assert abs(complex(h0_theory(4 / PERIOD, PERIOD)) - 1) < 1e-12
    pole = 390e3
    assert theory(4300.0, 0, PERIOD, pole) == pytest.approx(
        complex(h0_theory(4300.0, PERIOD)) / (1 + 1j * 4300.0 / pole), abs=1e-12)


# Transfer

def ungated_record(time, tone_hz, h0, aliases, after=None):
    """Ungated tone and an output made of known terms, referred to the first window after wake."""
    falls = FIRST_FALL + PERIOD * np.arange(1, int(time[-1] / PERIOD) + 2)
    falls = falls[falls < time[-1]]
    sample, emit, ready = logic_columns(time, falls)
    if after is not None:
        for edge in list(falls) + list(falls - 2 * CLOCK) + [FIRST_FALL, WAKE]:
            before = (time == edge) & ~after
            sample[before], emit[before], ready[before] = logic_columns(time[before] - 1e-12, falls)

    origin = falls[0]
    tone = TONE_A * np.sin(2 * np.pi * tone_hz * time + 0.4)
    current = TONE_A * cmath.exp(1j * (2 * np.pi * tone_hz * origin + 0.4 - math.pi / 2))
    offset = time - origin
    output = 2e-3 + 0.4e-3 * ((offset % PERIOD) / PERIOD - 0.5)
    terms = [(tone_hz, h0)] + [(tone_hz + order / PERIOD, value) for order, value in aliases.items()]
    for frequency, value in terms:
        phasor = ZT * value * current
        if frequency < 0:
            phasor, frequency = phasor.conjugate(), -frequency
        output = output + np.real(phasor * np.exp(2j * np.pi * frequency * offset))
    vref = np.full_like(time, 0.476)
    record = {"time": time, "out": vref + output, "vref": vref, "sample": sample, "emit": emit, "ready": ready,
              "tone": tone}
    return record, falls


ALIASES = {-3: 0.05 - 0.02j, -2: -0.08 + 0.03j, -1: 0.31 - 0.42j, 1: -0.07 + 0.11j, 2: 0.04 + 0.06j, 3: -0.02j}


@pytest.mark.parametrize("tone_hz", [1300.0, 700.0, 2700.0])
def test_transfer_known_answer(tone_hz):
    h0 = 0.83 + 0.21j
    stop = FIRST_FALL + 11 * PERIOD + 40e-6
    record, falls = ungated_record(uniform_grid(stop), tone_hz, h0, ALIASES)
    result = transfer(record, tone_hz, ZT)
    assert result["periods"] == 10
    assert result["start"] == pytest.approx(falls[0], abs=1e-9)
    assert result["period"] == pytest.approx(PERIOD, rel=1e-6)
    assert abs(result["h0"] - h0) < 2e-4
    for order in (-1, 1):
        image, value = result["aliases"][order]
        assert image == pytest.approx(tone_hz + order / PERIOD)
        assert abs(value - ALIASES[order]) < 2e-4


def test_transfer_on_uneven_rows():
    tone_hz = 700.0
    stop = FIRST_FALL + 11 * PERIOD + 40e-6
    edges = [FIRST_FALL, WAKE] + [FIRST_FALL + k * PERIOD + shift for k in range(1, 12) for shift in (0, -2 * CLOCK)]
    time, after = uneven_grid(stop, edges)
    record, _ = ungated_record(time, tone_hz, 0.9 - 0.1j, ALIASES, after)
    result = transfer(record, tone_hz, ZT, orders=(-1, 1, 2))
    assert abs(result["h0"] - (0.9 - 0.1j)) < 1e-3
    for order in (-1, 1, 2):
        assert abs(result["aliases"][order][1] - ALIASES[order]) < 1e-3


def test_transfer_picks_whole_tone_periods():
    # 10 ms holds no whole 1250 Hz periods, 8 ms does
    tone_hz = 1250.0
    stop = FIRST_FALL + 11 * PERIOD + 40e-6
    record, _ = ungated_record(uniform_grid(stop), tone_hz, 0.5j, ALIASES)
    result = transfer(record, tone_hz, ZT)
    assert result["periods"] == 8
    assert abs(result["h0"] - 0.5j) < 2e-4


def test_transfer_command(tmp_path):
    tone_hz = 1400.0
    stop = FIRST_FALL + 6 * PERIOD + 40e-6
    record, _ = ungated_record(uniform_grid(stop), tone_hz, 0.83 + 0.21j, ALIASES)
    path = write_model(tmp_path / "photofront.rec", record)
    status, figures, error = run_script("transfer", path, "--tone-hz", tone_hz, "--zt-ohm", ZT)
    assert status == 0, error
    assert figures["h0_mag"] == pytest.approx(abs(0.83 + 0.21j), abs=2e-4)
    assert figures["h0_phase_deg"] == pytest.approx(math.degrees(cmath.phase(0.83 + 0.21j)), abs=0.02)
    assert figures["alias_m1_hz"] == pytest.approx(400.0)
    assert figures["alias_m1_mag"] == pytest.approx(abs(ALIASES[-1]), abs=2e-4)
    assert figures["alias_p1_phase_deg"] == pytest.approx(math.degrees(cmath.phase(ALIASES[1])), abs=0.2)
    assert figures["autozero_periods"] == 5


def test_transfer_refuses_bad_spans():
    stop = FIRST_FALL + 6 * PERIOD + 40e-6
    record, _ = ungated_record(uniform_grid(stop), 1500.0, 0.5, ALIASES)
    with pytest.raises(MeasureError, match="multiple of half the autozero rate"):
        transfer(record, 1500.0, ZT)
    record, _ = ungated_record(uniform_grid(stop), 1234.567, 0.5, ALIASES)
    with pytest.raises(MeasureError, match="no run of whole autozero periods"):
        transfer(record, 1234.567, ZT)
    short, _ = ungated_record(uniform_grid(FIRST_FALL + PERIOD + 40e-6), 1300.0, 0.5, ALIASES)
    with pytest.raises(MeasureError, match="fewer than two autozero windows"):
        transfer(short, 1300.0, ZT)
    record, _ = ungated_record(uniform_grid(stop), 1400.0, 0.5, ALIASES)
    with pytest.raises(MeasureError, match="not zero"):
        transfer(record, 1400.0, ZT, orders=(0, 1))


def test_transfer_uneven_windows():
    stop = FIRST_FALL + 6 * PERIOD + 40e-6
    record, falls = ungated_record(uniform_grid(stop), 1400.0, 0.5, ALIASES)
    late = (record["time"] >= falls[2]) & (record["time"] < falls[2] + 5e-6)
    record["sample"][late] = 1
    with pytest.raises(MeasureError, match="not evenly spaced"):
        transfer(record, 1400.0, ZT)


# Worst point of the sweep

def test_worst_in_both_orders():
    low, high = (0.004, 950.0, "h0"), (0.013, 600.0, "alias_m1")
    assert worst([low, high]) == high
    assert worst([high, low]) == high
    with pytest.raises(ValueError):
        worst([])


# Bad records

@pytest.mark.parametrize("text, message", [
    ("", "is empty"),
    ("time out vref sample emit ready tone\n", "0 data rows"),
    ("out time vref sample emit ready tone\n1 2 3 4 5 6 7\n2 3 4 5 6 7 8\n", "header starting with 'time'"),
    ("time out vref sample emit ready\n0 1 1 0 0 0\n1 1 1 0 0 0\n", "missing column tone"),
    ("time out vref sample emit ready tone\n0 1 1 0 0 0 0\n1 1 1 0 0 0\n", "line 3 has 6 fields"),
    ("time out vref sample emit ready tone\n0 1 1 0 0 0 0\n1 1 x 0 0 0 0\n", "'x' is not a number"),
    ("time out vref sample emit ready tone\n0 1 1 0 0 0 0\n1 nan 1 0 0 0 0\n", "'nan' is not a number"),
    ("time out vref sample emit ready tone\n0 1 1 0 0 0 0\n1 1e999 1 0 0 0 0\n", "inf in column out"),
    ("time out vref sample emit ready tone\n1 1 1 0 0 0 0\n0 1 1 0 0 0 0\n", "time steps back"),
    ("time out out sample emit ready tone\n0 1 1 0 0 0 0\n1 1 1 0 0 0 0\n", "column out twice"),
])
def test_bad_records(tmp_path, text, message):
    path = tmp_path / "photofront.rec"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_record(path)
    status, figures, error = run_script("zt", path)
    assert status == 2 and not figures and message in error


def test_missing_record(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_record(tmp_path / "absent.rec")
    status, figures, _ = run_script("zt", tmp_path / "absent.rec")
    assert status == 2 and not figures


def test_missing_tone_column(tmp_path):
    path = write_wrdata(tmp_path / "frontend.dat", gated_record(uniform_grid(1.1e-3)), tone="i(vtone)")
    with pytest.raises(MeasureError, match="missing column tone"):
        read_record(path)


# The model in Icarus

@pytest.mark.parametrize("parameters", [{"zt_ohm": 121e3, "tia_pole_hz": 250e3}])
def test_model_transimpedance(tmp_path, parameters):
    record, settings = simulate(tmp_path, parameters, tone_hz=TONE_HZ, stop=1.1e-3)
    result = transimpedance(read_record(record), TONE_HZ)
    expected = 1 / (1 + 1j * TONE_HZ / settings["tia_pole_hz"])
    assert settings["zt_ohm"] == 121e3
    assert result["zt_ohm"] == pytest.approx(121e3 * abs(expected), rel=2e-3)
    assert result["zt_phase_deg"] == pytest.approx(math.degrees(cmath.phase(expected)), abs=0.1)


def test_model_h0_against_theory(tmp_path):
    for tone_hz in (1300.0, 2700.0, 4700.0):
        record, settings = simulate(tmp_path / f"{tone_hz:g}", tone_hz=tone_hz, gated=False, stop=11.1e-3)
        result = transfer(read_record(record), tone_hz, settings["zt_ohm"])
        assert result["periods"] == 10
        expected = theory(tone_hz, 0, result["period"], settings["tia_pole_hz"])
        assert abs(result["h0"] - expected) <= 0.02, tone_hz
        for order, (_, value) in result["aliases"].items():
            assert abs(value - theory(tone_hz, order, result["period"], settings["tia_pole_hz"])) <= 0.02


def test_model_waits_for_the_bias(tmp_path):
    record, settings = simulate(tmp_path, tone_hz=TONE_HZ, stop=0.2e-3, iref_delay=40e-6)
    columns = np.loadtxt(record, skiprows=1)
    time, ready, bgood = columns[:, 0], columns[:, 5], columns[:, 8]
    trip = settings["release_s"] + 40e-6 + 1e-6 * settings["bias_trip_a"] / 10e-6 + settings["bias_delay_s"]
    assert measure.crossings(time, bgood, 0.5, rising=True)[0] == pytest.approx(trip, abs=0.4e-6)
    # bgood enters the synchroniser at the next edge, and READY rises four edges later
    first_edge = math.ceil(trip / CLOCK) * CLOCK
    assert measure.crossings(time, ready, 0.5, rising=True)[0] == pytest.approx(first_edge + 4 * CLOCK, abs=1e-9)
