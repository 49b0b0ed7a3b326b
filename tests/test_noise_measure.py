"""Tests of the noise bench measurement on run folders with known figures."""

import math
import re
import shutil
from pathlib import Path

import pytest

from script_runner import run_script

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "measure" / "noise.py"
CASES = ROOT / "tests" / "cases" / "noise"

# The second run has the blocks inside the frontend_open bench copy of the top
REAL_RUNS = ["tt", "tt_frontend_open"]

BLOCKS = ("rf", "u2", "u1", "u3", "bias", "other")
BAND_HZ = 200.0

# R_f of 96.5 kOhm with a 48.7 kOhm xhigh segment at 27 C adds
# sqrt(4kT x 48.7k) / 96.5k of input-referred density.
XHIGH_OHM = 48.7e3
RF_OHM = 96.5e3
TEMP_C = 27.0
XHIGH_PA = 0.2944272

# Shares in % of the band power with the xhigh body included, in_pa 5 pA/rtHz
IN_PA = 5.0
U3_DOMINANT = {"rf": 6.0, "u2": 9.0, "u1": 18.0, "u3": 52.0, "bias": 11.0, "other": 4.0}
U1_DOMINANT = {**U3_DOMINANT, "u1": 52.0, "u3": 18.0}

# Devices of each block with their weights inside it. The TIA and the driver
# reuse U1's instance names on purpose, and r.xmem.rs ends like a component.
NFET = "msky130_fd_pr__nfet_01v8"
PFET = "msky130_fd_pr__pfet_01v8"
LVT = "msky130_fd_pr__pfet_01v8_lvt"
DEVICES = {
    "rf": [("r.xtia.xrf1.rend1", 1), ("r.xtia.xrf1.rend2", 1),
           ("r.xtia.xrf2.rbody", 6), ("r.xtia.xrf2.rhead", 2)],
    "u2": [(f"m.xtia.xm1.{LVT}", 3), (f"m.xtia.xm2.{LVT}", 3), (f"m.xtia.xmn1.{NFET}", 2),
           (f"m.xtia.xmn2.{NFET}", 2), (f"m.xtia.xmp4.{PFET}", 1), ("r.xtia.rwire", 1)],
    "u1": [(f"m.xmem.xm1a.{LVT}", 4), (f"m.xmem.xm1b.{LVT}", 4), (f"m.xmem.xmn1.{NFET}", 9),
           (f"m.xmem.xmn2.{NFET}", 9), (f"m.xmem.xmn3.{NFET}", 3), (f"m.xmem.xmn4.{NFET}", 3),
           (f"m.xmem.xmp3.{PFET}", 1), (f"m.xmem.xmp4.{PFET}", 1), (f"m.xmem.xmt1.{PFET}", 2),
           (f"m.xmem.xmb1.{PFET}", 2), (f"m.xmem.xmb1pd.{PFET}", 1), (f"m.xmem.xmt1n.{NFET}", 1),
           (f"m.xmem.xmt1p.{PFET}", 1)],
    "u3": [(f"m.xmem.xm3a.{LVT}", 1), (f"m.xmem.xm3b.{LVT}", 1), (f"m.xmem.xmt3.{PFET}", 2),
           (f"m.xmem.xmb3.{PFET}", 12), (f"m.xmem.xmb3pd.{PFET}", 1), ("r.xmem.xr3a.rbody", 1),
           ("r.xmem.xr3a.rhead", 1), ("r.xmem.xr3b.rbody", 1), (f"m.xmem.xmla.{NFET}", 1),
           (f"m.xmem.xmlb.{NFET}", 1), (f"m.xmem.xmmb.{NFET}", 1), (f"m.xmem.xmpm.{LVT}", 1),
           (f"m.xmem.xmop.{LVT}", 1), (f"m.xmem.xmon.{NFET}", 1), (f"m.xmem.xmcla.{NFET}", 1),
           ("r.xmem.xrs.rbody", 2), ("r.xmem.rs", 1), ("r.xmem.xrt3.rbody", 1), ("r.xmem.xrb3.rbody", 1),
           ("r.xmem.xrla.rbody", 1), ("r.xmem.xrlb.rbody", 1), ("r.xmem.xrmb.rbody", 1),
           ("r.xmem.xrpm.rbody", 1), ("r.xmem.xrop.rbody", 1), ("r.xmem.xron.rbody", 1),
           (f"m.xmem.xmt3n.{NFET}", 1), (f"m.xmem.xmt3p.{PFET}", 1),
           (f"m.xmem.xmt4n.{NFET}", 1), (f"m.xmem.xmt4p.{PFET}", 1)],
    "bias": [(f"m.xbias.xmgm.{NFET}", 4), (f"m.xbias.xmref.{NFET}", 2), ("r.xbias.xrvref.rbody", 1)],
    "other": [(f"m.xdrv.xmin.{NFET}", 1), (f"m.xdrv.xmn1.{NFET}", 1), (f"m.xt2.xmn.{NFET}", 1),
              ("r.xpd.rsh", 1), ("rpd", 1), ("rsample", 1)],
}
MOS_COMPONENTS = {"1overf": 0.3, "id": 0.55, "igb": 0, "igd": 0, "igs": 0, "rbdb": 0.01,
                  "rbpb": 0.02, "rbpd": 0.01, "rbps": 0.01, "rbsb": 0, "rd": 0.07, "rg": 0, "rs": 0.03}
RESISTOR_COMPONENTS = {"1overf": 0, "thermal": 1}
GAIN = 96.5e3


# Synthetic run folders

def device_powers(shares, in_pa=IN_PA, xhigh_pa=XHIGH_PA):
    # Band powers in A^2 with the xhigh body's own part taken out of rf
    whole = (in_pa * 1e-12) ** 2 * BAND_HZ
    powers = {}
    for block, share in shares.items():
        power = share / 100 * whole
        if block == "rf":
            power -= (xhigh_pa * 1e-12) ** 2 * BAND_HZ
        weights = sum(weight for _, weight in DEVICES[block])
        for device, weight in DEVICES[block]:
            powers[device] = power * weight / weights
    return powers


def entry_name(prefix, device, component=None):
    separator = "." if device.startswith("m.") else "_"
    name = prefix + separator + device
    return name if component is None else name + separator + component


def totals_lines(powers, components=True, total_scale=1.0):
    # Same layout as print all of ngspice's noise2 plot
    total = math.sqrt(sum(powers.values()))
    lines = []
    for prefix, gain in (("inoise_total", 1.0), ("onoise_total", GAIN)):
        lines.append((prefix, total * total_scale * gain))
        for device, power in powers.items():
            lines.append((entry_name(prefix, device), math.sqrt(power) * gain))
            if not components:
                continue
            split = MOS_COMPONENTS if device.startswith("m.") else RESISTOR_COMPONENTS
            for component, fraction in split.items():
                lines.append((entry_name(prefix, device, component), math.sqrt(power * fraction) * gain))
    return [f"{name} = {value:.10e}" for name, value in lines]


def log_lines(spot_pa, xhigh_ohm=XHIGH_OHM, rf_ohm=RF_OHM):
    return [
        "Circuit: * run at tt, 1.8 v, 27 c",
        "No. of Data Rows : 1",
        "vout_err_mv = -7.748213652e-01",
        f"rf_xhigh_ohm = {xhigh_ohm:.10e}",
        f"rf_total_ohm = {rf_ohm:.10e}",
        "No. of Data Rows : 3",
        "frequency[1] = 4.0000000000e+03",
        f"in_spot_pa = {spot_pa:.10e}",
        "Note: Simulation executed from .control section",
    ]


def spot_pa(powers):
    return math.sqrt(sum(powers.values()) / BAND_HZ) * 1e12


def write_run(folder, totals, log):
    folder.mkdir(parents=True, exist_ok=True)
    if totals is not None:
        (folder / "noise_totals.txt").write_text("".join(line + "\n" for line in totals))
    if log is not None:
        (folder / "run.log").write_text("".join(line + "\n" for line in log))
    return folder


def wrapped(powers, wrapper="xfe"):
    # Blocks of the top move under the wrapper, bench parts stay at the top
    blocks = ("xbias.", "xdrv.", "xmem.", "xt2.", "xtia.")
    return {(device[:2] + wrapper + "." + device[2:] if device[2:].startswith(blocks) else device): power
            for device, power in powers.items()}


def synthetic_run(folder, shares=U3_DOMINANT, components=True, wrapper=None):
    powers = device_powers(shares)
    if wrapper:
        powers = wrapped(powers, wrapper)
    return write_run(folder, totals_lines(powers, components), log_lines(spot_pa(powers)))


# Running the script

def measure(folder, temp_c=TEMP_C):
    options = [] if temp_c is None else ["--temp", str(temp_c)]
    return run_script(SCRIPT, folder, *options)


def measure_ok(folder, temp_c=TEMP_C):
    code, figures, errors = measure(folder, temp_c)
    assert code == 0, errors
    for value in figures.values():
        assert math.isfinite(value)
    return figures


def assert_fails(folder, reason, temp_c=TEMP_C):
    code, figures, errors = measure(folder, temp_c)
    assert code == 2, errors
    assert figures == {}
    assert re.search(reason, errors), errors


def block_sum(figures):
    return sum(figures[f"share_{block}_pct"] for block in BLOCKS)


# Shares and the xhigh addition

@pytest.mark.parametrize("shares", [U3_DOMINANT, U1_DOMINANT], ids=["u3_dominant", "u1_dominant"])
def test_block_shares(tmp_path, shares):
    figures = measure_ok(synthetic_run(tmp_path, shares))
    for block in BLOCKS:
        assert figures[f"share_{block}_pct"] == pytest.approx(shares[block], abs=1e-4), block
    assert block_sum(figures) == pytest.approx(100.0, abs=1e-4)
    assert figures["in_pa"] == pytest.approx(IN_PA, rel=1e-6)
    assert figures["noise_xhigh_added_pa"] == pytest.approx(XHIGH_PA, rel=1e-6)
    assert figures["noise_xhigh_added_pct"] == pytest.approx(100 * XHIGH_PA**2 / IN_PA**2, rel=1e-5)
    assert figures["noise_parts_pct"] == pytest.approx(100.0, abs=1e-6)


def test_blocks_inside_wrapper(tmp_path):
    figures = measure_ok(synthetic_run(tmp_path, U1_DOMINANT, wrapper="xfe"))
    assert any(".xfe.xmem.xm1a." in line for line in (tmp_path / "noise_totals.txt").read_text().splitlines())
    for block in BLOCKS:
        assert figures[f"share_{block}_pct"] == pytest.approx(U1_DOMINANT[block], abs=1e-4), block


@pytest.mark.parametrize("xhigh_ohm, rf_ohm, temp_c, xhigh_pa", [
    (48.7e3, 96.5e3, 27.0, 0.2944),
    (24.35e3, 96.5e3, 27.0, 0.2082),
    (97.4e3, 193.0e3, 27.0, 0.2082),
    (48.7e3, 193.0e3, 27.0, 0.1472),
    (48.7e3, 96.5e3, 85.0, 0.3216),
    (48.7e3, 96.5e3, -40.0, 0.2595),
], ids=["nominal", "half_xhigh", "double_both", "double_rf", "hot", "cold"])
def test_xhigh_addition(tmp_path, xhigh_ohm, rf_ohm, temp_c, xhigh_pa):
    powers = device_powers(U3_DOMINANT)
    spot = spot_pa(powers)
    write_run(tmp_path, totals_lines(powers), log_lines(spot, xhigh_ohm, rf_ohm))
    figures = measure_ok(tmp_path, temp_c)
    assert figures["noise_xhigh_added_pa"] == pytest.approx(xhigh_pa, rel=1e-3)
    assert figures["in_pa"] == pytest.approx(math.hypot(spot, xhigh_pa), rel=1e-4)
    if (xhigh_ohm, rf_ohm, temp_c) != (XHIGH_OHM, RF_OHM, TEMP_C):
        assert figures["noise_xhigh_added_pa"] != pytest.approx(XHIGH_PA, rel=0.01)


def test_swapped_resistors_fail(tmp_path):
    powers = device_powers(U3_DOMINANT)
    write_run(tmp_path, totals_lines(powers), log_lines(spot_pa(powers), RF_OHM, XHIGH_OHM))
    assert_fails(tmp_path, "rf_xhigh_ohm .* is not below rf_total_ohm")


def test_components_ignored(tmp_path):
    with_components = measure_ok(synthetic_run(tmp_path / "with", components=True))
    without = measure_ok(synthetic_run(tmp_path / "without", components=False))
    assert with_components == without
    assert with_components["noise_parts_pct"] == pytest.approx(100.0, abs=1e-6)


def test_last_log_value_used(tmp_path):
    powers = device_powers(U3_DOMINANT)
    log = log_lines(3.0 * spot_pa(powers), 2 * XHIGH_OHM, 3 * RF_OHM) + log_lines(spot_pa(powers))
    write_run(tmp_path, totals_lines(powers), log)
    figures = measure_ok(tmp_path)
    assert figures["in_pa"] == pytest.approx(IN_PA, rel=1e-6)
    assert figures["noise_xhigh_added_pa"] == pytest.approx(XHIGH_PA, rel=1e-6)


# Parts against ngspice's total

@pytest.mark.parametrize("scale, parts_pct", [(1 / math.sqrt(0.9), 90.0), (1 / math.sqrt(1.1), 110.0)],
                         ids=["low", "high"])
def test_parts_sum_mismatch_fails(tmp_path, scale, parts_pct):
    powers = device_powers(U3_DOMINANT)
    write_run(tmp_path, totals_lines(powers, total_scale=scale), log_lines(spot_pa(powers)))
    assert_fails(tmp_path, rf"device powers sum to {parts_pct:g} % of inoise_total squared")


def test_dropped_device_fails(tmp_path):
    # xmb3 carries 14.9 % of the parts and every line of it is dropped
    powers = device_powers(U3_DOMINANT)
    lines = [line for line in totals_lines(powers) if ".xmem.xmb3." not in line]
    write_run(tmp_path, lines, log_lines(spot_pa(powers)))
    assert_fails(tmp_path, r"device powers sum to 85\.09 % of inoise_total squared")


def test_shares_short_of_100_fail(tmp_path):
    # Parts at 97 % pass the parse check, but the shares then miss 100 % by 3
    powers = device_powers(U3_DOMINANT)
    write_run(tmp_path, totals_lines(powers, total_scale=1 / math.sqrt(0.97)), log_lines(spot_pa(powers)))
    assert_fails(tmp_path, "block shares sum to 97")


def test_band_mismatch_fails(tmp_path):
    powers = device_powers(U3_DOMINANT)
    write_run(tmp_path, totals_lines(powers), log_lines(1.2 * spot_pa(powers)))
    assert_fails(tmp_path, "the deck's band is 200 Hz")


# Blocks

@pytest.mark.parametrize("block, reason", [
    ("rf", r"no noise entry for xtia\.xrf1, xtia\.xrf2"),
    ("u2", "no device in block u2"),
    ("u1", r"no noise entry for xmem\.xm1a, xmem\.xm1b"),
    ("u3", r"no noise entry for xmem\.xm3a"),
    ("bias", "no device in block bias"),
    ("other", "no device in block other"),
])
def test_missing_block_fails(tmp_path, block, reason):
    shares = {name: share for name, share in U3_DOMINANT.items() if name != block}
    assert_fails(synthetic_run(tmp_path, shares), reason)


def test_renamed_u1_device_fails(tmp_path):
    powers = device_powers(U3_DOMINANT)
    lines = [line.replace(".xmem.xmt1.", ".xmem.xmt1x.") for line in totals_lines(powers)]
    write_run(tmp_path, lines, log_lines(spot_pa(powers)))
    assert_fails(tmp_path, r"no noise entry for xmem\.xmt1$")


# Broken run folders

@pytest.mark.parametrize("name", ["in_spot_pa", "rf_xhigh_ohm", "rf_total_ohm"])
def test_missing_log_figure_fails(tmp_path, name):
    powers = device_powers(U3_DOMINANT)
    log = [line for line in log_lines(spot_pa(powers)) if not line.startswith(name)]
    write_run(tmp_path, totals_lines(powers), log)
    assert_fails(tmp_path, f"run.log prints no {name}")


@pytest.mark.parametrize("value, reason", [
    ("nan", "in_spot_pa is nan"),
    ("-4.99e+00", "in_spot_pa is negative"),
    ("0.0", "in_spot_pa is zero"),
    ("4.99x", "cannot parse '4.99x'"),
    ("1e999", "too large"),
])
def test_bad_log_figure_fails(tmp_path, value, reason):
    powers = device_powers(U3_DOMINANT)
    log = log_lines(spot_pa(powers)) + [f"in_spot_pa = {value}"]
    write_run(tmp_path, totals_lines(powers), log)
    assert_fails(tmp_path, reason)


DEVICE_LINE = f"inoise_total.m.xmem.xm1a.{LVT}"


@pytest.mark.parametrize("line, reason", [
    (f"{DEVICE_LINE} = 1.2e-1x", "cannot parse '1.2e-1x'"),
    (f"{DEVICE_LINE}  1.2e-12", "cannot parse"),
    (f"{DEVICE_LINE} = 1.2e-12 3.4e-12", "cannot parse"),
    (f"{DEVICE_LINE} =", "cannot parse"),
    ("inoise_total.m.xmem.xm", "cannot parse"),
    (f"{DEVICE_LINE} = nan", "is nan"),
    (f"{DEVICE_LINE} = -1.2e-12", "is negative"),
    ("frequency = 4.0000000000e+03", "frequency is not a noise total"),
    ("inoise_total = 9.3e-10", "inoise_total is repeated"),
], ids=["number", "no_equals", "two_values", "no_value", "truncated", "nan", "negative", "other_vector",
        "repeated"])
def test_garbled_totals_line_fails(tmp_path, line, reason):
    powers = device_powers(U3_DOMINANT)
    lines = totals_lines(powers)
    index = [entry.split(" = ")[0] for entry in lines].index(DEVICE_LINE)
    lines[index] = line
    write_run(tmp_path, lines, log_lines(spot_pa(powers)))
    assert_fails(tmp_path, reason)


@pytest.mark.parametrize("text", ["", "\n\n  \n"], ids=["empty", "blank"])
def test_empty_totals_fails(tmp_path, text):
    powers = device_powers(U3_DOMINANT)
    write_run(tmp_path, None, log_lines(spot_pa(powers)))
    (tmp_path / "noise_totals.txt").write_text(text)
    assert_fails(tmp_path, "noise_totals.txt is empty")


def test_no_input_total_fails(tmp_path):
    powers = device_powers(U3_DOMINANT)
    lines = [line for line in totals_lines(powers) if not line.startswith("inoise_total =")]
    write_run(tmp_path, lines, log_lines(spot_pa(powers)))
    assert_fails(tmp_path, "has no inoise_total")


def test_only_output_entries_fail(tmp_path):
    powers = device_powers(U3_DOMINANT)
    lines = [line for line in totals_lines(powers) if line.startswith("onoise") or line.startswith("inoise_total =")]
    write_run(tmp_path, lines, log_lines(spot_pa(powers)))
    assert_fails(tmp_path, "no device entries under inoise_total")


@pytest.mark.parametrize("missing", ["run.log", "noise_totals.txt", "folder"])
def test_missing_file_fails(tmp_path, missing):
    folder = synthetic_run(tmp_path / "run")
    if missing == "folder":
        shutil.rmtree(folder)
    else:
        (folder / missing).unlink()
    assert_fails(folder, "cannot read .*" + ("run.log" if missing == "folder" else re.escape(missing)))


@pytest.mark.parametrize("temp_c", [None, "nan", "-300"], ids=["absent", "nan", "below_zero_kelvin"])
def test_bad_temperature_fails(tmp_path, temp_c):
    code, figures, errors = measure(synthetic_run(tmp_path), temp_c)
    assert code == 2
    assert figures == {}
    assert "--temp" in errors


# Real runs of the noise deck at tt

@pytest.mark.parametrize("run", REAL_RUNS)
def test_real_run(run):
    folder = CASES / run
    figures = measure_ok(folder)
    assert figures["noise_parts_pct"] == pytest.approx(100.0, abs=0.01)
    assert block_sum(figures) == pytest.approx(100.0, abs=0.01)

    log = (folder / "run.log").read_text()
    spot = float(re.findall(r"^in_spot_pa = (\S+)$", log, re.M)[-1])
    assert figures["in_pa"] == pytest.approx(math.hypot(spot, figures["noise_xhigh_added_pa"]), rel=1e-6)
    # the recorded R_f is 104.27 kOhm with a 52.27 kOhm xhigh segment at 27 C
    assert figures["noise_xhigh_added_pa"] == pytest.approx(0.2823, rel=0.01)


@pytest.mark.parametrize("run", REAL_RUNS)
def test_real_run_without_components(tmp_path, run):
    folder = CASES / run
    lines = (folder / "noise_totals.txt").read_text().splitlines()
    names = {line.split(" = ")[0] for line in lines}
    suffix = re.compile(r"(.+)[._](?:1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs|thermal)")
    kept = [line for line in lines
            if not ((match := suffix.fullmatch(line.split(" = ")[0])) and match[1] in names)]
    assert len(kept) < len(lines) / 5
    write_run(tmp_path, kept, (folder / "run.log").read_text().splitlines())
    assert measure_ok(tmp_path) == measure_ok(folder)



# Extracted core: pf_mem's devices renumbered, blocks taken from their nets

PINS = {"u1": "d1 vref tail1 vdd", "u3": "da3 held sa vdd"}


def extracted_run(folder, shares=U1_DOMINANT, drop_netlist_device=False, drop_noise_device=False):
    powers = device_powers(shares)
    renamed = {}
    cells = ["* pf_mem, extracted", ".subckt pf_mem vdd vss ib_int ib_gm vref s1 s1b sense iout y pd bgood u1out a held heldb"]
    for device, power in powers.items():
        parts = device.split(".")
        if len(parts) < 3 or parts[1] != "xmem":
            renamed[device] = power
            continue
        if not parts[2].startswith("x"):
            # an ideal element (r.xmem.rs) has no place in a drawn core
            continue
        block = "u1" if any(device == name for name, _ in DEVICES["u1"]) else "u3"
        name = f"x{len(cells) - 2}"
        if parts[0] == "r":
            pins, model = " ".join(PINS[block].split()[:3]), "sky130_fd_pr__res_high_po_0p69"
        else:
            pins, model = PINS[block], "sky130_fd_pr__nfet_01v8"
        cells.append(f"{name.upper()} {pins} {model} w=1 l=1")
        renamed[".".join([parts[0], parts[1], name] + parts[3:])] = power
    cells += ["C0 y vss 1e-15", ".ends pf_mem"]
    if drop_netlist_device:
        cells.pop(2)
    if drop_noise_device:
        for name in [name for name in renamed if ".xmem.x0." in name]:
            renamed.pop(name)
    folder = write_run(folder, totals_lines(renamed), log_lines(spot_pa(renamed)))
    (folder / "cells.spice").write_text("\n".join(cells) + "\n")
    return folder


@pytest.mark.parametrize("shares, heavy, light", [(U1_DOMINANT, "u1", "u3"), (U3_DOMINANT, "u3", "u1")],
                         ids=["u1_dominant", "u3_dominant"])
def test_extracted_core_shares(tmp_path, shares, heavy, light):
    # r.xmem.rs (1 of U3's 23 weights) is dropped, so U3 loses a little and
    # every other share rises in proportion
    figures = measure_ok(extracted_run(tmp_path, shares))
    u3_weights = sum(weight for _, weight in DEVICES["u3"])
    kept = 1 - shares["u3"] / 100 * (1 / u3_weights)
    u3 = shares["u3"] * (1 - 1 / u3_weights) / kept
    u1 = shares["u1"] / kept
    assert figures["share_u3_pct"] == pytest.approx(u3, rel=1e-3)
    assert figures["share_u1_pct"] == pytest.approx(u1, rel=1e-3)
    assert figures[f"share_{heavy}_pct"] > 2 * figures[f"share_{light}_pct"]
    assert block_sum(figures) == pytest.approx(100.0, abs=1e-4)


def test_extracted_device_missing_from_netlist_fails(tmp_path):
    assert_fails(extracted_run(tmp_path, drop_netlist_device=True), r"is not a device of the extracted pf_mem")


def test_extracted_device_without_noise_fails(tmp_path):
    assert_fails(extracted_run(tmp_path, drop_noise_device=True), r"no noise entry for xmem\.x0")


def test_netlist_without_memory_fails(tmp_path):
    folder = extracted_run(tmp_path)
    (folder / "cells.spice").write_text(".subckt pf_tia vdd vss\n.ends pf_tia\n")
    assert_fails(folder, r"holds no pf_mem")
