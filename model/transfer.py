#!/usr/bin/env python3
"""Autozero transfer of the model against the theory, swept over the tone frequency."""

import argparse
import cmath
import csv
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError, alias_theory, h0_theory, read_record, transfer  # noqa: E402
from simulate import SimulationError, parameter, simulate  # noqa: E402

# Log spaced on a 50 Hz grid, so 20 autozero periods hold whole tone periods,
# and never on a multiple of 500 Hz, where an image lands on the tone.
SWEEP = (50, 100, 150, 200, 300, 400, 600, 850, 950, 1050, 1200, 1700, 1950, 2050, 2450, 3450, 3950, 4050, 4950,
         7050, 9950)
ORDERS = (-1, 1)
AUTOZERO_PERIODS = 20
STOP = 1.1e-3 + AUTOZERO_PERIODS * 1e-3
# |H_model - H_theory| with both relative to Zt, so 2% of the passband gain
LIMIT = 0.02
JOBS = 2


def tia_response(frequency, pole_hz):
    return 1 / (1 + 1j * np.asarray(frequency, dtype=float) / pole_hz)


def theory(tone_hz, order, period, pole_hz):
    """Expected term relative to Zt: the reference's H0 or Hn, through the TIA's pole at the output frequency."""
    frequency = tone_hz + order / period
    term = h0_theory(frequency, period) if order == 0 else alias_theory(frequency, period)
    return complex(term * tia_response(frequency, pole_hz))


def worst(points):
    """The point with the largest deviation, as (deviation, tone_hz, term)."""
    if not points:
        raise ValueError("no points to judge")
    return max(points, key=lambda point: point[0])


def term_name(order):
    return "h0" if order == 0 else f"alias_{'m' if order < 0 else 'p'}{abs(order)}"


def run_point(out, tone_hz, parameters):
    folder = out / f"tone_{tone_hz:g}hz"
    record, settings = simulate(folder, parameters, tone_hz=tone_hz, gated=False, stop=STOP)
    result = transfer(read_record(record), tone_hz, settings["zt_ohm"], ORDERS)
    if result["periods"] != AUTOZERO_PERIODS:
        raise MeasureError(f"{tone_hz:g} Hz: the span holds {result['periods']} autozero periods, "
                           f"{AUTOZERO_PERIODS} were simulated")
    return result, settings


def sweep(out, parameters, frequencies=SWEEP):
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        results = list(pool.map(lambda tone_hz: run_point(out, tone_hz, parameters), frequencies))

    rows, points = [], []
    for tone_hz, (result, settings) in zip(frequencies, results):
        row = {"tone_hz": tone_hz, "period_s": result["period"], "tia_pole_hz": settings["tia_pole_hz"]}
        terms = [(0, tone_hz, result["h0"])] + [(order, *result["aliases"][order]) for order in ORDERS]
        for order, frequency, model in terms:
            expected = theory(tone_hz, order, result["period"], settings["tia_pole_hz"])
            deviation = abs(model - expected)
            name = term_name(order)
            if order:
                row[f"{name}_hz"] = frequency
            row[f"{name}_model_mag"] = abs(model)
            row[f"{name}_model_deg"] = math.degrees(cmath.phase(model))
            row[f"{name}_theory_mag"] = abs(expected)
            row[f"{name}_theory_deg"] = math.degrees(cmath.phase(expected))
            row[f"{name}_deviation"] = deviation
            points.append((deviation, tone_hz, name))
        rows.append(row)
    return rows, points


def write_csv(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.7g}" for key, value in row.items()})


def main():
    parser = argparse.ArgumentParser(description="Sweep the ungated tone through the model and compare with theory.")
    parser.add_argument("--out", default="build/transfer", help="folder of the runs and transfer.csv")
    parser.add_argument("--param", type=parameter, action="append", default=[], metavar="NAME=VALUE",
                        help="model parameter, repeatable")
    args = parser.parse_args()
    out = Path(args.out).resolve()

    try:
        rows, points = sweep(out, dict(args.param))
    except (SimulationError, MeasureError) as error:
        print(f"transfer: {error}", file=sys.stderr)
        return 1
    write_csv(out / "transfer.csv", rows)

    for row in rows:
        print(f"{row['tone_hz']:7g} Hz  H0 {row['h0_model_mag']:.4f} at {row['h0_model_deg']:8.2f} deg "
              f"(theory {row['h0_theory_mag']:.4f} at {row['h0_theory_deg']:8.2f})  "
              f"deviations {row['h0_deviation']:.4f} {row['alias_m1_deviation']:.4f} {row['alias_p1_deviation']:.4f}")
    deviation, tone_hz, name = worst(points)
    print(f"worst deviation = {deviation:.4f} ({name} at {tone_hz:g} Hz), limit {LIMIT} of the passband")
    print(f"wrote {out / 'transfer.csv'}")
    return 0 if deviation <= LIMIT else 1


if __name__ == "__main__":
    sys.exit(main())
