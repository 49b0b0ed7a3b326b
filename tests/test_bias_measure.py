"""bgood checks of the frontend and wake measurements on the small records in tests/cases/bias."""

import re
from pathlib import Path

import pytest

from records import corner_variables, write_log
from script_runner import run_script

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "bias"
FRONTEND = ROOT / "benches" / "measure" / "frontend.py"
WAKE = ROOT / "benches" / "measure" / "wake.py"


@pytest.fixture(autouse=True)
def corner(monkeypatch):
    for name, value in corner_variables("tnom").items():
        monkeypatch.setenv(name, value)


def measure(script, record, tmp_path):
    log = write_log(tmp_path / "run.log", "tnom")
    return run_script(script, CASES / record, "--log", log)


def assert_fails(script, record, tmp_path, reason):
    code, figures, errors = measure(script, record, tmp_path)
    assert code == 2 and figures == {}, errors
    assert re.search(reason, errors), errors


# frontend.py

def test_frontend_bias_good_over_the_hold(tmp_path):
    code, figures, errors = measure(FRONTEND, "frontend_good.dat", tmp_path)
    assert code == 0, errors
    assert figures["residual_mv"] == pytest.approx(3.0, abs=0.01)
    assert figures["bias_good_us"] == pytest.approx(1.955, abs=0.01)


def test_frontend_bgood_dip_in_the_hold_fails(tmp_path):
    assert_fails(FRONTEND, "frontend_bgood_dips.dat", tmp_path,
                 r"bias not good: bgood is at 0\.2 V at 400\.01 us, inside the first hold from 27\.5\d* to 1019\.69\d* us")


def test_frontend_without_bgood_fails(tmp_path):
    assert_fails(FRONTEND, "frontend_no_bgood.dat", tmp_path, r"missing column v\(bgood\)")


def test_frontend_garbled_bgood_fails(tmp_path):
    assert_fails(FRONTEND, "frontend_garbled_bgood.dat", tmp_path, r"line 9: cannot parse '1\.8OOe\+00' in column v\(bgood\)")


# wake.py

def test_wake_chatter_on_the_ramp_is_not_steady(tmp_path):
    code, figures, errors = measure(WAKE, "wake_chatter_on_ramp.dat", tmp_path)
    assert code == 0, errors
    assert figures["bgood_rises"] == 2 and figures["bgood_falls"] == 1
    assert figures["bgood_falls_steady"] == 0
    assert figures["bgood_rise_us"] == pytest.approx(162.17, abs=0.01)
    assert figures["iref95_us"] == pytest.approx(190.0, abs=0.01)
    assert figures["ready_after_iref95_us"] == pytest.approx(17.165, abs=0.01)
    assert figures["residual_mv"] == pytest.approx(4.0, abs=0.01)


def test_wake_fall_at_full_iref_counts(tmp_path):
    code, figures, errors = measure(WAKE, "wake_fall_at_full_iref.dat", tmp_path)
    assert code == 0, errors
    assert figures["bgood_falls"] == 2 and figures["bgood_falls_steady"] == 1


def test_wake_fall_in_the_hold_fails_with_the_edges(tmp_path):
    assert_fails(WAKE, "wake_fall_in_hold.dat", tmp_path,
                 r"bias not good: bgood is at 0\.3 V at 600\.01 us, inside the first hold .*"
                 r"\(bgood rose 3 and fell 2 times, first at 162\.17 us")


def test_wake_without_bgood_fails(tmp_path):
    assert_fails(WAKE, "frontend_good.dat", tmp_path, r"missing column v\(ireflevel\)")
