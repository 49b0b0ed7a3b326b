#!/usr/bin/env python3
"""Wake and first hold of the frontend bench, from its wrdata record, as doc/wake.png."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

COLUMNS = ("time", "v(out)", "v(vref)", "v(ready)", "v(sample)", "v(emit)", "v(pd)", "v(bgood)")


def read(path):
    with open(path) as handle:
        names = handle.readline().split()
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        sys.exit(f"wake.py: {path} has no column " + ", ".join(missing))
    data = np.loadtxt(path, skiprows=1)
    return {name: data[:, names.index(name)] for name in COLUMNS}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="frontend.dat of a frontend run")
    parser.add_argument("--title", required=True, help="run and corner that made the record")
    parser.add_argument("--out", default=Path(__file__).resolve().parents[1] / "wake.png")
    args = parser.parse_args()
    record = read(args.record)
    time_us = record["time"] * 1e6
    offset_mv = (record["v(out)"] - record["v(vref)"]) * 1e3

    figure, (logic, wake, hold) = plt.subplots(3, 1, figsize=(7, 6.2), dpi=80,
                                               gridspec_kw={"height_ratios": [1.2, 1.5, 1.5]})
    window = time_us < 40
    for offset, name in enumerate(("v(pd)", "v(bgood)", "v(sample)", "v(emit)", "v(ready)")):
        logic.plot(time_us[window], record[name][window] / 1.8 + 1.3 * (4 - offset), lw=1)
        logic.text(40.5, 1.3 * (4 - offset) + 0.3, name[2:-1].upper(), fontsize=8)
    logic.set_yticks([])
    logic.set_xlim(0, 40)
    logic.set_title(args.title, fontsize=9)

    wake.plot(time_us[window], offset_mv[window], lw=1)
    wake.set_xlim(0, 40)
    wake.set_ylabel("OUT - VREF (mV)")
    wake.set_xlabel("time (us)")

    hold.plot(time_us, offset_mv, lw=0.8)
    hold.set_ylim(-40, 40)
    hold.set_ylabel("OUT - VREF (mV)")
    hold.set_xlabel("time (us)")
    for axis in (wake, hold):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
