#!/usr/bin/env python3
"""Gain and phase of a tone through the sampled front end, from a model record or an ngspice wrdata record."""

import argparse
import cmath
import math
import re
import sys

import numpy as np

# Column names of the model's record and of the transistor bench's wrdata record
NAMES = {
    "model": {"time": "time", "out": "out", "vref": "vref", "sample": "sample", "emit": "emit", "ready": "ready"},
    "wrdata": {"time": "time", "out": "v(out)", "vref": "v(vref)", "sample": "v(sample)", "emit": "v(emit)",
               "ready": "v(ready)"},
}
NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
NUMBER_ROW = re.compile(rf"\s*{NUMBER}(?:\s+{NUMBER})*\s*")
NUMBER_FIELD = re.compile(NUMBER)

# a span must hold whole periods to this fraction of one period
WHOLE = 1e-3
# harmonics of the gated tone fitted beside it, so the droop's ramp cannot
# carry the distortion of OUT into the tone
HARMONICS = 5


class MeasureError(Exception):
    pass


# Record

def read_record(path, tone="tone"):
    """Columns time, out, vref, sample, emit, ready and tone as arrays."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise MeasureError(f"{path} is not a text file")
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path} is empty")

    # Header
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: line 1 is not a header starting with 'time'")
    for name in names:
        if names.count(name) > 1:
            raise MeasureError(f"{path}: the header names column {name} twice")
    layout = "wrdata" if "v(out)" in names else "model"
    wanted = dict(NAMES[layout], tone=tone.lower())
    missing = [column for column in wanted.values() if column not in names]
    if missing:
        raise MeasureError(f"{path}: missing column " + ", ".join(missing))

    # Rows
    rows = lines[1:]
    if len(rows) < 2:
        raise MeasureError(f"{path} has {len(rows)} data rows, at least 2 are needed")
    fields = []
    for line_number, line in enumerate(rows, start=2):
        row = line.split()
        if len(row) != len(names):
            raise MeasureError(f"{path}: line {line_number} has {len(row)} fields, the header names {len(names)}")
        if not NUMBER_ROW.fullmatch(line):
            field = next((field for field in row if not NUMBER_FIELD.fullmatch(field)), line.strip())
            raise MeasureError(f"{path}: line {line_number}: '{field}' is not a number")
        fields.extend(row)
    data = np.array(fields, dtype=float).reshape(len(rows), len(names))
    bad = np.argwhere(~np.isfinite(data))
    if bad.size:
        row, column = bad[0]
        raise MeasureError(f"{path}: line {row + 2}: {data[row, column]} in column {names[column]}")

    time = data[:, 0]
    back = np.flatnonzero(np.diff(time) < 0)
    if back.size:
        raise MeasureError(f"{path}: line {back[0] + 3}: time steps back")
    if time[-1] <= time[0]:
        raise MeasureError(f"{path}: the time column does not advance")
    return {key: data[:, names.index(column)] for key, column in wanted.items()}


def crossings(time, signal, level, rising):
    above = signal > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    before, after = signal[index], signal[index + 1]
    return time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])


# Least-squares fit

def fit(time, values, start, stop, frequencies, ramp=False):
    """Phasors P (values = Re(P exp(j 2 pi f (t - start)))) at each frequency over [start, stop].

    The record is read as piecewise linear and resampled at the midpoints of
    a uniform grid, so sines on whole periods of the span are orthogonal
    however uneven the rows are. A constant, and a ramp if asked for, are fitted
    beside them.
    """
    inside = np.count_nonzero((time >= start) & (time <= stop))
    count = max(inside, math.ceil(64 * max(frequencies) * (stop - start)), 64)
    grid = start + (np.arange(count) + 0.5) * (stop - start) / count
    sampled = np.interp(grid, time, values)

    offset = grid - start
    columns = [np.ones(count)]
    if ramp:
        columns.append(offset - 0.5 * (stop - start))
    for frequency in frequencies:
        columns += [np.cos(2 * np.pi * frequency * offset), np.sin(2 * np.pi * frequency * offset)]
    basis = np.column_stack(columns)
    coefficients, _, rank, _ = np.linalg.lstsq(basis, sampled, rcond=None)
    if rank < basis.shape[1]:
        raise MeasureError("the fitted frequencies are not independent over the span")
    first = 2 if ramp else 1
    pairs = coefficients[first:].reshape(-1, 2)
    return pairs[:, 0] - 1j * pairs[:, 1]


def tone_phasor(record, start, stop, tone_hz):
    phasor = fit(record["time"], record["tone"], start, stop, [tone_hz])[0]
    if abs(phasor) == 0:
        raise MeasureError(f"the tone column holds no {tone_hz:g} Hz tone between {start:.6g} and {stop:.6g} s")
    return phasor


def whole_count(span, frequency):
    """Whole periods of frequency in span, or None if span is not a whole number of them."""
    periods = span * frequency
    count = round(periods)
    return count if count >= 1 and abs(periods - count) <= WHOLE else None


# Transimpedance over the first hold

def first_hold(record, logic_high):
    time, level = record["time"], logic_high / 2
    if record["ready"][0] > level:
        raise MeasureError("READY is high at the start of the record, so the wake is not in it")
    rises = crossings(time, record["ready"], level, rising=True)
    if not rises.size:
        raise MeasureError("READY never rises")
    wake = rises[0]
    falls = crossings(time, record["emit"], level, rising=False)
    falls = falls[falls > wake]
    if not falls.size:
        raise MeasureError(f"EMIT never falls after READY rises at {wake:.6g} s")
    return wake, falls[0]


def transimpedance(record, tone_hz, logic_high=1.0):
    """Zt of the gated tone over whole tone periods from READY's rise to the next fall of EMIT."""
    wake, end = first_hold(record, logic_high)
    count = math.floor((end - wake) * tone_hz)
    if count < 1:
        raise MeasureError(f"the hold from {wake:.6g} to {end:.6g} s is shorter than one tone period")
    stop = wake + count / tone_hz

    current = tone_phasor(record, wake, stop, tone_hz)
    harmonics = [k * tone_hz for k in range(1, HARMONICS + 1)]
    voltage = fit(record["time"], record["out"] - record["vref"], wake, stop, harmonics, ramp=True)[0]
    zt = voltage / current
    return {"zt_ohm": abs(zt), "zt_phase_deg": math.degrees(cmath.phase(zt)), "periods": count,
            "start": wake, "stop": stop}


# Autozero transfer

def h0_theory(frequency, period):
    """Autozero transfer of the tone itself, sampled at t = k period."""
    frequency = np.asarray(frequency, dtype=float)
    return 1 - np.sinc(frequency * period) * np.exp(-1j * np.pi * frequency * period)


def alias_theory(frequency, period):
    """Output at frequency = f + n / period per unit of the input at f, n not zero."""
    frequency = np.asarray(frequency, dtype=float)
    return -np.sinc(frequency * period) * np.exp(-1j * np.pi * frequency * period)


def autozero_windows(record, logic_high):
    """Falls of SAMPLE after wake and the autozero period between them."""
    wake, _ = first_hold(record, logic_high)
    falls = crossings(record["time"], record["sample"], logic_high / 2, rising=False)
    falls = falls[falls > wake]
    if falls.size < 2:
        raise MeasureError("fewer than two autozero windows end after wake")
    gaps = np.diff(falls)
    period = float(np.mean(gaps))
    if np.max(np.abs(gaps - period)) > 1e-3 * period:
        raise MeasureError("the autozero windows are not evenly spaced")
    return falls, period


def transfer(record, tone_hz, zt_ohm, orders=(-1, 1), logic_high=1.0):
    """H0 at the tone and the aliasing terms at tone + n / Ts, relative to zt_ohm times the tone.

    The span starts where a window ends, so the samples fall at t = k Ts, and
    it is the longest run of whole autozero periods in the record that also
    holds whole tone periods.
    """
    if zt_ohm <= 0:
        raise MeasureError("zt_ohm must be positive")
    falls, period = autozero_windows(record, logic_high)
    if whole_count(period, 2 * tone_hz) is not None:
        raise MeasureError(f"{tone_hz:g} Hz is a multiple of half the autozero rate, where images land on the tone")
    start = falls[0]
    available = math.floor((record["time"][-1] - start) / period * (1 + 1e-9))
    count = next((m for m in range(available, 0, -1) if whole_count(m * period, tone_hz)), None)
    if count is None:
        raise MeasureError(f"no run of whole autozero periods after {start:.6g} s holds whole {tone_hz:g} Hz periods")
    stop = start + count * period

    if 0 in orders or len(set(orders)) != len(orders):
        raise MeasureError("the aliasing orders must be distinct and not zero")
    images = [tone_hz + order / period for order in orders]
    current = tone_phasor(record, start, stop, tone_hz)
    phasors = fit(record["time"], record["out"] - record["vref"], start, stop,
                  [tone_hz] + [abs(image) for image in images])
    scale = zt_ohm * current

    # A negative image shows at its magnitude as the conjugate.
    aliases = {}
    for order, image, phasor in zip(orders, images, phasors[1:]):
        aliases[order] = (image, (phasor if image > 0 else phasor.conjugate()) / scale)
    return {"h0": phasors[0] / scale, "aliases": aliases, "period": period, "periods": count,
            "start": start, "stop": stop}


# Command line

def print_figures(figures):
    for name, value in figures:
        text = str(value) if isinstance(value, int) else f"{value:.7g}"
        print(f"{name} = {text}")


def positive(text):
    value = float(text)
    if not (math.isfinite(value) and value > 0):
        raise argparse.ArgumentTypeError(f"{text} is not a positive number")
    return value


def main():
    parser = argparse.ArgumentParser(description="Tone gain and phase through the sampled front end.")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, text in (("zt", "in-band transimpedance of the gated tone over the first hold after wake"),
                       ("transfer", "H0 and the aliasing terms of an ungated tone")):
        command = commands.add_parser(name, help=text)
        command.add_argument("record", help="model record or ngspice wrdata record")
        command.add_argument("--tone", default="tone", help="column of the tone's own current in A")
        command.add_argument("--tone-hz", type=positive, default=4000.0, help="tone frequency in Hz")
        command.add_argument("--logic-high", type=positive, default=1.0,
                             help="high level of SAMPLE, EMIT and READY (the supply for wrdata)")
    commands.choices["transfer"].add_argument("--zt-ohm", type=positive, required=True,
                                              help="in-band transimpedance the terms are relative to")
    commands.choices["transfer"].add_argument("--orders", type=int, nargs="+", default=[-1, 1],
                                              help="aliasing orders n")
    args = parser.parse_args()

    try:
        record = read_record(args.record, args.tone)
        if args.command == "zt":
            result = transimpedance(record, args.tone_hz, args.logic_high)
            figures = [("zt_kohm", result["zt_ohm"] / 1e3), ("zt_phase_deg", result["zt_phase_deg"]),
                       ("zt_periods", result["periods"])]
        else:
            result = transfer(record, args.tone_hz, args.zt_ohm, args.orders, args.logic_high)
            figures = [("h0_mag", abs(result["h0"])), ("h0_phase_deg", math.degrees(cmath.phase(result["h0"])))]
            for order, (image, value) in result["aliases"].items():
                label = f"alias_{'m' if order < 0 else 'p'}{abs(order)}"
                figures += [(f"{label}_hz", image), (f"{label}_mag", abs(value)),
                            (f"{label}_phase_deg", math.degrees(cmath.phase(value)))]
            figures.append(("autozero_periods", result["periods"]))
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 2
    for name, value in figures:
        if not math.isfinite(value):
            print(f"measure: {name} is {value}", file=sys.stderr)
            return 2
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
