#!/usr/bin/env python3
"""Transimpedance at 4 kHz over the corners, transistors against the model, from signoff's values.csv."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("ss", "tt", "ff")
SERIES = (
    ("transimpedance", "tia bench, .ac in hold", "o"),
    ("model_transimpedance", "real-number model", "s"),
)


def read(path):
    values = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            if row["where"] in CORNERS:
                values[(row["row"], row["where"])] = float(row["value"])
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("--title", required=True, help="run that made the values")
    parser.add_argument("--out", default=Path(__file__).resolve().parents[1] / "transimpedance_corners.png")
    args = parser.parse_args()
    values = read(args.values)

    figure, axis = plt.subplots(figsize=(5.5, 3.4), dpi=80)
    for row, label, marker in SERIES:
        missing = [corner for corner in CORNERS if (row, corner) not in values]
        if missing:
            sys.exit(f"corners.py: {args.values} has no {row} at " + ", ".join(missing))
        axis.plot(range(len(CORNERS)), [values[(row, corner)] for corner in CORNERS], marker=marker, label=label)
    for limit in (70, 130):
        axis.axhline(limit, color="grey", ls="--", lw=0.8)
    axis.axhline(100, color="grey", ls=":", lw=0.8)
    axis.set_xticks(range(len(CORNERS)), ["ss, 1.62 V, -40 C", "tt, 1.8 V, 27 C", "ff, 1.98 V, 85 C"])
    axis.set_ylabel("transimpedance at 4 kHz (kOhm)")
    axis.set_ylim(60, 140)
    axis.set_title(args.title, fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
