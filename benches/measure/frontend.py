#!/usr/bin/env python3
"""Figures of the frontend bench from its ngspice wrdata record."""

import argparse
import math
import re
import sys

import numpy as np

COLUMNS = ("time", "v(out)", "v(vref)", "v(ready)", "v(emit)", "v(pd)", "v(p)", "i(vvdd)")
NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
NUMBER_FIELD = re.compile(NUMBER)
NUMBER_ROW = re.compile(rf"\s*{NUMBER}(?:\s+{NUMBER})*\s*")
NOT_A_NUMBER = ("nan", "inf", "infinity")


class MeasureError(Exception):
    pass


# Record reading

def diagnose_row(line_number, fields, names):
    for field, name in zip(fields, names):
        if NUMBER_FIELD.fullmatch(field):
            continue
        if field.lower().lstrip("+-") in NOT_A_NUMBER:
            raise MeasureError(f"line {line_number}: {field} in column {name}")
        raise MeasureError(f"line {line_number}: cannot parse '{field}' in column {name}")
    raise MeasureError(f"line {line_number}: cannot parse the row")


def read_record(path):
    try:
        with open(path, encoding="ascii") as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise MeasureError(f"{path} is not a text file")

    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path} is empty")

    # Header of names
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time":
        raise MeasureError("line 1 is not a header starting with 'time' (the deck must set wr_vecnames)")
    if names.count("time") > 1:
        raise MeasureError("the header repeats 'time' (the deck must set wr_singlescale)")
    for name in set(names):
        if names.count(name) > 1:
            raise MeasureError(f"the header names column {name} twice")
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise MeasureError("missing column " + ", ".join(missing))

    # Rows of numbers
    rows = lines[1:]
    if len(rows) < 2:
        raise MeasureError(f"{path} has {len(rows)} data rows, at least 2 are needed")
    fields = []
    for line_number, line in enumerate(rows, start=2):
        row = line.split()
        if len(row) < len(names):
            raise MeasureError(f"line {line_number}: short row, {len(row)} of {len(names)} fields")
        if len(row) > len(names):
            raise MeasureError(f"line {line_number}: {len(row)} fields, the header names {len(names)}")
        if not NUMBER_ROW.fullmatch(line):
            diagnose_row(line_number, row, names)
        fields.extend(row)
    data = np.array(fields, dtype=float).reshape(len(rows), len(names))

    # A value too large for a double reads as inf.
    bad = np.argwhere(~np.isfinite(data))
    if bad.size:
        row, column = bad[0]
        raise MeasureError(f"line {row + 2}: {data[row, column]} in column {names[column]}")

    time = data[:, 0]
    back = np.flatnonzero(np.diff(time) < 0)
    if back.size:
        row = back[0]
        raise MeasureError(f"line {row + 3}: time steps back from {time[row]:.9g} to {time[row + 1]:.9g}")
    if time[-1] <= time[0]:
        raise MeasureError("the time column does not advance")

    return {name: data[:, names.index(name)] for name in COLUMNS}


# Edges

def crossings(time, signal, level, rising):
    above = signal > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    start, stop = time[index], time[index + 1]
    before, after = signal[index], signal[index + 1]
    return start + (level - before) / (after - before) * (stop - start)


# Integrals over the piecewise-linear record

def clip(time, values, start, stop):
    lower = np.maximum(time[:-1], start)
    upper = np.minimum(time[1:], stop)
    keep = upper > lower
    t0, t1 = time[:-1][keep], time[1:][keep]
    v0, v1 = values[:-1][keep], values[1:][keep]
    slope = (v1 - v0) / (t1 - t0)
    lower, upper = lower[keep], upper[keep]
    return lower, upper, v0 + slope * (lower - t0), v0 + slope * (upper - t0)


def mean(time, values, start, stop):
    lower, upper, at_lower, at_upper = clip(time, values, start, stop)
    return np.sum(0.5 * (at_lower + at_upper) * (upper - lower)) / (stop - start)


def exponential_weights(rate):
    # Integrals of exp(rate v) and v exp(rate v) over v in [0, 1]. Short steps
    # use the series because the closed form cancels there.
    whole = np.zeros_like(rate)
    ramp = np.zeros_like(rate)
    small = np.abs(rate) < 0.1

    large = rate[~small]
    grown = np.exp(large)
    whole[~small] = (grown - 1) / large
    ramp[~small] = grown / large - (grown - 1) / large**2

    term = np.ones_like(rate[small])
    for n in range(10):
        whole[small] += term / (n + 1)
        ramp[small] += term / (n + 2)
        term = term * rate[small] / (n + 1)
    return whole, ramp


def tone_amplitude(time, values, start, stop, frequency):
    # Each linear piece is integrated against the exponential exactly, so a
    # constant offset adds nothing to the tone however coarse the time steps.
    lower, upper, at_lower, at_upper = clip(time, values, start, stop)
    omega = 2 * math.pi * frequency
    step = upper - lower
    whole, ramp = exponential_weights(-1j * omega * step)
    phase = np.exp(-1j * omega * (lower - start))
    integral = np.sum(step * phase * (at_lower * (whole - ramp) + at_upper * ramp))
    return abs(2 * integral / (stop - start))


# Figures

def measure(record, vdd, tone_hz):
    time = record["time"]
    level = vdd / 2

    releases = crossings(time, record["v(pd)"], level, rising=False)
    if not releases.size:
        raise MeasureError(f"PD never falls through {level:g} V")
    release = releases[0]

    early = np.flatnonzero((time <= release) & (record["v(ready)"] > level))
    if early.size:
        raise MeasureError(
            f"READY is high at {time[early[0]] * 1e6:.6g} us, before PD release at {release * 1e6:.6g} us")
    rises = crossings(time, record["v(ready)"], level, rising=True)
    rises = rises[rises > release]
    if not rises.size:
        raise MeasureError(f"READY never rises after PD release at {release * 1e6:.6g} us")
    wake = rises[0]

    falls = crossings(time, record["v(emit)"], level, rising=False)
    falls = falls[falls > wake]
    if not falls.size:
        raise MeasureError(f"EMIT never falls after READY rises at {wake * 1e6:.6g} us")
    hold = falls[0] - wake

    periods = math.floor(hold * tone_hz)
    if periods < 1:
        raise MeasureError(f"the hold of {hold * 1e6:.6g} us is shorter than one tone period")
    edges = wake + np.arange(periods + 1) / tone_hz

    signal = record["v(out)"] - record["v(vref)"]
    offsets = [mean(time, signal, start, stop) for start, stop in zip(edges[:-1], edges[1:])]
    tone = tone_amplitude(time, signal, edges[0], edges[-1], tone_hz)
    supply = mean(time, -record["i(vvdd)"], edges[0], edges[-1])

    figures = [
        ("ready_us", (wake - release) * 1e6),
        ("hold_us", hold * 1e6),
        ("residual_mv", max(abs(offset) for offset in offsets) * 1e3),
        ("residual_periods", periods),
        ("tone_mv", tone * 1e3),
        ("iactive_ua", supply * 1e6),
        ("p_min_v", float(np.min(record["v(p)"]))),
        ("p_max_v", float(np.max(record["v(p)"]))),
    ]
    for name, value in figures:
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
    return figures


def positive(text):
    value = float(text)
    if not (math.isfinite(value) and value > 0):
        raise argparse.ArgumentTypeError(f"{text} is not a positive number")
    return value


def main():
    parser = argparse.ArgumentParser(description="Figures of the frontend bench from its wrdata record.")
    parser.add_argument("file", help="wrdata record of the transient")
    parser.add_argument("--vdd", type=positive, default=1.8, help="supply in V, edges are taken at half of it")
    parser.add_argument("--tone-hz", type=positive, default=4000.0, help="tone frequency in Hz")
    args = parser.parse_args()

    try:
        figures = measure(read_record(args.file), args.vdd, args.tone_hz)
    except MeasureError as error:
        print(f"frontend: {error}", file=sys.stderr)
        return 2

    for name, value in figures:
        text = str(value) if isinstance(value, int) else f"{value:.7g}"
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
