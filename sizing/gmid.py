#!/usr/bin/env python3
"""Sweep the 1.8 V core devices in ngspice and write gm/ID tables to sizing/tables/."""

import argparse
import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "sizing" / "tables"
RUN = ROOT / "build" / "sizing"
LIMITS = ROOT / "signoff" / "photofront.limits.toml"

DEVICES = {
    "nfet_01v8": ("n", (0.15, 0.5, 1.0, 2.0)),
    "pfet_01v8": ("p", (0.15, 0.5, 1.0, 2.0)),
    "pfet_01v8_lvt": ("p", (0.35, 0.5, 1.0, 2.0)),
}

# Process and temperature of the locked corners, res and cap left nominal
CORNERS = {
    corner["process"]: float(corner["temp"])
    for corner in tomllib.loads(LIMITS.read_text())["corner"]
}

WIDTH_UM = 5.0
DIFFUSION_UM = 0.29
VDS_V = 0.6
VGS_STOP_V = 1.8
VGS_STEP_V = 0.02

COLUMNS = (
    "length_um",
    "vgs_v",
    "id_a",
    "gm_over_id",
    "id_over_w_a_per_um",
    "ft_hz",
    "gm_over_gds",
    "vdsat_v",
)
QUANTITIES = ("id", "gm", "gds", "vdsat", "cgg", "cgso", "cgdo", "cgbo")

# The kit's own initialisation, plus a single solver thread
SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""


def pdk_models():
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    models = pdk_root / "sky130A" / "libs.tech" / "combined" / "continuous"
    if not models.is_dir():
        raise FileNotFoundError(f"no sky130A continuous models under {pdk_root}")
    return models


def instances():
    """One (name, device, polarity, length) per transistor in the deck."""
    result = []
    for device, (polarity, lengths) in DEVICES.items():
        for length in lengths:
            result.append((f"x{len(result) + 1}", device, polarity, length))
    return result


def vector(name, device, quantity):
    return f"@m.{name}.msky130_fd_pr__{device}[{quantity}]"


def deck(corner, models, data_file):
    lines = [f"gm/ID sweep, corner {corner}"]

    # Sign-off model header, trimmed to what these devices use
    # The cap parameters and corners/<corner>.spice only add legacy and RF
    # devices and leave these results unchanged. The res parameters must stay
    # because models_global.spice refers to them.
    lines += [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    for name in (f"parameters_fet_{corner}", "parameters_res_nom", "models_global", "models_fet"):
        path = models / f"{name}.spice"
        if not path.is_file():
            raise FileNotFoundError(path)
        lines.append(f".include {path}")
    lines.append(f".temp {CORNERS[corner]:g}")

    # NMOS above ground, PMOS mirrored below it
    lines += [
        "vgn gn 0 0",
        "egp gp 0 gn 0 -1",
        f"vdn dn 0 {VDS_V}",
        f"vdp dp 0 {-VDS_V}",
    ]

    area = WIDTH_UM * DIFFUSION_UM
    perimeter = 2 * (WIDTH_UM + DIFFUSION_UM)
    saved = []
    for name, device, polarity, length in instances():
        drain, gate = ("dn", "gn") if polarity == "n" else ("dp", "gp")
        lines.append(
            f"{name} {drain} {gate} 0 0 sky130_fd_pr__{device} w={WIDTH_UM:g} l={length:g}"
            f" ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"
        )
        saved += [vector(name, device, quantity) for quantity in QUANTITIES]

    lines += [
        ".control",
        "set num_threads=1",
        "save " + " ".join(saved),
        f"dc vgn 0 {VGS_STOP_V:g} {VGS_STEP_V:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data_file} " + " ".join(saved),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(corner, models):
    RUN.mkdir(parents=True, exist_ok=True)
    (RUN / ".spiceinit").write_text(SPICEINIT)
    deck_file = RUN / f"gmid_{corner}.spice"
    data_file = RUN / f"gmid_{corner}.data"
    log_file = RUN / f"gmid_{corner}.log"
    data_file.unlink(missing_ok=True)
    deck_file.write_text(deck(corner, models, data_file.name))

    with open(log_file, "w") as log:
        status = subprocess.run(
            ["ngspice", "-b", deck_file.name],
            cwd=RUN,
            stdout=log,
            stderr=subprocess.STDOUT,
            timeout=120,
        )
    if status.returncode != 0:
        raise RuntimeError(f"ngspice exited with {status.returncode}, see {log_file}")
    if "error" in log_file.read_text().lower():
        raise RuntimeError(f"ngspice reported an error, see {log_file}")
    if not data_file.is_file():
        raise RuntimeError(f"ngspice wrote no data, see {log_file}")
    return read_data(data_file)


def read_data(path):
    """Return {vector name: array}, the sweep included as 'v-sweep'."""
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
            rows.append([float(field) for field in fields])
    if not rows:
        raise ValueError(f"{path}: no data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite values")
    return {name.lower(): data[:, column] for column, name in enumerate(header)}


def table(data, device, corner):
    vgs = data["v-sweep"]
    expected = np.arange(0.0, VGS_STOP_V + VGS_STEP_V / 2, VGS_STEP_V)
    if vgs.shape != expected.shape or not np.allclose(vgs, expected, atol=1e-9):
        raise ValueError(f"{corner}: unexpected VGS sweep")

    rows = []
    for name, instance_device, _, length in instances():
        if instance_device != device:
            continue
        values = {}
        for quantity in QUANTITIES:
            key = vector(name, device, quantity)
            if key not in data:
                raise KeyError(f"{corner}: ngspice did not write {key}")
            values[quantity] = np.abs(data[key])
        if np.any(values["id"] <= 0) or np.any(values["gds"] <= 0):
            raise ValueError(f"{corner}: {device} L={length} has zero current or conductance")

        # cgg from BSIM4 is the intrinsic part only, so the overlap
        # capacitances are added to get the usual fT
        cgate = values["cgg"] + values["cgso"] + values["cgdo"] + values["cgbo"]
        columns = (
            np.full_like(vgs, length),
            vgs,
            values["id"],
            values["gm"] / values["id"],
            values["id"] / WIDTH_UM,
            values["gm"] / (2 * math.pi * cgate),
            values["gm"] / values["gds"],
            values["vdsat"],
        )
        rows += list(zip(*columns))
    return rows


def write_table(rows, device, corner):
    TABLES.mkdir(parents=True, exist_ok=True)
    path = TABLES / f"{device}_{corner}.csv"
    with open(path, "w") as handle:
        handle.write(
            f"# generated by sizing/gmid.py, sky130_fd_pr__{device}, corner {corner}"
            f" at {CORNERS[corner]:g} C\n"
        )
        handle.write(
            f"# W {WIDTH_UM:g} um, |VDS| {VDS_V:g} V, source and bulk at the rail,"
            " PMOS voltages and currents as magnitudes\n"
        )
        handle.write(",".join(COLUMNS) + "\n")
        for row in rows:
            length, vgs, *rest = row
            handle.write(f"{length:.2f},{vgs:.2f}," + ",".join(f"{value:.5g}" for value in rest) + "\n")
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", choices=sorted(CORNERS), default=list(CORNERS))
    arguments = parser.parse_args()

    models = pdk_models()
    for corner in arguments.corners:
        data = simulate(corner, models)
        for device in DEVICES:
            path = write_table(table(data, device, corner), device, corner)
            print(f"wrote {path.relative_to(ROOT)}")


if __name__ == "__main__":
    sys.exit(main())
