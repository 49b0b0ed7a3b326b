"""Operating-point checks of the hold benches."""
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = "signoff/photofront.toml"


def run_bench(bench, *extra):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    result = subprocess.run(
        ["signoff", "sim", CONFIG, bench, "--corner", "tt", *extra],
        cwd=ROOT, capture_output=True, text=True, timeout=600)
    return result.stdout + result.stderr


def figures(output, name):
    return re.findall(rf"\b{name}=([-0-9.e+]+)", output)


def test_tia_with_servo_gives_figures():
    output = run_bench("tia")
    assert figures(output, "zt_kohm"), output
    assert figures(output, "pm_deg"), output


def test_tia_without_servo_fails_its_operating_point():
    # held has no DC path without the servo, so OUT and the held current leave
    # their targets and the deck must withhold every figure.
    output = run_bench("tia", "--at", "servo_gm=0")
    assert not figures(output, "zt_kohm"), output
    assert not figures(output, "pm_deg"), output
    log = next((ROOT / "build/signoff/photofront.sim.tia/spec/tia").glob("tt_servo_gm*/run.log"))
    text = log.read_text()
    assert "operating point: OUT is off VREF by more than 5 mV" in text
    assert "operating point check failed, no figures" in text


def test_settle_without_bias_gives_no_figures(tmp_path):
    # With no IREF bgood never rises, and the light through the P clamp would
    # otherwise read as a settled current.
    output = run_bench("settle", "--at", "iref_amp=0", "--out", str(tmp_path))
    for name in ("settle_us", "settle_hold_step_us", "p_overload_mv"):
        assert not figures(output, name), output
    log = next((tmp_path / "spec/settle").glob("tt_iref_amp*/run.log"))
    assert "bias not good: bgood is below vdd/2 at 30 us, inside the windows and holds measured" in log.read_text()
