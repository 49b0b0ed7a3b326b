#!/usr/bin/env python3
"""Figures of the pattern bench: residual of every hold after the light steps."""

import argparse
import sys

import numpy as np

from feedback import ModelError, correction_from_run
from frontend import (MeasureError, check_finite, crossings, hold_figures, positive, print_figures,
                      read_record, require_bias)

COLUMNS = ("time", "v(out)", "v(vref)", "v(xtop.sum)", "v(sample)", "v(emit)", "v(level)", "v(bgood)")

# v(level) carries the light in uA, 1 V per uA
LEVEL_TOLERANCE_UA = 0.01


def holds(record, vdd):
    """(start, stop) of each EMIT-high interval that ends inside the record."""
    time = record["time"]
    level = vdd / 2
    rises = crossings(time, record["v(emit)"], level, rising=True)
    falls = crossings(time, record["v(emit)"], level, rising=False)
    found = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            found.append((rise, later[0]))
    return found


def light_over(record, start, stop, number):
    time = record["time"]
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasureError(f"hold {number} holds no time point")
    light = record["v(level)"][inside]
    if np.ptp(light) > LEVEL_TOLERANCE_UA:
        raise MeasureError(
            f"the light moves from {light.min():.6g} to {light.max():.6g} uA between the window "
            f"before hold {number} and its end")
    return float(np.mean(light))


def measure(record, vdd, tone_hz, expected_holds, rf_true, rf_simulated):
    time = record["time"]
    ratio = rf_true / rf_simulated
    found = holds(record, vdd)
    if len(found) != expected_holds:
        raise MeasureError(f"{len(found)} whole holds in the record, the pattern has {expected_holds}")

    samples = crossings(time, record["v(sample)"], vdd / 2, rising=True)
    figures = []
    residuals, simulated = [], []
    previous = None
    for number, (start, stop) in enumerate(found, start=1):
        if number == 1:
            light = light_over(record, start, stop, number)
        else:
            # The level must already be in place when the window before the hold opens.
            opened = samples[(samples > found[number - 2][1]) & (samples < start)]
            if not opened.size:
                raise MeasureError(f"no window opens between hold {number - 1} and hold {number}")
            light = light_over(record, opened[0], stop, number)
            if abs(light - previous) <= LEVEL_TOLERANCE_UA:
                raise MeasureError(f"the light does not step before hold {number}, it stays at {light:.6g} uA")
        previous = light

        require_bias(record, start, stop, vdd / 2, f"hold {number}")
        hold = hold_figures(record, start, stop, tone_hz, ratio)
        figures += [(f"hold{number}_light_ua", light), (f"hold{number}_residual_mv", hold["residual"] * 1e3)]
        if number > 1:
            residuals.append(hold["residual"])
            simulated.append(hold["residual_sim"])

    figures += [
        ("pattern_residual_mv", max(residuals) * 1e3),
        ("pattern_residual_sim_mv", max(simulated) * 1e3),
        ("pattern_holds", len(found)),
        ("rf_true_kohm", rf_true / 1e3),
        ("rf_sim_kohm", rf_simulated / 1e3),
    ]
    check_finite(figures)
    return figures


def count(text):
    value = int(text)
    if value < 2:
        raise argparse.ArgumentTypeError(f"{text}: the pattern needs at least two holds")
    return value


def main():
    parser = argparse.ArgumentParser(description="Figures of the pattern bench from its wrdata record.")
    parser.add_argument("file", help="wrdata record of the transient")
    parser.add_argument("--log", required=True, help="run.log of the deck, with the lone copies of R_f")
    parser.add_argument("--vdd", type=positive, default=1.8, help="supply in V, edges are taken at half of it")
    parser.add_argument("--tone-hz", type=positive, default=4000.0, help="tone frequency in Hz")
    parser.add_argument("--holds", type=count, default=5, help="whole holds in the record, one per light level")
    args = parser.parse_args()

    try:
        rf_true, rf_simulated = correction_from_run(args.log)
        record = read_record(args.file, COLUMNS)
        figures = measure(record, args.vdd, args.tone_hz, args.holds, rf_true, rf_simulated)
    except (MeasureError, ModelError) as error:
        print(f"pattern: {error}", file=sys.stderr)
        return 2

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
