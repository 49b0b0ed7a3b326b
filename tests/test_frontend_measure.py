"""Tests of the frontend bench measurement on records with known figures."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from records import corner_variables, rf_ratio, steps, write_log
from records import write_record as write_columns
from script_runner import run_script

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "measure" / "frontend.py"
CASES = ROOT / "tests" / "cases" / "frontend"

COLUMNS = ["time", "v(out)", "v(vref)", "v(xtop.sum)", "v(ready)", "v(sample)", "v(emit)", "v(pd)", "v(p)",
           "i(vvdd)", "v(bgood)"]
REQUIRED = [name for name in COLUMNS if name != "v(sample)"]

VDD = 1.8
TONE_HZ = 4000.0
PERIOD = 1 / TONE_HZ
CYCLE = 1 / 256e3
RELEASE = (10.0e-6, 10.1e-6)
WAKE = 27.5e-6
HOLD_END = WAKE + 254 * CYCLE
STOP = 1.06e-3
PERIODS = 3
BIAS = RELEASE[1] + 1.5e-6
P_LOW_AT, P_HIGH_AT = 301.3e-6, 702.9e-6

def time_grid(seed, breakpoints, spacing=(0.1e-6, 2.5e-6)):
    rng = np.random.default_rng(seed)
    gaps = rng.uniform(*spacing, size=int(STOP / spacing[0]))
    grid = np.concatenate([[0.0], np.cumsum(gaps)])
    grid = grid[grid < STOP]

    # Every breakpoint is written twice, as ngspice can, with the value before
    # the edge in the first row and the value after it in the second.
    points = np.array(breakpoints + [STOP])
    time = np.concatenate([grid, points, points])
    after = np.concatenate([np.ones_like(grid), np.zeros_like(points), np.ones_like(points)])
    order = np.lexsort((after, time))
    return time[order], after[order].astype(bool)


def hold_profile(first=None, middle=3.0, last=None):
    """OUT - VREF in mV over the hold: the first period, the middle and the last period."""
    return (
        (WAKE, middle if first is None else first),
        (WAKE + PERIOD, middle),
        (HOLD_END - PERIOD, middle if last is None else last),
    )


def frontend_record(
    seed=1,
    profile=hold_profile(),
    input_mv=0.0,
    tone_mv=20.0,
    supply_ua=170.0,
    ready_edges=((WAKE, VDD),),
    emit_edges=((WAKE, VDD), (HOLD_END, 0.0), (HOLD_END + 3 * CYCLE, VDD)),
    pd_falls=True,
    bgood_edges=((BIAS, VDD),),
    spacing=(0.1e-6, 2.5e-6),
):
    boundaries = [WAKE + k * PERIOD for k in range(PERIODS + 1)]
    breakpoints = list(RELEASE) + boundaries + [HOLD_END, HOLD_END + 3 * CYCLE]
    breakpoints += [edge for edge, _ in bgood_edges]
    breakpoints += [edge for edge, _ in profile]
    breakpoints += [edge for edge, _ in ready_edges] + [edge for edge, _ in emit_edges]
    time, after = time_grid(seed, sorted(set(breakpoints)), spacing)

    # Sequencer
    pd_level = 0.0 if pd_falls else VDD
    pd = np.interp(time, [0.0, RELEASE[0], RELEASE[1], STOP], [VDD, VDD, pd_level, pd_level])
    sample = steps(time, after, VDD, [(WAKE - CYCLE, 0.0), (HOLD_END + CYCLE, VDD), (HOLD_END + 3 * CYCLE, 0.0)])
    ready = steps(time, after, 0.0, ready_edges)
    emit = steps(time, after, 0.0, emit_edges)
    bgood = steps(time, after, 0.0, bgood_edges)

    # Output, with other content around the hold to show leaks
    vref = 0.9 + 5e-3 * np.sin(2 * math.pi * 700 * time)
    edges = [(edge, value * 1e-3) for edge, value in profile] + [(HOLD_END, -60e-3)]
    offset = steps(time, after, 60e-3, edges)
    held = steps(time, after, 0.0, [(WAKE, 1.0), (HOLD_END, 0.0)])
    tone = tone_mv * 1e-3 * np.sin(2 * math.pi * TONE_HZ * (time - WAKE) + 0.7) * held
    out = vref + offset + tone
    summing = vref + input_mv * 1e-3

    # Supply, negative while the source delivers current
    active = supply_ua * 1e-6 + 10e-6 * np.sin(2 * math.pi * TONE_HZ * (time - WAKE))
    current = steps(time, after, 40e-6, [(WAKE, 0.0), (HOLD_END, 300e-6)])
    current += active * steps(time, after, 0.0, [(WAKE, 1.0), (HOLD_END, 0.0)])

    p = 0.6 + 0.1 * np.sin(2 * math.pi * 1000 * time)
    p[np.argmin(np.abs(time - P_LOW_AT))] = -0.12
    p[np.argmin(np.abs(time - P_HIGH_AT))] = 1.85

    values = [time, out, vref, summing, ready, sample, emit, pd, p, -current, bgood]
    return dict(zip(COLUMNS, values))


def ramp_record(seed):
    # Nothing is placed on the period boundaries, so every period end falls
    # inside a step of 10 to 25 us.
    time, after = time_grid(seed, [*RELEASE, BIAS, WAKE, HOLD_END], spacing=(10e-6, 25e-6))
    values = [
        time,
        0.9 + 1e-3 + 40.0 * (time - WAKE),
        np.full(time.shape, 0.9),
        np.full(time.shape, 0.9),
        steps(time, after, 0.0, [(WAKE, VDD)]),
        steps(time, after, VDD, [(WAKE - CYCLE, 0.0)]),
        steps(time, after, 0.0, [(WAKE, VDD), (HOLD_END, 0.0)]),
        np.interp(time, [0.0, RELEASE[0], RELEASE[1], STOP], [VDD, VDD, 0.0, 0.0]),
        np.full(time.shape, 0.6),
        -(100e-6 + 0.05 * (time - WAKE)),
        steps(time, after, 0.0, [(BIAS, VDD)]),
    ]
    return dict(zip(COLUMNS, values))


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


def measure(path, *options, corner=None):
    # The run's corner is taken from the environment unless one is named.
    if corner is not None:
        os.environ.update(corner_variables(corner))
    log = write_log(path.parent / "run.log", corner or os.environ.get("SIGNOFF_CORNER", "tnom"))
    return run_script(SCRIPT, path, "--log", log, *options)


def measure_ok(path, *options, corner=None):
    code, figures, errors = measure(path, *options, corner=corner)
    assert code == 0, errors
    return figures


def assert_fails(path, reason, *options):
    code, figures, errors = measure(path, *options)
    assert code == 2
    assert figures == {}
    assert re.search(reason, errors), errors


@pytest.fixture
def record():
    return frontend_record()


# Figures

def test_grid_has_duplicates_and_uneven_steps(record):
    step = np.diff(record["time"])
    assert np.any(step == 0)
    assert step[step > 0].max() > 10 * step[step > 0].min()


def test_tone_and_offset(tmp_path, record):
    figures = measure_ok(write_record(tmp_path / "frontend.dat", record))
    assert figures["tone_mv"] == pytest.approx(20.0, rel=0.01)
    assert figures["residual_mv"] == pytest.approx(3.0, abs=0.1)
    assert figures["droop_mv"] == pytest.approx(0.0, abs=0.05)
    assert figures["residual_periods"] == PERIODS
    assert figures["hold_us"] == pytest.approx(254 * CYCLE * 1e6, abs=1e-3)


# Residual over the whole hold

def test_only_last_period_off(tmp_path):
    # The first three periods after READY hold only 8 us of the last period.
    path = write_record(tmp_path / "frontend.dat", frontend_record(profile=hold_profile(last=12.0)))
    figures = measure_ok(path)
    assert figures["residual_mv"] == pytest.approx(12.0, abs=0.1)
    assert figures["droop_mv"] == pytest.approx(9.0, abs=0.1)


def test_only_first_period_off(tmp_path):
    path = write_record(tmp_path / "frontend.dat", frontend_record(profile=hold_profile(first=12.0)))
    figures = measure_ok(path)
    assert figures["residual_mv"] == pytest.approx(12.0, abs=0.1)
    assert figures["droop_mv"] == pytest.approx(9.0, abs=0.1)


@pytest.mark.parametrize("first, middle, last, worst, droop", [
    (7, 3, -10, 10, 17),
    (-10, 3, 7, 10, 17),
    (10, 3, -7, 10, 17),
    (-7, 3, 10, 10, 17),
    (2, -7, 4, 7, 2),
    (4, -7, 2, 7, 2),
    (2, 9, 2, 9, 0),
])
def test_worst_period_offset(tmp_path, first, middle, last, worst, droop):
    record = frontend_record(profile=hold_profile(first=first, middle=middle, last=last))
    figures = measure_ok(write_record(tmp_path / "frontend.dat", record))
    assert figures["residual_mv"] == pytest.approx(worst, abs=0.1)
    assert figures["droop_mv"] == pytest.approx(droop, abs=0.1)
    assert figures["tone_mv"] == pytest.approx(20.0, rel=0.01)


def test_coarse_grid_ramp(tmp_path):
    # A 40 mV/ms ramp from 1 mV has means of 6, 16 and 26 mV over the periods
    # after READY and 35.6875 mV over the period that ends where EMIT falls,
    # 867.1875 us later at its middle. The 4 kHz component is 2 x slope /
    # omega. The supply ramps 50 uA/ms from 100 uA.
    figures = measure_ok(write_record(tmp_path / "frontend.dat", ramp_record(seed=3)))
    assert figures["residual_periods"] == PERIODS
    assert figures["residual_mv"] == pytest.approx(35.6875, abs=1e-3)
    assert figures["droop_mv"] == pytest.approx(29.6875, abs=1e-3)
    assert figures["tone_mv"] == pytest.approx(2 * 40.0 / (2 * math.pi * TONE_HZ) * 1e3, rel=1e-4)
    assert figures["iactive_ua"] == pytest.approx(118.75, abs=1e-3)


def test_offset_gives_no_tone_on_coarse_grid(tmp_path):
    record = frontend_record(seed=5, profile=hold_profile(middle=25.0), tone_mv=0.0, spacing=(5e-6, 25e-6))
    figures = measure_ok(write_record(tmp_path / "frontend.dat", record))
    assert figures["residual_mv"] == pytest.approx(25.0, abs=1e-3)
    assert figures["tone_mv"] < 1e-4


# True R_f

def test_ratio_of_test_corners():
    assert rf_ratio("tnom") == pytest.approx(1.0, abs=1e-12)
    assert rf_ratio("ss") > 1.05
    assert rf_ratio("ff") < 0.95


def test_tone_follows_true_rf(tmp_path):
    path = write_record(tmp_path / "frontend.dat", frontend_record())
    figures = measure_ok(path, corner="ss")
    assert figures["tone_sim_mv"] == pytest.approx(20.0, rel=0.01)
    assert figures["tone_mv"] == pytest.approx(20.0 * rf_ratio("ss"), rel=0.01)
    assert figures["rf_true_kohm"] / figures["rf_sim_kohm"] == pytest.approx(rf_ratio("ss"), rel=1e-6)


def test_only_feedback_share_scales(tmp_path):
    # 2 mV at the summing node and 5 mV across R_f
    path = write_record(tmp_path / "frontend.dat", frontend_record(profile=hold_profile(middle=7.0), input_mv=2.0))
    figures = measure_ok(path, corner="ss")
    assert figures["residual_sim_mv"] == pytest.approx(7.0, abs=0.05)
    assert figures["residual_mv"] == pytest.approx(2.0 + 5.0 * rf_ratio("ss"), abs=0.05)


def test_correction_never_lowers_residual(tmp_path):
    # 4 mV at the summing node against -3 mV across R_f: scaling R_f's share
    # up would lower the magnitude, so the simulated figure stands.
    path = write_record(tmp_path / "frontend.dat", frontend_record(profile=hold_profile(middle=1.0), input_mv=4.0))
    figures = measure_ok(path, corner="ss")
    assert figures["residual_mv"] == pytest.approx(1.0, abs=0.05)

    path = write_record(tmp_path / "hot.dat", frontend_record(profile=hold_profile(middle=10.0)))
    figures = measure_ok(path, corner="ff")
    assert figures["residual_mv"] == pytest.approx(10.0, abs=0.05)
    assert figures["tone_mv"] == pytest.approx(20.0 * rf_ratio("ff"), rel=0.01)


def test_droop_follows_true_rf(tmp_path):
    path = write_record(tmp_path / "frontend.dat", frontend_record(profile=hold_profile(last=12.0)))
    figures = measure_ok(path, corner="ss")
    assert figures["droop_sim_mv"] == pytest.approx(9.0, abs=0.1)
    assert figures["droop_mv"] == pytest.approx(9.0 * rf_ratio("ss"), abs=0.1)


@pytest.mark.parametrize("name", ["SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_TEMP", "SIGNOFF_RES"])
def test_missing_corner_variable_fails(tmp_path, monkeypatch, record, name):
    monkeypatch.delenv(name)
    assert_fails(write_record(tmp_path / "frontend.dat", record), name)


def test_missing_log_fails(tmp_path, record):
    path = write_record(tmp_path / "frontend.dat", record)
    code, figures, errors = run_script(SCRIPT, path, "--log", tmp_path / "absent.log")
    assert code == 2 and figures == {}
    assert "cannot read" in errors


def test_log_of_other_corner_fails(tmp_path, record, run_corner):
    path = write_record(tmp_path / "frontend.dat", record)
    log = write_log(tmp_path / "run.log", "ss")
    run_corner("ff")
    code, figures, errors = run_script(SCRIPT, path, "--log", log)
    assert code == 2 and figures == {}
    assert "lone copy" in errors


def test_ready_time(tmp_path, record):
    figures = measure_ok(write_record(tmp_path / "frontend.dat", record))
    release = sum(RELEASE) / 2
    assert figures["ready_us"] == pytest.approx((WAKE - release) * 1e6, abs=1e-3)


def test_supply_current_sign(tmp_path, record):
    figures = measure_ok(write_record(tmp_path / "frontend.dat", record))
    assert figures["iactive_ua"] == pytest.approx(170.0, rel=1e-3)

    record["i(vvdd)"] = -record["i(vvdd)"]
    figures = measure_ok(write_record(tmp_path / "flipped.dat", record))
    assert figures["iactive_ua"] == pytest.approx(-170.0, rel=1e-3)


def test_photodiode_node_range(tmp_path, record):
    figures = measure_ok(write_record(tmp_path / "frontend.dat", record))
    assert figures["p_min_v"] == pytest.approx(-0.12, abs=1e-6)
    assert figures["p_max_v"] == pytest.approx(1.85, abs=1e-6)


def test_vdd_and_tone_options(tmp_path):
    record = frontend_record(seed=7)
    for name in ("v(ready)", "v(sample)", "v(emit)", "v(pd)"):
        record[name] = record[name] * 1.62 / VDD
    path = write_record(tmp_path / "frontend.dat", record)
    release = sum(RELEASE) / 2
    figures = measure_ok(path, "--vdd", "1.62")
    assert figures["ready_us"] == pytest.approx((WAKE - release) * 1e6, abs=1e-3)
    assert figures["residual_periods"] == PERIODS

    # At the default supply the PD ramp is crossed earlier, 0.9 V of 1.62 V.
    figures = measure_ok(path)
    release = RELEASE[0] + (RELEASE[1] - RELEASE[0]) * (1.62 - 0.9) / 1.62
    assert figures["ready_us"] == pytest.approx((WAKE - release) * 1e6, abs=1e-3)

    figures = measure_ok(path, "--vdd", "1.62", "--tone-hz", "2000")
    assert figures["residual_periods"] == 1


def test_real_ngspice_record(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    run = subprocess.run(
        [ngspice, "-b", str(CASES / "wrdata_record.cir")],
        capture_output=True, text=True, cwd=tmp_path,
    )
    assert run.returncode == 0, run.stdout + run.stderr
    path = tmp_path / "frontend.dat"
    assert path.read_text().splitlines()[0].split() == COLUMNS

    figures = measure_ok(path)
    assert figures["ready_us"] == pytest.approx(17.455, abs=1e-3)
    assert figures["hold_us"] == pytest.approx(992.1875, abs=1e-3)
    assert figures["residual_periods"] == PERIODS
    assert figures["residual_mv"] == pytest.approx(3.0, abs=0.1)
    assert figures["droop_mv"] == pytest.approx(0.0, abs=0.05)
    assert figures["tone_mv"] == pytest.approx(20.0, rel=0.01)
    assert figures["iactive_ua"] == pytest.approx(180.0, rel=1e-3)
    assert figures["p_min_v"] == pytest.approx(-0.1, abs=1e-6)
    assert figures["p_max_v"] == pytest.approx(1.2, abs=1e-6)


# Missing edges

def test_ready_before_release_fails(tmp_path):
    record = frontend_record(ready_edges=((5.0e-6, VDD),))
    assert_fails(write_record(tmp_path / "frontend.dat", record), "READY is high .* before PD release")


def test_ready_glitch_before_release_fails(tmp_path):
    record = frontend_record(ready_edges=((4.0e-6, VDD), (6.0e-6, 0.0), (WAKE, VDD)))
    assert_fails(write_record(tmp_path / "frontend.dat", record), "READY is high .* before PD release")


def test_ready_never_rises_fails(tmp_path):
    record = frontend_record(ready_edges=())
    assert_fails(write_record(tmp_path / "frontend.dat", record), "READY never rises")


def test_pd_never_falls_fails(tmp_path):
    record = frontend_record(pd_falls=False)
    assert_fails(write_record(tmp_path / "frontend.dat", record), "PD never falls")


def test_emit_never_falls_fails(tmp_path):
    record = frontend_record(emit_edges=((WAKE, VDD),))
    assert_fails(write_record(tmp_path / "frontend.dat", record), "EMIT never falls")


def test_hold_shorter_than_period_fails(tmp_path, record):
    path = write_record(tmp_path / "frontend.dat", record)
    assert_fails(path, "shorter than one tone period", "--tone-hz", "1000")


# Broken records

@pytest.mark.parametrize("column", REQUIRED)
def test_missing_column_fails(tmp_path, record, column):
    columns = [name for name in COLUMNS if name != column]
    path = write_record(tmp_path / "frontend.dat", record, columns)
    assert_fails(path, re.escape(column) if column != "time" else "header")


def test_sample_column_is_not_needed(tmp_path, record):
    columns = [name for name in COLUMNS if name != "v(sample)"]
    figures = measure_ok(write_record(tmp_path / "frontend.dat", record, columns))
    assert figures["residual_mv"] == pytest.approx(3.0, abs=0.1)


def test_repeated_time_columns_fail(tmp_path, record):
    path = write_record(tmp_path / "frontend.dat", record)
    lines = path.read_text().splitlines()
    lines[0] = " time v(out) time v(vref) time v(ready)"
    path.write_text("\n".join(lines) + "\n")
    assert_fails(path, "wr_singlescale")


@pytest.mark.parametrize("field, reason", [
    ("1.2.3e-04", "cannot parse '1.2.3e-04'"),
    ("abc", "cannot parse 'abc'"),
    ("1_0", "cannot parse '1_0'"),
    ("0x10", "cannot parse '0x10'"),
    ("1.0e", "cannot parse '1.0e'"),
    ("nan", "nan in column v\\(emit\\)"),
    ("-nan", "-nan in column v\\(emit\\)"),
    ("inf", "inf in column v\\(emit\\)"),
    ("1e999", "inf in column v\\(emit\\)"),
])
def test_garbled_field_fails(tmp_path, record, field, reason):
    path = write_record(tmp_path / "frontend.dat", record)
    lines = path.read_text().splitlines()
    fields = lines[400].split()
    fields[COLUMNS.index("v(emit)")] = field
    lines[400] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(path, "line 401: " + reason)


@pytest.mark.parametrize("change, reason", [
    pytest.param(lambda line: line.rsplit(None, 1)[0], "short row, 10 of 11", id="short"),
    pytest.param(lambda line: line + " 1.0", "12 fields", id="long"),
    pytest.param(lambda line: "", "short row, 0 of 11", id="blank"),
    pytest.param(lambda line: line.replace("e-", "e -", 1), "12 fields", id="split-exponent"),
])
def test_garbled_line_fails(tmp_path, record, change, reason):
    path = write_record(tmp_path / "frontend.dat", record)
    lines = path.read_text().splitlines()
    lines[400] = change(lines[400])
    path.write_text("\n".join(lines) + "\n")
    assert_fails(path, "line 401: " + reason)


def test_time_stepping_back_fails(tmp_path, record):
    record["time"] = record["time"].copy()
    record["time"][500] = record["time"][498]
    assert np.diff(record["time"]).min() < 0
    assert_fails(write_record(tmp_path / "frontend.dat", record), "time steps back")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "frontend.dat"
    path.write_text("")
    assert_fails(path, "is empty")


def test_blank_file_fails(tmp_path):
    path = tmp_path / "frontend.dat"
    path.write_text("\n  \n")
    assert_fails(path, "is empty")


def test_header_only_fails(tmp_path, record):
    path = write_record(tmp_path / "frontend.dat", record)
    path.write_text(path.read_text().splitlines()[0] + "\n")
    assert_fails(path, "0 data rows")


def test_no_header_fails(tmp_path, record):
    path = write_record(tmp_path / "frontend.dat", record)
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    assert_fails(path, "wr_vecnames")


def test_missing_file_fails(tmp_path):
    assert_fails(tmp_path / "absent.dat", "cannot read")


# bgood and the clock phase


def with_bias(record, bias=BIAS, first_edge=None, clock=True):
    """Adds bgood rising at bias and a clock whose first rise after it comes at first_edge."""
    # A 5 ns grid between PD's release and the end of the forced window, where
    # the record has no breakpoint, resolves the edges of bgood and the clock.
    fine = np.arange(RELEASE[1] + 0.2e-6, WAKE - CYCLE - 0.2e-6, 5e-9)
    time = np.concatenate([record["time"], fine])
    order = np.argsort(time, kind="stable")
    coarse = record["time"]
    record = {name: np.concatenate([values, np.interp(fine, coarse, values)])[order]
              for name, values in record.items()}
    time = record["time"]
    record["v(bgood)"] = np.interp(time, [0.0, bias - 5e-9, bias + 5e-9, STOP], [0.0, 0.0, VDD, VDD])
    if clock:
        first = bias + CYCLE - 20e-9 if first_edge is None else first_edge
        phase = np.mod(time - first, CYCLE) / CYCLE
        record["v(clk)"] = np.where(phase < 0.5, VDD, 0.0)
    return record


def bias_columns(clock=True):
    return COLUMNS + (["v(clk)"] if clock else [])


def test_bias_timing(tmp_path, record):
    path = write_record(tmp_path / "frontend.dat", with_bias(record), bias_columns())
    figures = measure_ok(path, "--worst-phase")
    release = RELEASE[0] + (RELEASE[1] - RELEASE[0]) / 2
    assert figures["bias_good_us"] == pytest.approx((BIAS - release) * 1e6, abs=0.01)
    assert figures["ready_after_bias_us"] == pytest.approx((WAKE - BIAS) * 1e6, abs=0.01)
    assert figures["clock_after_bias_us"] == pytest.approx((CYCLE - 20e-9) * 1e6, abs=0.01)


def test_clock_column_is_optional(tmp_path, record):
    figures = measure_ok(write_record(tmp_path / "frontend.dat", record))
    assert figures["bias_good_us"] == pytest.approx((BIAS - RELEASE[0] - 0.05e-6) * 1e6, abs=0.01)
    path = write_record(tmp_path / "bgood.dat", with_bias(record, clock=False), bias_columns(clock=False))
    figures = measure_ok(path)
    assert "ready_after_bias_us" in figures and "clock_after_bias_us" not in figures


def test_early_clock_is_not_worst_phase(tmp_path, record):
    path = write_record(tmp_path / "frontend.dat", with_bias(record, first_edge=BIAS + CYCLE / 2), bias_columns())
    assert measure_ok(path)["clock_after_bias_us"] == pytest.approx(CYCLE / 2 * 1e6, abs=0.01)
    assert_fails(path, "not the worst phase", "--worst-phase")


def test_worst_phase_needs_bias_columns(tmp_path, record):
    assert_fails(write_record(tmp_path / "frontend.dat", record), "worst-phase wake needs", "--worst-phase")
    path = write_record(tmp_path / "bgood.dat", with_bias(record, clock=False), bias_columns(clock=False))
    assert_fails(path, "worst-phase wake needs", "--worst-phase")


def test_bgood_high_from_the_start_fails(tmp_path, record):
    early = with_bias(record)
    early["v(bgood)"] = np.full(early["time"].shape, VDD)
    path = write_record(tmp_path / "frontend.dat", early, bias_columns())
    assert_fails(path, "bgood does not rise between PD release and READY")


def test_bgood_after_ready_fails(tmp_path, record):
    late = with_bias(record)
    late["v(bgood)"] = np.where(late["time"] > WAKE + 2e-6, VDD, 0.0)
    path = write_record(tmp_path / "frontend.dat", late, bias_columns())
    assert_fails(path, "bias not good: bgood is at 0 V at 27.5 us, inside the first hold")
