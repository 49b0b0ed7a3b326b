#!/usr/bin/env python3
"""Figures of the wake bench: READY, the first hold and bgood's edges while IREF ramps in."""

import argparse
import sys

import numpy as np

import frontend
from feedback import ModelError, correction_from_run
from frontend import MeasureError, check_finite, crossings, positive, print_figures, read_record

COLUMNS = frontend.COLUMNS + ("v(ireflevel)",)

# IREF counts as final within this share of its last value
FINAL_TOLERANCE = 1e-4


def reference_times(record):
    """Times in s at which IREF passes 95% of its final value and reaches it."""
    time, reference = record["time"], record["v(ireflevel)"]
    final = reference[-1]
    if not final > 0:
        raise MeasureError(f"IREF ends at {final:.4g} uA, so it has no ramp to time")
    passing = crossings(time, reference, 0.95 * final, rising=True)
    if not passing.size:
        raise MeasureError("IREF never passes 95% of its final value")
    full = np.flatnonzero(reference >= (1 - FINAL_TOLERANCE) * final)
    return passing[0], time[full[0]]


def bias_edges(record, level):
    time, bgood = record["time"], record["v(bgood)"]
    return crossings(time, bgood, level, rising=True), crossings(time, bgood, level, rising=False)


def edge_summary(rises, falls, release):
    text = f"bgood rose {rises.size} and fell {falls.size} times"
    later = rises[rises > release]
    if later.size:
        text += f", first at {(later[0] - release) * 1e6:.6g} us after PD's release"
    return text


def measure(record, vdd, tone_hz, rf_true, rf_simulated, clock_hz=256e3):
    time = record["time"]
    level = vdd / 2
    rises, falls = bias_edges(record, level)
    releases = crossings(time, record["v(pd)"], level, rising=False)
    release = releases[0] if releases.size else time[0]

    # The hold's figures need bgood high over the whole hold. Whatever stops
    # them, the message carries bgood's edges, which tell a hung wake from a
    # chattering one.
    try:
        figures = frontend.measure(record, vdd, tone_hz, rf_true, rf_simulated, clock_hz)
    except MeasureError as error:
        raise MeasureError(f"{error} ({edge_summary(rises, falls, release)})")
    wake = release + dict(figures)["ready_us"] * 1e-6

    passing, full = reference_times(record)
    first = rises[rises > release]
    figures += [
        ("bgood_rise_us", (first[0] - release) * 1e6),
        ("bgood_rises", int(rises.size)),
        ("bgood_falls", int(falls.size)),
        ("bgood_falls_steady", int(np.count_nonzero(falls > full))),
        ("iref95_us", (passing - release) * 1e6),
        ("ready_after_iref95_us", (wake - passing) * 1e6),
    ]
    check_finite(figures)
    return figures


def main():
    parser = argparse.ArgumentParser(description="Figures of the wake bench from its wrdata record.")
    parser.add_argument("file", help="wrdata record of the transient")
    parser.add_argument("--log", required=True, help="run.log of the deck, with the lone copies of R_f")
    parser.add_argument("--vdd", type=positive, default=1.8, help="supply in V, edges are taken at half of it")
    parser.add_argument("--tone-hz", type=positive, default=4000.0, help="tone frequency in Hz")
    parser.add_argument("--clock-hz", type=positive, default=256e3, help="sequencer clock in Hz")
    args = parser.parse_args()

    try:
        rf_true, rf_simulated = correction_from_run(args.log)
        record = read_record(args.file, COLUMNS)
        figures = measure(record, args.vdd, args.tone_hz, rf_true, rf_simulated, args.clock_hz)
    except (MeasureError, ModelError) as error:
        print(f"wake: {error}", file=sys.stderr)
        return 2

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
