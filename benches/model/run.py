#!/usr/bin/env python3
"""model bench: block runs at the corner, the real-number model, and the transistor run it is held to."""

import argparse
import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(ROOT / "benches" / "measure"))
sys.path.insert(0, str(ROOT / "model"))

from feedback import FEEDBACK_INSTANCES, ModelError, correction_from_run, feedback_parts  # noqa: E402
from measure import MeasureError, read_record, transimpedance  # noqa: E402
from simulate import SimulationError, simulate  # noqa: E402

NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
TONE_HZ = 4000.0
IREF_A = 10e-6
IREF_RAMP_S = 1e-6
TONE_A = 0.2e-6
LIGHT_A = 20e-6


class BenchError(Exception):
    pass


# ngspice runs

def lone_copies(path):
    """Lone copies of R_f's segments, drawn as pf_tia draws them, for the tempco that ngspice drops."""
    sources = {"xrf1": "rx", "xrf2": "rh"}
    lines = ["* lone copies of the R_f segments, geometry read from pf_tia"]
    for instance, (device, width, length) in zip(FEEDBACK_INSTANCES, feedback_parts()):
        node = sources[instance]
        lines += [f"V{node} {node} 0 10m", f"X{node} {node} 0 0 {device} w={width:g} l={length:g}"]
    path.write_text("\n".join(lines) + "\n")


def run_deck(name, folder):
    deck = HERE / f"{name}.sp"
    log = folder / f"{name}.log"
    environment = dict(os.environ, ROOT=str(ROOT))
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {name}.sp; see {log}")
    errors = [line for line in text.splitlines() if re.match(r"\s*(Error|.*failed!)", line)]
    if errors:
        raise BenchError(f"{name}.sp: {errors[0].strip()}; see {log}")
    return log, text


def require_bias(values, vdd, where, what):
    """Fails unless bgood stayed above vdd/2 where the block run measured."""
    if not values["bgood_min_v"] > vdd / 2:
        raise BenchError(f"{where}: bias not good, bgood is at {values['bgood_min_v']:.4g} V {what}, "
                         f"below vdd/2, so no figures")


def printed(text, names, where):
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", text, re.MULTILINE)
        if not found:
            raise BenchError(f"{where} prints no {name}")
        value = float(found[-1])
        if not math.isfinite(value):
            raise BenchError(f"{where}: {name} is {value}")
        values[name] = value
    return values


# Parameters from the block runs

def hold_parameters(folder, vdd):
    log, text = run_deck("hold_ac", folder)
    values = printed(text, ["vout_err_mv", "is_err_ua", "vref_v", "zin_re_ohm", "zin_im_ohm",
                            "zfb_re_ohm", "zfb_im_ohm", "pole_hz", "bgood_min_v"], "hold_ac.sp")
    require_bias(values, vdd, "hold_ac.sp", "at the operating point")
    if abs(values["vout_err_mv"]) > 5:
        raise BenchError(f"hold_ac.sp: OUT is {values['vout_err_mv']:.3g} mV off VREF, more than 5 mV")
    if abs(values["is_err_ua"]) > 0.2:
        raise BenchError(f"hold_ac.sp: held current {values['is_err_ua']:.3g} uA off 20 uA, more than 1%")

    # Only the share across R_f scales with the true R_f
    rf_true, rf_simulated = correction_from_run(log)
    ratio = rf_true / rf_simulated
    share_in = complex(values["zin_re_ohm"], values["zin_im_ohm"])
    share_fb = complex(values["zfb_re_ohm"], values["zfb_im_ohm"])
    zt_4k = abs(share_in + ratio * share_fb)
    pole = values["pole_hz"]
    return {
        "vref_v0": values["vref_v"],
        "zt_ohm": zt_4k * math.hypot(1.0, TONE_HZ / pole),
        "tia_pole_hz": pole,
    }, {"zt_sim_4k_ohm": abs(share_in + share_fb), "rf_ratio": ratio}


def memory_parameters(folder, zt_sim_ohm, vdd):
    _, text = run_deck("memory", folder)
    values = printed(text, ["bgood_after_release_s", "is_error_a", "out_hold_v", "droop_a_per_s", "tau_mem_s",
                            "bgood_min_v"], "memory.sp")
    require_bias(values, vdd, "memory.sp", "at its lowest over the hold and the window from 20 to 71.79 us")
    if not 0 < values["tau_mem_s"] < 7.8e-6:
        raise BenchError(f"memory.sp: tau {values['tau_mem_s']:.3g} s is not inside the window")
    trip, delay = bias_trip(values["bgood_after_release_s"])
    # OUT - VREF = offset + Zt (Iph - Is) in hold, so the offset is what the held error leaves
    return {
        "tau_mem_s": values["tau_mem_s"],
        "is_error_a": values["is_error_a"],
        "out_offset_v": values["out_hold_v"] + zt_sim_ohm * values["is_error_a"],
        "droop_a_per_s": values["droop_a_per_s"],
        "bias_trip_a": trip,
        "bias_delay_s": delay,
    }


def settled_parameters(folder, vdd):
    """Threshold of the bias-settled flag, with a check that it reads a 0.5%/us rise as rising."""
    _, text = run_deck("settled", folder)
    values = printed(text, ["bset_clear_s", "bset_seen_min", "bset_delta", "bset_rise_held", "bgood_min_v"],
                     "settled.sp")
    require_bias(values, vdd, "settled.sp", "over IREF's rise")
    if not 0 < values["bset_delta"] < 0.1:
        raise BenchError(f"settled.sp: threshold {values['bset_delta']:.3g} is not a few percent")
    if not 0 <= values["bset_clear_s"] <= 3 * 3.90625e-6:
        raise BenchError(f"settled.sp: bsettled is first seen high {values['bset_clear_s']:.3g} s after bgood, "
                         f"not within three clock periods")
    if not values["bset_seen_min"] > 0.5:
        raise BenchError("settled.sp: bsettled was seen low again with IREF steady")
    if values["bset_rise_held"] != 1:
        raise BenchError("settled.sp: bsettled was seen high while IREF rose by 0.5%/us")
    return {"bset_delta": values["bset_delta"]}


def bias_trip(bgood_s):
    """IREF at bgood's rise on the bench's 1 us ramp, and the delay once IREF is full."""
    if bgood_s <= 0:
        raise BenchError(f"memory.sp: bgood rises {bgood_s:.3g} s after PD's release, not after it")
    if bgood_s <= IREF_RAMP_S:
        return IREF_A * bgood_s / IREF_RAMP_S, 0.0
    return IREF_A, bgood_s - IREF_RAMP_S


# The two sides

def model_transimpedance(folder, parameters):
    record, _ = simulate(folder / "model", parameters, idc=LIGHT_A, tone=TONE_A, tone_hz=TONE_HZ,
                         gated=True, stop=1.1e-3)
    result = transimpedance(read_record(record), TONE_HZ, logic_high=1.0)
    return cmath.rect(result["zt_ohm"], math.radians(result["zt_phase_deg"]))


def column(path, name):
    with open(path) as handle:
        names = handle.readline().split()
    if name not in names:
        raise BenchError(f"{path} has no column {name}")
    return read_record(path)["time"], np.loadtxt(path, skiprows=1, usecols=names.index(name))


def transistor_transimpedance(folder, vdd):
    log, text = run_deck("transient", folder)
    require_bias(printed(text, ["bgood_min_v"], "transient.sp"), vdd, "transient.sp",
                 "at its lowest over the first hold")
    return shares_transimpedance(folder / "transient.dat", log, vdd)


def shares_transimpedance(path, log, vdd):
    """Zt of the 1.1 ms run, with the share across R_f scaled to the true R_f as the tia bench does."""
    rf_true, rf_simulated = correction_from_run(log)
    record = read_record(path)
    time, summing = column(path, "v(xtop.sum)")
    if len(time) != len(record["time"]):
        raise BenchError(f"{path}: the summing node's column is not as long as the others")

    shares = []
    for out in (summing, record["out"] - summing + record["vref"]):
        result = transimpedance(dict(record, out=out), TONE_HZ, logic_high=vdd)
        shares.append(cmath.rect(result["zt_ohm"], math.radians(result["zt_phase_deg"])))
    share_in, share_fb = shares
    return share_in + rf_true / rf_simulated * share_fb, share_in + share_fb


def main():
    parser = argparse.ArgumentParser(description="model bench at the corner that signoff sets")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="run folder")
    args = parser.parse_args()
    if not args.folder:
        print("model: no run folder (SIGNOFF_DIR)", file=sys.stderr)
        return 2
    folder = Path(args.folder)

    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        lone_copies(folder / "rf_copies.spice")
        hold, extra = hold_parameters(folder, vdd)
        memory = memory_parameters(folder, extra["zt_sim_4k_ohm"], vdd)
        settled = settled_parameters(folder, vdd)
        parameters = {**hold, **memory, **settled}
        model = model_transimpedance(folder, parameters)
        transistor, transistor_simulated = transistor_transimpedance(folder, vdd)
    except (BenchError, ModelError, MeasureError, SimulationError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 2
    except KeyError as error:
        print(f"model: the run gives no {error.args[0]}", file=sys.stderr)
        return 2

    for name, value in {**parameters, **extra}.items():
        print(f"param_{name} = {value:.7g}")
    figures = [
        ("zt_kohm", abs(model) / 1e3),
        ("zt_phase_deg", math.degrees(cmath.phase(model))),
        ("zt_transistor_kohm", abs(transistor) / 1e3),
        ("zt_transistor_sim_kohm", abs(transistor_simulated) / 1e3),
        ("zt_transistor_phase_deg", math.degrees(cmath.phase(transistor))),
        ("zt_error_pct", 100 * abs(abs(model) / abs(transistor) - 1)),
    ]
    for name, value in figures:
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
