"""Tests of the biasloss bench measurement on records with known edges."""

import re
from pathlib import Path

import numpy as np
import pytest

from records import steps, write_record
from script_runner import run_script

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "measure" / "biasloss.py"
COLUMNS = ["time", "v(out)", "v(vref)", "v(ready)", "v(sample)", "v(emit)", "v(p)", "v(bgood)"]

VDD = 1.8
WAKE, LOST, DROPPED, BACK, REWAKE = 30e-6, 150e-6, 158e-6, 190e-6, 207e-6
STOP = 480e-6


def loss_record(ready=None, bgood=None, offset_mv=3.0, stop=STOP):
    edges = [WAKE, LOST, DROPPED, BACK, REWAKE]
    grid = np.linspace(0.0, stop, 9601)
    time = np.sort(np.concatenate([grid, edges, edges]))
    after = np.zeros(time.shape, bool)
    after[1:] = time[1:] == time[:-1]
    ready = ready or [(WAKE, VDD), (DROPPED, 0.0), (REWAKE, VDD)]
    bgood = bgood or [(2e-6, VDD), (LOST, 0.0), (BACK, VDD)]
    vref = np.full(time.shape, 0.48)

    # OUT carries the gated tone, which averages out over a whole period
    held = steps(time, after, 0.0, [(REWAKE, 1.0)])
    out = vref + held * (offset_mv * 1e-3 + 0.02 * np.sin(2 * np.pi * 4000 * (time - REWAKE) + 0.3))
    return {
        "time": time,
        "v(out)": out,
        "v(vref)": vref,
        "v(ready)": steps(time, after, 0.0, ready),
        "v(sample)": steps(time, after, VDD, [(WAKE - 3.9e-6, 0.0), (DROPPED, VDD), (REWAKE - 3.9e-6, 0.0)]),
        "v(emit)": steps(time, after, 0.0, [(WAKE, VDD), (DROPPED, 0.0), (REWAKE, VDD)]),
        "v(p)": 0.48 + 0.1 * np.sin(2 * np.pi * 10e3 * time),
        "v(bgood)": steps(time, after, 0.0, bgood),
    }


def measure(tmp_path, record, columns=COLUMNS):
    path = write_record(tmp_path / "biasloss.dat", record, columns)
    return run_script(SCRIPT, path)


def assert_fails(tmp_path, record, reason, columns=COLUMNS):
    code, figures, errors = measure(tmp_path, record, columns)
    assert code == 2 and figures == {}
    assert re.search(reason, errors), errors


def test_figures(tmp_path):
    code, figures, errors = measure(tmp_path, loss_record())
    assert code == 0, errors
    assert figures["ready_drop_us"] == pytest.approx((DROPPED - LOST) * 1e6, abs=1e-3)
    assert figures["sample_rise_us"] == pytest.approx((DROPPED - LOST) * 1e6, abs=1e-3)
    assert figures["rewake_us"] == pytest.approx((REWAKE - BACK) * 1e6, abs=1e-3)
    assert figures["rewake_residual_mv"] == pytest.approx(3.0, abs=0.01)
    assert figures["p_min_v"] == pytest.approx(0.38, abs=1e-3)
    assert figures["p_max_v"] == pytest.approx(0.58, abs=1e-3)


def test_residual_is_a_magnitude(tmp_path):
    code, figures, _ = measure(tmp_path, loss_record(offset_mv=-6.0))
    assert code == 0 and figures["rewake_residual_mv"] == pytest.approx(6.0, abs=0.01)


def test_ready_never_falls_fails(tmp_path):
    assert_fails(tmp_path, loss_record(ready=[(WAKE, VDD)]), "READY never falls")


def test_ready_falling_before_bgood_fails(tmp_path):
    record = loss_record(ready=[(WAKE, VDD), (LOST - 20e-6, 0.0), (LOST - 10e-6, VDD), (DROPPED, 0.0), (REWAKE, VDD)])
    assert_fails(tmp_path, record, "READY falls .* before bgood")


def test_bgood_never_falls_fails(tmp_path):
    assert_fails(tmp_path, loss_record(bgood=[(2e-6, VDD)]), "bgood never falls")


def test_bgood_back_before_ready_falls_fails(tmp_path):
    record = loss_record(bgood=[(2e-6, VDD), (LOST, 0.0), (LOST + 2e-6, VDD)])
    assert_fails(tmp_path, record, "before READY falls")


def test_never_rewakes_fails(tmp_path):
    assert_fails(tmp_path, loss_record(ready=[(WAKE, VDD), (DROPPED, 0.0)]), "READY never rises again")


def test_short_record_fails(tmp_path):
    assert_fails(tmp_path, loss_record(stop=300e-6), "before a whole tone period")


@pytest.mark.parametrize("column", COLUMNS[1:])
def test_missing_column_fails(tmp_path, column):
    columns = [name for name in COLUMNS if name != column]
    assert_fails(tmp_path, loss_record(), f"missing column {re.escape(column)}", columns)


def test_garbled_record_fails(tmp_path):
    path = write_record(tmp_path / "biasloss.dat", loss_record(), COLUMNS)
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, figures, errors = run_script(SCRIPT, path)
    assert code == 2 and figures == {} and "cannot parse" in errors


def test_missing_record_fails(tmp_path):
    code, figures, errors = run_script(SCRIPT, tmp_path / "none.dat")
    assert code == 2 and figures == {} and "cannot read" in errors


def test_bgood_lost_after_rewake_fails(tmp_path):
    record = loss_record(bgood=[(2e-6, VDD), (LOST, 0.0), (BACK, VDD), (REWAKE + 100e-6, 0.0)])
    assert_fails(tmp_path, record, "bias not good: .* inside the tone period after READY rises again")
