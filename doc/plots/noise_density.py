#!/usr/bin/env python3
"""Input-referred noise density in hold, from noise_density.dat of noise bench runs, as doc/noise_density.png."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

SHOT_20UA_PA = 2.53
LIMIT_PA = 5.0


def read(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        sys.exit(f"noise_density.py: cannot read {path}: {error}")
    if data.shape[0] < 2 or data.shape[1] < 2:
        sys.exit(f"noise_density.py: {path} holds fewer than two frequencies")
    return data[:, 0], 1e12 * data[:, 1]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("records", nargs="+", metavar="CORNER=FILE",
                        help="noise_density.dat of a noise run, labelled by its corner")
    parser.add_argument("--title", required=True, help="runs that made the records")
    parser.add_argument("--out", default=Path(__file__).resolve().parents[1] / "noise_density.png")
    args = parser.parse_args()

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=80)
    for entry in args.records:
        corner, _, path = entry.partition("=")
        if not path:
            sys.exit(f"noise_density.py: '{entry}' is not CORNER=FILE")
        frequency, density = read(path)
        axis.loglog(frequency, density, label=corner)
    axis.axhline(LIMIT_PA, color="grey", linestyle="--", linewidth=0.8, label="stretch row, 5 pA/rtHz")
    axis.axhline(SHOT_20UA_PA, color="grey", linestyle=":", linewidth=0.8, label="shot noise of 20 uA")
    axis.axvline(4e3, color="grey", linewidth=0.5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (pA/rtHz)")
    axis.set_title(args.title, fontsize=8)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
