"""Tests of the pattern bench measurement on records with known figures."""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from records import corner_variables, rf_ratio, steps, write_log
from records import write_record as write_columns
from script_runner import run_script

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "measure" / "pattern.py"

COLUMNS = ["time", "v(out)", "v(vref)", "v(xtop.sum)", "v(sample)", "v(emit)", "v(level)", "v(bgood)"]

VDD = 1.8
TONE_HZ = 4000.0
PERIOD = 1 / TONE_HZ
CYCLE = 1 / 256e3
FIRST_RISE = 19.55e-6
HOLDS = 5
LEVELS_UA = (20.0, 5.0, 15.0, 0.0, 10.0)

# Synthetic records

def hold_edges(number):
    """EMIT rise and fall of hold number (from 1), 252 cycles apart."""
    rise = FIRST_RISE + (number - 1) * 256 * CYCLE
    return rise, rise + 252 * CYCLE


def window_opens(number):
    """SAMPLE rise of the window before hold number (from 2)."""
    return hold_edges(number - 1)[1] + CYCLE


def time_grid(seed, breakpoints, stop):
    rng = np.random.default_rng(seed)
    gaps = rng.uniform(0.5e-6, 5e-6, size=int(stop / 0.5e-6))
    grid = np.concatenate([[0.0], np.cumsum(gaps)])
    grid = grid[grid < stop]

    # Every breakpoint is written twice, as ngspice can.
    points = np.array(sorted(point for point in set(breakpoints) if point < stop) + [stop])
    time = np.concatenate([grid, points, points])
    after = np.concatenate([np.ones_like(grid), np.zeros_like(points), np.ones_like(points)])
    order = np.lexsort((after, time))
    return time[order], after[order].astype(bool)


def pattern_record(
    seed=1,
    residuals_mv=(15.0, 2.0, -4.0, 6.0, 3.0),
    last_period_mv=None,
    input_mv=0.0,
    levels_ua=LEVELS_UA,
    step_offsets=(-0.5e-6,) * 4,
    holds=HOLDS,
    stop=None,
):
    stop = stop or hold_edges(holds)[1] + 2e-6
    edges = [hold_edges(number) for number in range(1, holds + 1)]
    step_times = [window_opens(number) + offset for number, offset in zip(range(2, holds + 1), step_offsets)]
    last_starts = [fall - PERIOD for _, fall in edges]
    breakpoints = [edge for pair in edges for edge in pair] + step_times + last_starts
    breakpoints += [fall + CYCLE for _, fall in edges] + [fall + 3 * CYCLE for _, fall in edges]
    time, after = time_grid(seed, breakpoints, stop)

    # Sequencer
    emit = steps(time, after, 0.0, [(rise, VDD) for rise, _ in edges] + [(fall, 0.0) for _, fall in edges])
    sample = steps(time, after, VDD, [(FIRST_RISE - CYCLE, 0.0)]
                   + [(fall + CYCLE, VDD) for _, fall in edges] + [(fall + 3 * CYCLE, 0.0) for _, fall in edges])

    # Light, stepping before each window
    level = steps(time, after, levels_ua[0], list(zip(step_times, levels_ua[1:])))

    # Output: 80 mV outside the holds shows any leak into the figures
    offset_edges = []
    for number, ((rise, fall), value) in enumerate(zip(edges, residuals_mv), start=1):
        offset_edges.append((rise, value * 1e-3))
        if last_period_mv is not None and number == last_period_mv[0]:
            offset_edges.append((fall - PERIOD, last_period_mv[1] * 1e-3))
        offset_edges.append((fall, 80e-3))
    offset = steps(time, after, 80e-3, offset_edges)
    held = steps(time, after, 0.0, [(rise, 1.0) for rise, _ in edges] + [(fall, 0.0) for _, fall in edges])
    vref = 0.5 + 3e-3 * np.sin(2 * math.pi * 700 * time)
    tone = 20e-3 * np.sin(2 * math.pi * TONE_HZ * time + 0.3) * held
    out = vref + offset + tone
    summing = vref + input_mv * 1e-3

    bgood = np.full(time.shape, VDD)
    return dict(zip(COLUMNS, [time, out, vref, summing, sample, emit, level, bgood]))


def write_record(path, record, columns=COLUMNS):
    return write_columns(path, record, columns)


# Running the script

@pytest.fixture(autouse=True)
def run_corner(monkeypatch):
    def use(corner):
        for name, value in corner_variables(corner).items():
            monkeypatch.setenv(name, value)
    use("tnom")
    return use


def measure(path, *options, corner="tnom"):
    log = write_log(path.parent / "run.log", corner)
    return run_script(SCRIPT, path, "--log", log, *options)


def measure_ok(path, *options, corner="tnom"):
    code, figures, errors = measure(path, *options, corner=corner)
    assert code == 0, errors
    return figures


def assert_fails(path, reason, *options):
    code, figures, errors = measure(path, *options)
    assert code == 2
    assert figures == {}
    assert re.search(reason, errors), errors


# Figures

def test_worst_hold_after_the_first(tmp_path):
    # Hold 1 at 15 mV is the wake level and is not judged.
    figures = measure_ok(write_record(tmp_path / "pattern.dat", pattern_record()))
    assert figures["pattern_residual_mv"] == pytest.approx(6.0, abs=0.05)
    assert figures["pattern_holds"] == HOLDS
    expected = {1: 15.0, 2: 2.0, 3: 4.0, 4: 6.0, 5: 3.0}
    for number, value in expected.items():
        assert figures[f"hold{number}_residual_mv"] == pytest.approx(value, abs=0.05)
        assert figures[f"hold{number}_light_ua"] == pytest.approx(LEVELS_UA[number - 1], abs=1e-9)


@pytest.mark.parametrize("residuals_mv, worst", [
    ((1.0, 3.0, 8.0, -11.0, 2.0), 11.0),
    ((1.0, -11.0, 2.0, 3.0, 8.0), 11.0),
    ((1.0, 11.0, -8.0, 2.0, 3.0), 11.0),
    ((1.0, 3.0, 2.0, -8.0, 11.0), 11.0),
])
def test_worst_in_both_orders(tmp_path, residuals_mv, worst):
    record = pattern_record(residuals_mv=residuals_mv)
    figures = measure_ok(write_record(tmp_path / "pattern.dat", record))
    assert figures["pattern_residual_mv"] == pytest.approx(worst, abs=0.05)


def test_last_period_of_a_hold(tmp_path):
    # Only the last period of hold 4, ending where EMIT falls, is off.
    record = pattern_record(residuals_mv=(1.0, 2.0, 2.0, 2.0, 2.0), last_period_mv=(4, -12.0))
    figures = measure_ok(write_record(tmp_path / "pattern.dat", record))
    assert figures["pattern_residual_mv"] == pytest.approx(12.0, abs=0.05)
    assert figures["hold4_residual_mv"] == pytest.approx(12.0, abs=0.05)
    assert figures["hold3_residual_mv"] == pytest.approx(2.0, abs=0.05)


def test_feedback_share_follows_true_rf(tmp_path, run_corner):
    # 2 mV at the summing node and 5 mV across R_f in every hold
    record = pattern_record(residuals_mv=(7.0,) * HOLDS, input_mv=2.0)
    run_corner("ss")
    figures = measure_ok(write_record(tmp_path / "pattern.dat", record), corner="ss")
    assert rf_ratio("ss") > 1.05
    assert figures["pattern_residual_sim_mv"] == pytest.approx(7.0, abs=0.05)
    assert figures["pattern_residual_mv"] == pytest.approx(2.0 + 5.0 * rf_ratio("ss"), abs=0.05)


# Pattern faults

def test_light_step_inside_a_hold_fails(tmp_path):
    # The third step lands 10 us after hold 4 has started.
    offsets = (-0.5e-6, -0.5e-6, 3 * 3.90625e-6 + 10e-6, -0.5e-6)
    record = pattern_record(step_offsets=offsets)
    assert_fails(write_record(tmp_path / "pattern.dat", record), "light moves .* before hold 4")


def test_light_step_inside_a_window_fails(tmp_path):
    record = pattern_record(step_offsets=(-0.5e-6, 2e-6, -0.5e-6, -0.5e-6))
    assert_fails(write_record(tmp_path / "pattern.dat", record), "light moves .* before hold 3")


def test_light_without_a_step_fails(tmp_path):
    record = pattern_record(levels_ua=(20.0, 5.0, 5.0, 0.0, 10.0))
    assert_fails(write_record(tmp_path / "pattern.dat", record), "does not step before hold 3")


def test_truncated_record_fails(tmp_path):
    record = pattern_record(stop=hold_edges(HOLDS)[1] - 100e-6)
    assert_fails(write_record(tmp_path / "pattern.dat", record), "4 whole holds in the record, the pattern has 5")


def test_holds_option(tmp_path):
    record = pattern_record(holds=3)
    figures = measure_ok(write_record(tmp_path / "pattern.dat", record), "--holds", "3")
    assert figures["pattern_residual_mv"] == pytest.approx(4.0, abs=0.05)
    assert_fails(tmp_path / "pattern.dat", "3 whole holds")


# Broken records and runs

@pytest.mark.parametrize("column", COLUMNS)
def test_missing_column_fails(tmp_path, column):
    columns = [name for name in COLUMNS if name != column]
    path = write_record(tmp_path / "pattern.dat", pattern_record(), columns)
    assert_fails(path, re.escape(column) if column != "time" else "header")


@pytest.mark.parametrize("field, reason", [
    ("nan", "nan in column v\\(level\\)"),
    ("1.0e", "cannot parse '1.0e'"),
    ("1e999", "inf in column v\\(level\\)"),
])
def test_garbled_field_fails(tmp_path, field, reason):
    path = write_record(tmp_path / "pattern.dat", pattern_record())
    lines = path.read_text().splitlines()
    fields = lines[300].split()
    fields[COLUMNS.index("v(level)")] = field
    lines[300] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(path, "line 301: " + reason)


def test_short_row_fails(tmp_path):
    path = write_record(tmp_path / "pattern.dat", pattern_record())
    lines = path.read_text().splitlines()
    lines[300] = lines[300].rsplit(None, 1)[0]
    path.write_text("\n".join(lines) + "\n")
    assert_fails(path, "line 301: short row, 7 of 8")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "pattern.dat"
    path.write_text("")
    assert_fails(path, "is empty")


def test_missing_file_fails(tmp_path):
    assert_fails(tmp_path / "absent.dat", "cannot read")


def test_missing_corner_variable_fails(tmp_path, monkeypatch):
    path = write_record(tmp_path / "pattern.dat", pattern_record())
    monkeypatch.delenv("SIGNOFF_RES")
    assert_fails(path, "SIGNOFF_RES")


def test_bgood_low_in_a_later_hold_fails(tmp_path):
    record = pattern_record()
    rise, fall = hold_edges(3)
    record["v(bgood)"] = np.where((record["time"] > rise + 100e-6) & (record["time"] < rise + 110e-6), 0.0, VDD)
    assert_fails(write_record(tmp_path / "pattern.dat", record), "bias not good: .* inside hold 3")
