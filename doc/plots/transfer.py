#!/usr/bin/env python3
"""Plot the model's autozero transfer against the theory into doc/transfer.png."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))

from transfer import theory  # noqa: E402


def read_rows(path):
    try:
        with open(path, newline="") as handle:
            rows = [{key: float(value) for key, value in row.items()} for row in csv.DictReader(handle)]
    except (OSError, ValueError) as error:
        sys.exit(f"transfer plot: cannot read {path}: {error}")
    if not rows:
        sys.exit(f"transfer plot: {path} has no rows")
    return rows


def main():
    parser = argparse.ArgumentParser(description="Plot build/transfer/transfer.csv.")
    parser.add_argument("--csv", default=str(ROOT / "build" / "transfer" / "transfer.csv"))
    parser.add_argument("--png", default=str(ROOT / "doc" / "transfer.png"))
    args = parser.parse_args()
    rows = read_rows(args.csv)

    tones = np.array([row["tone_hz"] for row in rows])
    period, pole = rows[0]["period_s"], rows[0]["tia_pole_hz"]
    dense = np.geomspace(tones.min(), tones.max(), 2000)
    h0 = np.array([theory(f, 0, period, pole) for f in dense])
    lower = np.array([theory(f, -1, period, pole) for f in dense])
    upper = np.array([theory(f, 1, period, pole) for f in dense])

    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    magnitude.semilogx(dense, np.abs(h0), color="C0", lw=1, label="H0, theory")
    magnitude.semilogx(tones, [row["h0_model_mag"] for row in rows], "o", color="C0", ms=4, label="H0, model")
    magnitude.semilogx(dense, np.abs(lower), color="C1", lw=1, label="n = -1, theory")
    magnitude.semilogx(tones, [row["alias_m1_model_mag"] for row in rows], "s", color="C1", ms=3,
                       label="n = -1, model")
    magnitude.semilogx(dense, np.abs(upper), color="C2", lw=1, label="n = +1, theory")
    magnitude.semilogx(tones, [row["alias_p1_model_mag"] for row in rows], "^", color="C2", ms=3,
                       label="n = +1, model")
    magnitude.set_ylabel("magnitude / Zt")
    magnitude.grid(True, which="both", lw=0.3)

    phase.semilogx(dense, np.degrees(np.angle(h0)), color="C0", lw=1)
    phase.semilogx(tones, [row["h0_model_deg"] for row in rows], "o", color="C0", ms=4)
    handles, labels = magnitude.get_legend_handles_labels()
    phase.legend(handles, labels, fontsize=7, ncol=3, loc="upper right")
    phase.set_ylabel("phase of H0 (deg)")
    phase.set_xlabel("tone frequency (Hz)")
    phase.grid(True, which="both", lw=0.3)

    figure.suptitle("Autozero transfer, model against theory (Ts = 1 ms)", fontsize=10)
    figure.tight_layout()
    Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.png, dpi=90)
    print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
