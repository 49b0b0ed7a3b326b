"""Tests of the supply bench measurement on records with known figures."""

import math
import os
import re
from pathlib import Path

import numpy as np
import pytest

from records import corner_variables, rf_ratio, steps, write_log, write_record
from script_runner import run_script

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "measure" / "supply.py"

COLUMNS = ["time", "v(out)", "v(vref)", "v(xtop.sum)", "v(ready)", "v(sample)", "v(emit)", "v(pd)", "v(vdd)",
           "v(bgood)"]

VDD = 1.8
RIPPLE_HZ = 4000.0
CALIBRATION_HZ = 8000.0
CALIBRATION_A = 0.2e-6
ZT_OHM = 95e3
CYCLE = 1 / 256e3
RELEASE = (10.0e-6, 10.1e-6)
WAKE = 27.5e-6
HOLD_END = WAKE + 252 * CYCLE
STOP = 1.06e-3
PERIODS = 3


def time_grid(seed, breakpoints):
    rng = np.random.default_rng(seed)
    gaps = rng.uniform(0.1e-6, 2.5e-6, size=int(STOP / 0.1e-6))
    grid = np.concatenate([[0.0], np.cumsum(gaps)])
    grid = grid[grid < STOP]

    # Breakpoints come twice, the level before the edge first
    points = np.array(sorted(set(breakpoints)) + [STOP])
    time = np.concatenate([grid, points, points])
    after = np.concatenate([np.ones_like(grid), np.zeros_like(points), np.ones_like(points)])
    order = np.lexsort((after, time))
    return time[order], after[order].astype(bool)


def supply_record(seed=1, out_mv=5.0, vref_mv=0.0, input_mv=0.0, drift_mv=0.0, vdd_mv=10.0, phase=0.7, zt_ohm=ZT_OHM):
    """OUT - VREF carries out_mv of ripple and the calibration current through zt_ohm, VREF vref_mv in phase with
    vdd, and OUT drifts by drift_mv over the hold."""
    time, after = time_grid(seed, [*RELEASE, WAKE, HOLD_END])
    ripple = np.sin(2 * math.pi * RIPPLE_HZ * time)

    pd = np.interp(time, [0.0, RELEASE[0], RELEASE[1], STOP], [VDD, VDD, 0.0, 0.0])
    sample = steps(time, after, VDD, [(WAKE - CYCLE, 0.0), (HOLD_END + CYCLE, VDD)])
    ready = steps(time, after, 0.0, [(WAKE, VDD)])
    emit = steps(time, after, 0.0, [(WAKE, VDD), (HOLD_END, 0.0)])

    # Larger ripple outside the hold, which must not leak in
    held = steps(time, after, 0.0, [(WAKE, 1.0), (HOLD_END, 0.0)])
    vref = 0.45 + vref_mv * 1e-3 * ripple
    offset = (1e-3 + drift_mv * 1e-3 * (time - WAKE) / (HOLD_END - WAKE)) * held
    tone = out_mv * 1e-3 * np.sin(2 * math.pi * RIPPLE_HZ * (time - WAKE) + phase)
    calibration = zt_ohm * CALIBRATION_A * np.sin(2 * math.pi * CALIBRATION_HZ * time + 0.3)
    out = vref + offset + tone * held + calibration + 40e-3 * ripple * (1 - held)
    summing = vref + input_mv * 1e-3 * np.sin(2 * math.pi * RIPPLE_HZ * (time - WAKE) + phase)
    supply = VDD + vdd_mv * 1e-3 * ripple

    bgood = steps(time, after, 0.0, [(RELEASE[1] + 1.5e-6, VDD)])

    values = [time, out, vref, summing, ready, sample, emit, pd, supply, bgood]
    return dict(zip(COLUMNS, values))


@pytest.fixture(autouse=True)
def corner(monkeypatch):
    def use(name):
        for variable, value in corner_variables(name).items():
            monkeypatch.setenv(variable, value)
    use("tnom")
    return use


def measure(path, *options):
    log = write_log(path.parent / "run.log", os.environ["SIGNOFF_CORNER"])
    return run_script(SCRIPT, path, "--log", log, *options)


def measure_ok(path, *options):
    code, figures, errors = measure(path, *options)
    assert code == 0, errors
    return figures


def assert_fails(path, reason, *options):
    code, figures, errors = measure(path, *options)
    assert code == 2
    assert figures == {}
    assert re.search(reason, errors), errors


# Known answers

def test_known_ripple(tmp_path):
    figures = measure_ok(write_record(tmp_path / "supply.dat", supply_record(out_mv=5.0), COLUMNS))
    assert figures["ripple_na"] == pytest.approx(5e-3 / ZT_OHM * 1e9, rel=2e-3)
    assert figures["ripple_vref_na"] == pytest.approx(5e-3 / ZT_OHM * 1e9, rel=2e-3)
    assert figures["zt_kohm"] == pytest.approx(ZT_OHM / 1e3, rel=2e-3)
    assert figures["vdd_ripple_mv"] == pytest.approx(10.0, rel=2e-3)
    assert figures["ripple_periods"] == PERIODS


@pytest.mark.parametrize("out_mv", [2.0, 4.0])
def test_scales_with_the_ripple(tmp_path, out_mv):
    # Twice the ripple must read twice the current.
    figures = measure_ok(write_record(tmp_path / "supply.dat", supply_record(out_mv=out_mv), COLUMNS))
    assert figures["ripple_na"] == pytest.approx(out_mv * 1e-3 / ZT_OHM * 1e9, rel=2e-3)


@pytest.mark.parametrize("zt_ohm", [60e3, 120e3])
def test_referred_through_the_calibration(tmp_path, zt_ohm):
    # Twice the transimpedance must read half the current.
    figures = measure_ok(write_record(tmp_path / "supply.dat", supply_record(out_mv=3.0, zt_ohm=zt_ohm), COLUMNS))
    assert figures["ripple_na"] == pytest.approx(3e-3 / zt_ohm * 1e9, rel=2e-3)


def test_drift_is_not_ripple(tmp_path):
    # 5 mV of drift over the hold alone would read as 0.4 mV of 4 kHz.
    figures = measure_ok(write_record(tmp_path / "supply.dat", supply_record(out_mv=1.0, drift_mv=5.0), COLUMNS))
    assert figures["ripple_na"] == pytest.approx(1e-3 / ZT_OHM * 1e9, rel=5e-3)


@pytest.mark.parametrize("vref_mv", [0.6, -0.6])
def test_larger_of_vref_and_vss(tmp_path, vref_mv):
    # VREF's ripple adds to OUT against vss in phase and takes away out of phase.
    record = supply_record(out_mv=2.0, vref_mv=vref_mv, phase=2 * math.pi * RIPPLE_HZ * WAKE)
    figures = measure_ok(write_record(tmp_path / "supply.dat", record, COLUMNS))
    scale = 1e6 / ZT_OHM
    assert figures["ripple_vref_na"] == pytest.approx(2.0 * scale, rel=5e-3)
    assert figures["ripple_vss_na"] == pytest.approx((2.0 + vref_mv) * scale, rel=5e-3)
    assert figures["ripple_na"] == pytest.approx(max(2.0, 2.0 + vref_mv) * scale, rel=5e-3)
    assert figures["vref_ripple_mv"] == pytest.approx(abs(vref_mv), rel=5e-3)


@pytest.mark.parametrize("corner_name", ["ss", "ff"])
def test_true_feedback_resistor(tmp_path, corner, corner_name):
    # The ripple and the calibration both sit across R_f, so the current stays that of the simulation.
    corner(corner_name)
    figures = measure_ok(write_record(tmp_path / "supply.dat", supply_record(out_mv=5.0), COLUMNS))
    assert figures["ripple_na"] == pytest.approx(5e-3 / ZT_OHM * 1e9, rel=2e-3)
    assert figures["zt_kohm"] == pytest.approx(rf_ratio(corner_name) * ZT_OHM / 1e3, rel=2e-3)
    assert figures["rf_true_kohm"] / figures["rf_sim_kohm"] == pytest.approx(rf_ratio(corner_name), rel=1e-6)


def test_input_share_is_not_scaled(tmp_path, corner):
    # At the summing node the ripple does not follow R_f, so it reads smaller through the larger true R_f.
    corner("ss")
    record = supply_record(out_mv=3.0, input_mv=3.0)
    figures = measure_ok(write_record(tmp_path / "supply.dat", record, COLUMNS))
    assert figures["ripple_na"] == pytest.approx(3e-3 / (rf_ratio("ss") * ZT_OHM) * 1e9, rel=5e-3)
    assert figures["ripple_sim_na"] == pytest.approx(3e-3 / ZT_OHM * 1e9, rel=5e-3)


# Records that must fail

def test_missing_file(tmp_path):
    assert_fails(tmp_path / "supply.dat", "cannot read")


def test_missing_column(tmp_path):
    columns = [name for name in COLUMNS if name != "v(vdd)"]
    assert_fails(write_record(tmp_path / "supply.dat", supply_record(), columns), "missing column v\\(vdd\\)")


def test_garbled_field(tmp_path):
    path = write_record(tmp_path / "supply.dat", supply_record(), COLUMNS)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(path, "line 101: cannot parse")


def test_no_calibration_current(tmp_path):
    assert_fails(write_record(tmp_path / "supply.dat", supply_record(zt_ohm=0.0), COLUMNS), "calibration current")


def test_no_ripple_on_vdd(tmp_path):
    assert_fails(write_record(tmp_path / "supply.dat", supply_record(vdd_mv=0.0), COLUMNS), "vdd carries")


def test_ready_never_rises(tmp_path):
    record = supply_record()
    record["v(ready)"] = np.zeros_like(record["time"])
    assert_fails(write_record(tmp_path / "supply.dat", record, COLUMNS), "READY never rises")


def test_missing_resistor_copies(tmp_path):
    path = write_record(tmp_path / "supply.dat", supply_record(), COLUMNS)
    log = tmp_path / "run.log"
    log.write_text("rf_xhigh_sim_ohm = 52268\n")
    code, figures, errors = run_script(SCRIPT, path, "--log", log)
    assert code == 2 and figures == {}
    assert "prints no rf_high_sim_ohm" in errors


def test_bgood_low_in_the_hold_fails(tmp_path):
    record = supply_record()
    record["v(bgood)"] = np.where(record["time"] > 500e-6, 0.0, VDD)
    assert_fails(write_record(tmp_path / "supply.dat", record, COLUMNS), "bias not good: .* inside the periods")
