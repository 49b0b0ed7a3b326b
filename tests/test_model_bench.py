"""Tests of the model bench's own arithmetic: printed figures, lone R_f copies and the transistor run's Zt."""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from records import corner_variables, rf_ratio, steps, write_log, write_record

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model" / "run.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

VDD = 1.8
CYCLE = 1 / 256e3
READY = 20e-6 + CYCLE
EMIT_OFF = 20e-6 + 253 * CYCLE
COLUMNS = ["time", "v(out)", "v(vref)", "v(xtop.sum)", "v(sample)", "v(emit)", "v(ready)", "tone"]


def transient_record(input_ohm=2e3, feedback_ohm=100e3):
    time = np.arange(0, 1.1e-3, 0.5e-6)
    edges = np.array([20e-6, READY, EMIT_OFF])
    time = np.sort(np.concatenate([time, edges, edges]))
    after = np.zeros(time.shape, bool)
    after[1:] = time[1:] == time[:-1]
    emit = steps(time, after, 0.0, [(READY, VDD), (EMIT_OFF, 0.0)])
    tone = 0.2e-6 * np.sin(2 * np.pi * 4000 * time) * emit / VDD
    vref = np.full(time.shape, 0.48)
    summing = vref + input_ohm * tone + 1e-3
    return {
        "time": time,
        "v(out)": summing + feedback_ohm * tone + 2e-3,
        "v(vref)": vref,
        "v(xtop.sum)": summing,
        "v(sample)": steps(time, after, VDD, [(20e-6, 0.0)]),
        "v(emit)": emit,
        "v(ready)": steps(time, after, 0.0, [(READY, VDD)]),
        "tone": tone,
    }


@pytest.mark.parametrize("corner", ["ss", "ff"])
def test_only_feedback_share_follows_true_rf(tmp_path, monkeypatch, corner):
    for name, value in corner_variables(corner).items():
        monkeypatch.setenv(name, value)
    path = write_record(tmp_path / "transient.dat", transient_record(), COLUMNS)
    log = write_log(tmp_path / "transient.log", corner)
    true, simulated = bench.shares_transimpedance(path, log, VDD)
    assert abs(simulated) == pytest.approx(102e3, rel=1e-4)
    assert abs(true) == pytest.approx(2e3 + rf_ratio(corner) * 100e3, rel=1e-4)
    assert abs(math.degrees(np.angle(true))) < 0.01


def test_sign_of_the_shares(tmp_path, monkeypatch):
    for name, value in corner_variables("ss").items():
        monkeypatch.setenv(name, value)
    path = write_record(tmp_path / "transient.dat", transient_record(input_ohm=-2e3), COLUMNS)
    true, _ = bench.shares_transimpedance(path, write_log(tmp_path / "transient.log", "ss"), VDD)
    assert abs(true) == pytest.approx(-2e3 + rf_ratio("ss") * 100e3, rel=1e-4)


def test_missing_summing_node_fails(tmp_path, monkeypatch):
    for name, value in corner_variables("ss").items():
        monkeypatch.setenv(name, value)
    columns = [name for name in COLUMNS if name != "v(xtop.sum)"]
    path = write_record(tmp_path / "transient.dat", transient_record(), columns)
    with pytest.raises(bench.BenchError, match="no column v\\(xtop.sum\\)"):
        bench.shares_transimpedance(path, write_log(tmp_path / "transient.log", "ss"), VDD)


def test_printed_takes_the_last_value():
    text = "pole_hz = 1.0e5\nnoise\npole_hz = 6.4e5\ntau_mem_s = 2.2e-07\n"
    assert bench.printed(text, ["pole_hz", "tau_mem_s"], "deck") == {"pole_hz": 6.4e5, "tau_mem_s": 2.2e-7}


@pytest.mark.parametrize("text", ["tau_mem_s = 2.2e-07\n", "pole_hz = nan\n", "pole_hz = 1.0e5x\n", ""])
def test_printed_missing_or_garbled_fails(text):
    with pytest.raises(bench.BenchError, match="prints no pole_hz"):
        bench.printed(text, ["pole_hz"], "deck")


def test_lone_copies_follow_the_drawn_rf(tmp_path):
    path = tmp_path / "rf_copies.spice"
    bench.lone_copies(path)
    lines = path.read_text().splitlines()
    assert "Xrx rx 0 0 sky130_fd_pr__res_xhigh_po w=0.69 l=16.57" in lines
    assert "Xrh rh 0 0 sky130_fd_pr__res_high_po w=0.69 l=109.3" in lines


@pytest.mark.parametrize("bgood_s, trip, delay", [(0.76e-6, 7.6e-6, 0.0), (1.3e-6, 10e-6, 0.3e-6)])
def test_bias_trip_on_the_ramp_and_after_it(bgood_s, trip, delay):
    assert bench.bias_trip(bgood_s) == pytest.approx((trip, delay), abs=1e-15)


def test_bgood_before_release_fails():
    with pytest.raises(bench.BenchError, match="not after it"):
        bench.bias_trip(-1e-7)


@pytest.mark.parametrize("bgood_v, passes", [(1.2, True), (0.9, False), (0.1, False)])
def test_block_runs_need_the_bias(bgood_v, passes):
    values = {"bgood_min_v": bgood_v}
    if passes:
        bench.require_bias(values, VDD, "memory.sp", "over the hold")
    else:
        with pytest.raises(bench.BenchError, match="memory.sp: bias not good"):
            bench.require_bias(values, VDD, "memory.sp", "over the hold")
