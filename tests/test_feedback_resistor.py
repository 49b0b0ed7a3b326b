"""Feedback resistor R_f over the locked corners, from the kit's resistor models."""

import shutil
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "measure"))

from feedback import (FEEDBACK_INSTANCES, Kit, ModelError, corner_from_environment,  # noqa: E402
                      feedback_parts, pdk_models, read_log, true_feedback)

LIMITS = ROOT / "signoff" / "photofront.limits.toml"
TIA_NETLIST = ROOT / "cells" / "pf_tia.spice"

XHIGH = "sky130_fd_pr__res_xhigh_po"
HIGH = "sky130_fd_pr__res_high_po"
FEEDBACK = feedback_parts(TIA_NETLIST)
WIDTH_UM = FEEDBACK[0][1]
MARGIN = 0.05
FILES = ("parameters_fet_tt", "parameters_res_nom", "models_global", "models_resistors")

# The loop gain of U2 takes 5 to 7% off R_f at 4 kHz, and the band is checked
# at whichever end is worse.
LOOP_LOSS = (0.05, 0.07)
CENTRE_KOHM = (95.0, 105.0)

# First-cut geometry and the kit's figures for it: 96.3, 118.2 and 78.8 kOhm,
# where ngspice gives 96.5, 108.1 and 84.2 kOhm.
FIRST_CUT = """* pf_tia R_f alone
XRF1 out rfm vss sky130_fd_pr__res_xhigh_po w=0.69 l=15.5
XRF2 rfm sum vss sky130_fd_pr__res_high_po w=0.69 l=100
"""

# Corners

def limits():
    try:
        return tomllib.loads(LIMITS.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ModelError(f"cannot read {LIMITS}: {error}") from error


def locked_corners(table):
    corners = []
    for corner in table.get("corner", []):
        res = corner.get("res", "typical")
        if res not in ("typical", "high", "low"):
            raise ModelError(f"corner {corner['name']}: unknown res {res}")
        corners.append({
            "name": corner["name"],
            "fet": corner["process"],
            "res": "nom" if res == "typical" else res,
            "temp": float(corner["temp"]),
        })
    if [corner["name"] for corner in corners] != ["tt", "ss", "ff"]:
        raise ModelError(f"{LIMITS}: expected the corners tt, ss and ff")
    return corners


def crossings(corners):
    """ss and ff process and res corners, each at the other's temperature."""
    named = {corner["name"]: corner for corner in corners}
    hot, cold = named["ff"]["temp"], named["ss"]["temp"]
    return [
        dict(named["ss"], name=f"ss at {hot:g} C", temp=hot),
        dict(named["ff"], name=f"ff at {cold:g} C", temp=cold),
    ]


def band(table):
    rows = [spec for spec in table.get("spec", []) if spec.get("name") == "transimpedance"]
    if len(rows) != 1 or rows[0].get("unit") != "kOhm":
        raise ModelError(f"{LIMITS}: no transimpedance row in kOhm")
    low, high = 1e3 * rows[0]["min"], 1e3 * rows[0]["max"]
    return low * (1 + MARGIN), high * (1 - MARGIN)


def evaluate(parts, corner, directory=None):
    kit = Kit(directory or pdk_models(), corner["fet"], corner["res"])
    return [kit.resistance(device, width, length, corner["temp"]) for device, width, length in parts]


def transimpedance(values):
    total = sum(values)
    return total * (1 - LOOP_LOSS[1]), total * (1 - LOOP_LOSS[0])


def report(title, parts, rows, window):
    low, high = window
    labels = " + ".join(f"{device.removeprefix('sky130_fd_pr__')} w={width:g} l={length:g}"
                        for device, width, length in parts)
    names = [device.removeprefix("sky130_fd_pr__res_") for device, _, _ in parts]
    lines = [f"{title}: {labels}",
             f"  zt band with margin {low / 1e3:.1f} to {high / 1e3:.1f} kOhm",
             f"  {'corner':<14} {'fet':<4} {'res':<5} {'temp C':>6} "
             + " ".join(f"{name + ' kOhm':>13}" for name in names)
             + f" {'R_f kOhm':>9} {'zt kOhm':>14}  {'band':<8} kind"]
    for corner, values, locked in rows:
        least, most = transimpedance(values)
        state = "inside" if low <= least and most <= high else "outside"
        lines.append(f"  {corner['name']:<14} {corner['fet']:<4} {corner['res']:<5} {corner['temp']:6.0f} "
                     + " ".join(f"{value / 1e3:13.2f}" for value in values)
                     + f" {sum(values) / 1e3:9.2f} {least / 1e3:6.1f} {most / 1e3:6.1f}"
                     + f"  {state:<8} {'locked' if locked else 'info'}")
    return "\n".join(lines)


def xhigh_alone(tt_corner, target):
    """Length of a single res_xhigh_po of the same width with R_f's tt value."""
    kit = Kit(pdk_models(), tt_corner["fet"], tt_corner["res"])
    short, long = 10.0, 50.0
    at_short = kit.resistance(XHIGH, WIDTH_UM, short, tt_corner["temp"])
    at_long = kit.resistance(XHIGH, WIDTH_UM, long, tt_corner["temp"])
    length = short + (target - at_short) * (long - short) / (at_long - at_short)
    check = kit.resistance(XHIGH, WIDTH_UM, length, tt_corner["temp"])
    assert check == pytest.approx(target, rel=1e-9), "resistance is not linear in length"
    return length


# Band and centre

def test_netlist_gives_both_segments():
    assert [device for device, _, _ in FEEDBACK] == [XHIGH, HIGH]


def test_feedback_resistor_within_band(capsys):
    table = limits()
    corners = locked_corners(table)
    window = band(table)
    rows = [(corner, evaluate(FEEDBACK, corner), True) for corner in corners]
    rows += [(corner, evaluate(FEEDBACK, corner), False) for corner in crossings(corners)]
    with capsys.disabled():
        print("\n" + report("R_f", FEEDBACK, rows, window))

    low, high = window
    for corner, values, locked in rows:
        least, most = transimpedance(values)
        if locked:
            assert low <= least and most <= high, f"zt {least / 1e3:.1f} to {most / 1e3:.1f} kOhm at {corner['name']}"


def test_transimpedance_centred_at_tt():
    tt_corner = locked_corners(limits())[0]
    least, most = transimpedance(evaluate(FEEDBACK, tt_corner))
    assert CENTRE_KOHM[0] <= least / 1e3 and most / 1e3 <= CENTRE_KOHM[1]


def test_segments_half_and_half_at_tt():
    tt_corner = locked_corners(limits())[0]
    xhigh, high = evaluate(FEEDBACK, tt_corner)
    assert abs(xhigh - high) / (xhigh + high) < 0.01


def test_xhigh_alone_leaves_band(capsys):
    table = limits()
    corners = locked_corners(table)
    window = band(table)
    tt_corner = corners[0]
    target = sum(evaluate(FEEDBACK, tt_corner))
    alone = ((XHIGH, WIDTH_UM, round(xhigh_alone(tt_corner, target), 3)),)
    rows = [(corner, evaluate(alone, corner), True) for corner in corners]
    with capsys.disabled():
        print("\n" + report("res_xhigh_po alone", alone, rows, window))

    low, high = window
    outside = []
    for corner, values, _ in rows:
        least, most = transimpedance(values)
        if not (low <= least and most <= high):
            outside.append(corner["name"])
    assert outside, "res_xhigh_po alone stays inside the band at every locked corner"


# Correction of the simulated R_f

SS = {"name": "ss", "fet": "ss", "res": "high", "temp": -40.0}
FF = {"name": "ff", "fet": "ff", "res": "low", "temp": 85.0}


@pytest.fixture
def first_cut(tmp_path):
    path = tmp_path / "pf_tia.spice"
    path.write_text(FIRST_CUT)
    return path


def simulated(parts, corner):
    kit = Kit(pdk_models(), corner["fet"], corner["res"])
    return [kit.resistance(device, width, length, corner["temp"], as_simulated=True)
            for device, width, length in parts]


@pytest.mark.parametrize("corner, true_kohm, sim_kohm", [(SS, 118.2, 108.1), (FF, 78.8, 84.2)])
def test_first_cut_figures(first_cut, corner, true_kohm, sim_kohm):
    values = simulated(feedback_parts(first_cut), corner)
    true, sim = true_feedback(values, corner, first_cut)
    assert true / 1e3 == pytest.approx(true_kohm, abs=0.05)
    assert sim / 1e3 == pytest.approx(sim_kohm, abs=0.05)


def test_high_po_keeps_its_tempco_when_simulated():
    kit = Kit(pdk_models(), "ss", "high")
    device, width, length = FEEDBACK[1]
    assert kit.resistance(device, width, length, -40.0, as_simulated=True) == kit.resistance(
        device, width, length, -40.0)


def test_lone_copy_off_the_netlist_fails(first_cut):
    # The deck's copies of the new geometry against the first-cut netlist
    values = simulated(FEEDBACK, SS)
    with pytest.raises(ModelError, match="lone copy of xrf1 reads"):
        true_feedback(values, SS, first_cut)


def test_simulated_tempco_fails(first_cut):
    # A future ngspice that keeps the body tempco would be corrected twice.
    kit = Kit(pdk_models(), "ss", "high")
    values = [kit.resistance(device, width, length, -40.0) for device, width, length in feedback_parts(first_cut)]
    with pytest.raises(ModelError, match="without its body tempco"):
        true_feedback(values, SS, first_cut)


@pytest.mark.parametrize("text, message", [
    ("XRF1 out rfm vss sky130_fd_pr__res_xhigh_po w=0.69 l=15.5\n", "no xrf2"),
    (FIRST_CUT + "XRF2 a b vss sky130_fd_pr__res_high_po w=0.69 l=10\n", "xrf2 appears twice"),
    (FIRST_CUT.replace("l=100", "l=100 m=2"), "w and l alone"),
    (FIRST_CUT.replace(" w=0.69 l=100", " l=100"), "w and l alone"),
    (FIRST_CUT.replace("rfm sum vss", "rfm sum"), "three-terminal"),
])
def test_broken_netlist_fails(tmp_path, text, message):
    path = tmp_path / "pf_tia.spice"
    path.write_text(text)
    with pytest.raises(ModelError, match=message):
        feedback_parts(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        feedback_parts(tmp_path / "absent.spice")


# Corner from the run's environment

RUN = {"SIGNOFF_CORNER": "ss", "SIGNOFF_PROCESS": "ss", "SIGNOFF_TEMP": "-40", "SIGNOFF_RES": "high"}


def test_corner_from_environment():
    assert corner_from_environment(RUN) == SS
    typical = dict(RUN, SIGNOFF_CORNER="tt", SIGNOFF_PROCESS="tt", SIGNOFF_TEMP="27", SIGNOFF_RES="typ")
    assert corner_from_environment(typical) == {"name": "tt", "fet": "tt", "res": "nom", "temp": 27.0}


@pytest.mark.parametrize("name", sorted(RUN))
def test_missing_variable_fails(name):
    environment = {key: value for key, value in RUN.items() if key != name}
    with pytest.raises(ModelError, match=name):
        corner_from_environment(environment)
    with pytest.raises(ModelError, match=name):
        corner_from_environment(dict(RUN, **{name: " "}))


@pytest.mark.parametrize("name, value, message", [
    ("SIGNOFF_RES", "nominal", "SIGNOFF_RES is 'nominal'"),
    ("SIGNOFF_TEMP", "cold", "SIGNOFF_TEMP is 'cold'"),
    ("SIGNOFF_TEMP", "nan", "SIGNOFF_TEMP is 'nan'"),
])
def test_bad_variable_fails(name, value, message):
    with pytest.raises(ModelError, match=message):
        corner_from_environment(dict(RUN, **{name: value}))


# Values in the deck's log

LOG = """rf_xhigh_sim_ohm = 1.0000000000e+03
noise
rf_high_sim_ohm = 2.0000000000e+03
rf_xhigh_sim_ohm = 5.2268500000e+04
"""


def test_log_gives_last_value(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(LOG)
    assert read_log(path, ("rf_xhigh_sim_ohm", "rf_high_sim_ohm")) == {
        "rf_xhigh_sim_ohm": 52268.5, "rf_high_sim_ohm": 2000.0}


@pytest.mark.parametrize("text, message", [
    (LOG.replace("rf_high_sim_ohm", "rf_other_ohm"), "prints no rf_high_sim_ohm"),
    (LOG.replace("2.0000000000e+03", "nan"), "line 3: rf_high_sim_ohm is nan"),
    (LOG.replace("2.0000000000e+03", "-2.0e+03"), "is -2.0e\\+03, not a positive"),
    (LOG.replace("2.0000000000e+03", "2.0.0e+03"), "is 2.0.0e\\+03"),
    (LOG.replace("2.0000000000e+03", "0"), "is 0, not a positive"),
])
def test_broken_log_fails(tmp_path, text, message):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(ModelError, match=message):
        read_log(path, ("rf_xhigh_sim_ohm", "rf_high_sim_ohm"))


def test_missing_log_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        read_log(tmp_path / "absent.log", ("rf_xhigh_sim_ohm",))


# Damaged kit

def damage_missing(directory):
    (directory / "models_resistors.spice").unlink()


def damage_truncated(directory):
    path = directory / "models_resistors.spice"
    text = path.read_text()
    path.write_text(text[: text.index("rbody t1 t2 resbody")])


def damage_number(directory):
    path = directory / "models_resistors.spice"
    path.write_text(path.read_text().replace("tc2 = 2.7e-6", "tc2 = 2.7e-6.1", 1))


def damage_brace(directory):
    path = directory / "models_resistors.spice"
    path.write_text(path.read_text().replace("leff = {l-0.0592}", "leff = {l-0.0592", 1))


def damage_sheet_resistance(directory):
    path = directory / "parameters_res_nom.spice"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(line for line in lines if "res_xhigh_po_rs" not in line))


def damage_model_card(directory):
    path = directory / "models_resistors.spice"
    path.write_text(path.read_text().replace(".model resbody r", "* .model resbody r", 1))


def copy_kit(directory):
    for name in FILES:
        shutil.copy(pdk_models() / f"{name}.spice", directory / f"{name}.spice")


@pytest.mark.parametrize("damage, message", [
    (damage_missing, "cannot read .*models_resistors"),
    (damage_truncated, "has no .ends"),
    (damage_number, "cannot read '2.7e-6.1'"),
    (damage_brace, "unbalanced"),
    (damage_sheet_resistance, "res_xhigh_po_rs is not defined"),
    (damage_model_card, "model resbody not found"),
])
def test_damaged_kit_raises(tmp_path, damage, message):
    copy_kit(tmp_path)
    damage(tmp_path)
    corner = {"name": "tt", "fet": "tt", "res": "nom", "temp": 27.0}
    with pytest.raises(ModelError, match=message):
        evaluate(FEEDBACK, corner, tmp_path)


def test_copied_kit_evaluates(tmp_path):
    copy_kit(tmp_path)
    corner = {"name": "tt", "fet": "tt", "res": "nom", "temp": 27.0}
    assert evaluate(FEEDBACK, corner, tmp_path) == evaluate(FEEDBACK, corner)
