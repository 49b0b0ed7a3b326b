"""Tests of the tia bench's transimpedance correction on logs with known figures."""

import sys
from pathlib import Path

import pytest

from script_runner import run_script

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "measure" / "tia.py"
sys.path.insert(0, str(ROOT / "benches" / "measure"))

from feedback import Kit, feedback_parts, pdk_models  # noqa: E402

CORNERS = {
    "ss": {"SIGNOFF_CORNER": "ss", "SIGNOFF_PROCESS": "ss", "SIGNOFF_TEMP": "-40", "SIGNOFF_RES": "high"},
    "ff": {"SIGNOFF_CORNER": "ff", "SIGNOFF_PROCESS": "ff", "SIGNOFF_TEMP": "85", "SIGNOFF_RES": "low"},
    "tnom": {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "25", "SIGNOFF_RES": "typ"},
}


def segments(fet, res, temp, as_simulated):
    kit = Kit(pdk_models(), fet, res)
    return [kit.resistance(device, width, length, temp, as_simulated=as_simulated)
            for device, width, length in feedback_parts()]


def write_log(path, zt_sim_kohm, fet, res, temp):
    xhigh, high = segments(fet, res, temp, as_simulated=True)
    lines = ["least headroom: xtia.xmn3"]
    if zt_sim_kohm is not None:
        lines.append(f"zt_sim_kohm = {zt_sim_kohm:.10e}")
    lines += [f"rf_xhigh_sim_ohm = {xhigh:.10e}", f"rf_high_sim_ohm = {high:.10e}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def measure(monkeypatch, corner, path):
    for name, value in CORNERS[corner].items():
        monkeypatch.setenv(name, value)
    return run_script(SCRIPT, path)


@pytest.mark.parametrize("corner, fet, res, temp", [("ss", "ss", "high", -40.0), ("ff", "ff", "low", 85.0)])
def test_zt_follows_true_rf(tmp_path, monkeypatch, corner, fet, res, temp):
    path = write_log(tmp_path / "run.log", 100.0, fet, res, temp)
    code, figures, errors = measure(monkeypatch, corner, path)
    assert code == 0, errors

    true = sum(segments(fet, res, temp, as_simulated=False))
    simulated = sum(segments(fet, res, temp, as_simulated=True))
    assert figures["rf_true_kohm"] == pytest.approx(true / 1e3, rel=1e-6)
    assert figures["rf_sim_kohm"] == pytest.approx(simulated / 1e3, rel=1e-6)
    assert figures["zt_kohm"] == pytest.approx(100.0 * true / simulated, rel=1e-6)


def test_ratio_direction(tmp_path, monkeypatch):
    # Cold, the true R_f is about 9% above the simulated one, and hot about
    # 6% below, so a swapped ratio moves zt the wrong way.
    cold = measure(monkeypatch, "ss", write_log(tmp_path / "cold.log", 100.0, "ss", "high", -40.0))[1]
    hot = measure(monkeypatch, "ff", write_log(tmp_path / "hot.log", 100.0, "ff", "low", 85.0))[1]
    assert 108.0 < cold["zt_kohm"] < 111.0
    assert 92.0 < hot["zt_kohm"] < 95.5


def test_no_correction_at_tnom(tmp_path, monkeypatch):
    path = write_log(tmp_path / "run.log", 98.5, "tt", "nom", 25.0)
    code, figures, errors = measure(monkeypatch, "tnom", path)
    assert code == 0, errors
    assert figures["zt_kohm"] == pytest.approx(98.5, rel=1e-9)


def test_missing_zt_fails(tmp_path, monkeypatch):
    path = write_log(tmp_path / "run.log", None, "ss", "high", -40.0)
    code, figures, errors = measure(monkeypatch, "ss", path)
    assert code == 2 and figures == {}
    assert "prints no zt_sim_kohm" in errors


def test_garbled_zt_fails(tmp_path, monkeypatch):
    path = write_log(tmp_path / "run.log", 100.0, "ss", "high", -40.0)
    path.write_text(path.read_text().replace("zt_sim_kohm = 1.0", "zt_sim_kohm = 1.0.", 1))
    code, figures, errors = measure(monkeypatch, "ss", path)
    assert code == 2 and figures == {}
    assert "zt_sim_kohm is 1.0." in errors


@pytest.mark.parametrize("name", ["SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_TEMP", "SIGNOFF_RES"])
def test_missing_corner_variable_fails(tmp_path, monkeypatch, name):
    path = write_log(tmp_path / "run.log", 100.0, "ss", "high", -40.0)
    for key, value in CORNERS["ss"].items():
        monkeypatch.setenv(key, value)
    monkeypatch.delenv(name)
    code, figures, errors = run_script(SCRIPT, path)
    assert code == 2 and figures == {}
    assert name in errors


def test_wrong_corner_fails(tmp_path, monkeypatch):
    # Values of an ss run read as ff
    path = write_log(tmp_path / "run.log", 100.0, "ss", "high", -40.0)
    code, figures, errors = measure(monkeypatch, "ff", path)
    assert code == 2 and figures == {}
    assert "lone copy of xrf1" in errors


def test_missing_log_fails(tmp_path, monkeypatch):
    code, figures, errors = measure(monkeypatch, "ss", tmp_path / "absent.log")
    assert code == 2 and figures == {}
    assert "cannot read" in errors
