#!/usr/bin/env python3
"""Figures of the biasloss bench: the sequencer's answer to bgood falling in a hold and rising again."""

import argparse
import sys

import numpy as np

from frontend import MeasureError, check_finite, crossings, mean, positive, print_figures, read_record, require_bias

COLUMNS = ("time", "v(out)", "v(vref)", "v(ready)", "v(sample)", "v(emit)", "v(p)", "v(bgood)")


def first_after(edges, start, what):
    edges = edges[edges > start]
    if not edges.size:
        raise MeasureError(f"{what} after {start * 1e6:.6g} us")
    return edges[0]


def measure(record, vdd, tone_hz):
    time = record["time"]
    level = vdd / 2
    bgood, ready, sample = record["v(bgood)"], record["v(ready)"], record["v(sample)"]

    # Wake, then the loss of the bias inside the hold
    wake = first_after(crossings(time, ready, level, rising=True), time[0], "READY never rises")
    lost = first_after(crossings(time, bgood, level, rising=False), wake, "bgood never falls")
    dropped = first_after(crossings(time, ready, level, rising=False), lost, "READY never falls")
    sampling = first_after(crossings(time, sample, level, rising=True), lost, "SAMPLE never rises")
    early = crossings(time, ready, level, rising=False)
    early = early[(early > wake) & (early < lost)]
    if early.size:
        raise MeasureError(f"READY falls at {early[0] * 1e6:.6g} us, before bgood does")

    # Return of the bias and the hold after it
    back = first_after(crossings(time, bgood, level, rising=True), lost, "bgood never rises again")
    if back < dropped:
        raise MeasureError(f"bgood returns at {back * 1e6:.6g} us, before READY falls")
    rewake = first_after(crossings(time, ready, level, rising=True), back, "READY never rises again")
    stop = rewake + 1 / tone_hz
    if stop > time[-1]:
        raise MeasureError(f"the record ends at {time[-1] * 1e6:.6g} us, before a whole tone period after READY")
    require_bias(record, rewake, stop, level, "the tone period after READY rises again")
    offset = mean(time, record["v(out)"] - record["v(vref)"], rewake, stop)

    figures = [
        ("ready_drop_us", (dropped - lost) * 1e6),
        ("sample_rise_us", (sampling - lost) * 1e6),
        ("rewake_us", (rewake - back) * 1e6),
        ("rewake_residual_mv", abs(offset) * 1e3),
        ("p_min_v", float(np.min(record["v(p)"]))),
        ("p_max_v", float(np.max(record["v(p)"]))),
    ]
    check_finite(figures)
    return figures


def main():
    parser = argparse.ArgumentParser(description="Figures of the biasloss bench from its wrdata record.")
    parser.add_argument("file", help="wrdata record of the transient")
    parser.add_argument("--vdd", type=positive, default=1.8, help="supply in V, edges are taken at half of it")
    parser.add_argument("--tone-hz", type=positive, default=4000.0, help="tone frequency in Hz")
    args = parser.parse_args()

    try:
        figures = measure(read_record(args.file, COLUMNS, optional=()), args.vdd, args.tone_hz)
    except MeasureError as error:
        print(f"biasloss: {error}", file=sys.stderr)
        return 2

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
