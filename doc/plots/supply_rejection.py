#!/usr/bin/env python3
"""Input-referred supply ripple over frequency, from supply_rejection.dat of supply_ac runs, as doc/supply_rejection.png."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

COLUMNS = ("frequency", "in_na_per_v", "against_vss", "against_vref")
RIPPLE_V = 10e-3
LIMIT_NA = 10.0


def read(path):
    with open(path) as handle:
        names = handle.readline().split()
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        sys.exit(f"supply_rejection.py: {path} has no column " + ", ".join(missing))
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 2:
        sys.exit(f"supply_rejection.py: {path} holds fewer than two frequencies")
    return {name: data[:, names.index(name)] for name in COLUMNS}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("records", nargs="+", metavar="CORNER=FILE",
                        help="supply_rejection.dat of a supply_ac run, labelled by its corner")
    parser.add_argument("--title", required=True, help="runs that made the records")
    parser.add_argument("--out", default=Path(__file__).resolve().parents[1] / "supply_rejection.png")
    args = parser.parse_args()

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=80)
    for entry in args.records:
        label, _, path = entry.partition("=")
        if not path:
            sys.exit(f"supply_rejection.py: {entry} is not CORNER=FILE")
        record = read(path)
        axis.loglog(record["frequency"], record["in_na_per_v"] * RIPPLE_V, lw=1.2, label=label)
    axis.axhline(LIMIT_NA, color="k", lw=0.8, ls="--", label="supply_ripple limit at 4 kHz")
    axis.axvline(4e3, color="0.6", lw=0.8, ls=":")
    axis.set_xlabel("ripple frequency (Hz)")
    axis.set_ylabel("input current per 10 mV (nA)")
    axis.set_title(args.title, fontsize=9)
    axis.grid(which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
