#!/usr/bin/env python3
"""Look up an operating point in the gm/ID tables written by sizing/gmid.py."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gmid import COLUMNS  # noqa: E402

TABLES = Path(__file__).resolve().parent / "tables"


@dataclass
class OperatingPoint:
    gm_over_id: float
    id_over_w_a_per_um: float
    vgs_v: float
    ft_hz: float
    gm_over_gds: float
    vdsat_v: float
    solutions: int


def device_name(device):
    return device.removeprefix("sky130_fd_pr__")


def load(device, corner, tables=TABLES):
    """Return {length_um: {column: array}} for one device and corner."""
    path = Path(tables) / f"{device_name(device)}_{corner}.csv"
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip() and not line.startswith("#")]
    if not lines or tuple(lines[0].split(",")) != COLUMNS:
        raise ValueError(f"{path}: header is not {','.join(COLUMNS)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(COLUMNS):
            raise ValueError(f"{path}: data line {number} has {len(fields)} fields")
        rows.append([float(field) for field in fields])
    data = np.array(rows)

    curves = {}
    for length in np.unique(data[:, 0]):
        selected = data[data[:, 0] == length]
        selected = selected[np.argsort(selected[:, 1])]
        curves[round(float(length), 3)] = {name: selected[:, index] for index, name in enumerate(COLUMNS)}
    return curves


def lookup(device, corner, length_um, gm_over_id, tables=TABLES):
    """Interpolate the operating point at a target gm/ID."""
    curves = load(device, corner, tables)
    key = round(float(length_um), 3)
    if key not in curves:
        available = ", ".join(f"{length:g}" for length in sorted(curves))
        raise ValueError(f"{device_name(device)} {corner}: no table for L={length_um:g} um (have {available})")
    curve = curves[key]

    # Take the crossing at the highest VGS. The gm/ID curve of pfet_01v8 has a
    # hump in moderate inversion, and weak inversion has a leakage floor, so a
    # target can be met more than once further down.
    ratio = curve["gm_over_id"]
    offset = ratio - gm_over_id
    last = len(ratio) - 2
    crossings = [
        index
        for index in range(last + 1)
        if offset[index] == 0 or offset[index] * offset[index + 1] < 0 or (index == last and offset[-1] == 0)
    ]
    if not crossings:
        raise ValueError(
            f"{device_name(device)} {corner} L={length_um:g}: gm/ID {gm_over_id:g} outside"
            f" {ratio.min():.3g} to {ratio.max():.3g}"
        )
    index = crossings[-1]
    step = ratio[index] - ratio[index + 1]
    fraction = offset[index] / step if step else 0.0

    def linear(name):
        return float(curve[name][index] + fraction * (curve[name][index + 1] - curve[name][index]))

    def logarithmic(name):
        first, second = np.log(curve[name][index]), np.log(curve[name][index + 1])
        return float(np.exp(first + fraction * (second - first)))

    return OperatingPoint(
        gm_over_id=gm_over_id,
        id_over_w_a_per_um=logarithmic("id_over_w_a_per_um"),
        vgs_v=linear("vgs_v"),
        ft_hz=logarithmic("ft_hz"),
        gm_over_gds=linear("gm_over_gds"),
        vdsat_v=linear("vdsat_v"),
        solutions=len(crossings),
    )


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("device", help="for example nfet_01v8, pfet_01v8 or pfet_01v8_lvt")
    parser.add_argument("corner", help="tt, ss or ff")
    parser.add_argument("length", type=float, help="channel length in um")
    parser.add_argument("--gmid", type=float, nargs="+", required=True, help="target gm/ID in 1/V")
    parser.add_argument("--current", type=float, help="drain current in A, to print the width")
    arguments = parser.parse_args()

    header = f"{'gm/ID':>6} {'ID/W uA/um':>11} {'VGS V':>6} {'fT MHz':>8} {'gm/gds':>7} {'VDSAT V':>8}"
    if arguments.current is not None:
        header += f" {'W um':>8}"
    print(f"{device_name(arguments.device)} {arguments.corner} L={arguments.length:g} um")
    print(header)
    for target in arguments.gmid:
        try:
            point = lookup(arguments.device, arguments.corner, arguments.length, target)
        except (OSError, ValueError) as error:
            print(f"lookup.py: {error}", file=sys.stderr)
            return 1
        line = (
            f"{point.gm_over_id:6.1f} {point.id_over_w_a_per_um * 1e6:11.4g} {point.vgs_v:6.3f}"
            f" {point.ft_hz / 1e6:8.4g} {point.gm_over_gds:7.1f} {point.vdsat_v:8.3f}"
        )
        if arguments.current is not None:
            line += f" {arguments.current / point.id_over_w_a_per_um:8.3g}"
        if point.solutions > 1:
            line += f"  (highest VGS of {point.solutions} solutions)"
        print(line)


if __name__ == "__main__":
    sys.exit(main())
