#!/usr/bin/env python3
"""Figures of the frontend bench from its ngspice wrdata record."""

import argparse
import math
import re
import sys

import numpy as np

from feedback import ModelError, correction_from_run

COLUMNS = ("time", "v(out)", "v(vref)", "v(xtop.sum)", "v(ready)", "v(emit)", "v(pd)", "v(p)", "i(vvdd)", "v(bgood)")
BIAS_COLUMNS = ("v(bgood)", "v(clk)")
CLOCK_COLUMNS = ("v(clk)",)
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


def read_record(path, columns=COLUMNS, optional=CLOCK_COLUMNS):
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
    missing = [name for name in columns if name not in names]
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

    present = list(columns) + [name for name in optional if name in names]
    return {name: data[:, names.index(name)] for name in present}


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


# Bias over a measured interval

def require_bias(record, start, stop, level, what):
    """Fails unless bgood stays above level from start to stop, both ends included.

    A figure taken while bgood is low can be the light flowing through the P
    clamp, which looks like a settled current, so no figure is printed then.
    """
    if "v(bgood)" not in record:
        raise MeasureError(f"the record has no v(bgood) column, so the bias over {what} cannot be checked")
    time, bgood = record["time"], record["v(bgood)"]
    inside = (time > start) & (time < stop)
    times = np.concatenate([[start], time[inside], [stop]])
    values = np.concatenate([[np.interp(start, time, bgood)], bgood[inside], [np.interp(stop, time, bgood)]])
    low = np.flatnonzero(values <= level)
    if low.size:
        raise MeasureError(
            f"bias not good: bgood is at {values[low[0]]:.4g} V at {times[low[0]] * 1e6:.6g} us, "
            f"inside {what} from {start * 1e6:.6g} to {stop * 1e6:.6g} us, so no figures")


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


def tone_component(time, values, start, stop, frequency):
    # Each linear piece is integrated against the exponential exactly, so a
    # constant offset adds nothing to the tone however coarse the time steps.
    lower, upper, at_lower, at_upper = clip(time, values, start, stop)
    omega = 2 * math.pi * frequency
    step = upper - lower
    whole, ramp = exponential_weights(-1j * omega * step)
    phase = np.exp(-1j * omega * (lower - start))
    integral = np.sum(step * phase * (at_lower * (whole - ramp) + at_upper * ramp))
    return 2 * integral / (stop - start)


# Output split at the summing node

def output_shares(record):
    """OUT - VREF as U2's input share (sum - VREF) and R_f's share (OUT - sum)."""
    summing = record["v(xtop.sum)"]
    return summing - record["v(vref)"], record["v(out)"] - summing


# Whole tone periods of a hold

def whole_periods(start, stop, frequency):
    """Periods tiled from the start and from the stop, first and last included."""
    count = math.floor((stop - start) * frequency)
    if count < 1:
        raise MeasureError(
            f"the hold from {start * 1e6:.6g} to {stop * 1e6:.6g} us is shorter than one tone period")
    forward = [(start + k / frequency, start + (k + 1) / frequency) for k in range(count)]
    backward = [(stop - (k + 1) / frequency, stop - k / frequency) for k in reversed(range(count))]
    return forward, backward


def hold_figures(record, start, stop, frequency, ratio):
    """Residual and droop in V over one hold, simulated and with R_f's share scaled by ratio.

    The corrected figures never fall below the simulated ones, so a ratio under
    one leaves them as simulated.
    """
    time = record["time"]
    input_share, feedback_share = output_shares(record)
    forward, backward = whole_periods(start, stop, frequency)
    tiles = forward + backward

    inputs = np.array([mean(time, input_share, a, b) for a, b in tiles])
    feedbacks = np.array([mean(time, feedback_share, a, b) for a, b in tiles])
    simulated = inputs + feedbacks
    corrected = inputs + ratio * feedbacks

    # first tile starts the hold, last tile ends it
    droop_simulated = simulated[-1] - simulated[0]
    droop_corrected = corrected[-1] - corrected[0]
    return {
        "periods": len(forward),
        "forward": forward,
        "residual_sim": float(np.max(np.abs(simulated))),
        "residual": float(np.max(np.maximum(np.abs(simulated), np.abs(corrected)))),
        "droop_sim": abs(droop_simulated),
        "droop": max(abs(droop_simulated), abs(droop_corrected)),
    }


# Figures

def bias_figures(record, level, release, wake, clock_hz, worst_phase):
    """Timing of bgood against PD's release and READY, and against the clock where the record has it."""
    time = record["time"]
    if worst_phase and not all(name in record for name in BIAS_COLUMNS):
        raise MeasureError("the worst-phase wake needs columns " + " and ".join(BIAS_COLUMNS))

    rises = crossings(time, record["v(bgood)"], level, rising=True)
    rises = rises[(rises > release) & (rises < wake)]
    if not rises.size:
        raise MeasureError(f"bgood does not rise between PD release and READY at {wake * 1e6:.6g} us")
    bias = rises[-1]
    figures = [("bias_good_us", (bias - release) * 1e6), ("ready_after_bias_us", (wake - bias) * 1e6)]
    if "v(clk)" not in record:
        return figures

    edges = crossings(time, record["v(clk)"], level, rising=True)
    edges = edges[edges > bias]
    if not edges.size:
        raise MeasureError(f"the clock never rises after bgood at {bias * 1e6:.6g} us")
    after = edges[0] - bias
    figures.append(("clock_after_bias_us", after * 1e6))

    # bgood must rise just after an edge, so the next edge is almost a period away
    period = 1 / clock_hz
    if worst_phase and after < 0.98 * period:
        raise MeasureError(
            f"the first clock edge after bgood comes {after * 1e6:.6g} us after it, "
            f"not the worst phase (at least {0.98 * period * 1e6:.6g} us)")
    return figures


def first_hold(record, level):
    """PD's release, READY's first rise after it and the next fall of EMIT, in s."""
    time = record["time"]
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
    return release, wake, falls[0]


def measure(record, vdd, tone_hz, rf_true, rf_simulated, clock_hz=256e3, worst_phase=False):
    time = record["time"]
    level = vdd / 2
    ratio = rf_true / rf_simulated
    release, wake, end = first_hold(record, level)
    require_bias(record, wake, end, level, "the first hold")

    hold = hold_figures(record, wake, end, tone_hz, ratio)
    first, last = hold["forward"][0][0], hold["forward"][-1][1]
    input_share, feedback_share = output_shares(record)
    tone_input = tone_component(time, input_share, first, last, tone_hz)
    tone_feedback = tone_component(time, feedback_share, first, last, tone_hz)
    supply = mean(time, -record["i(vvdd)"], first, last)

    figures = [
        ("ready_us", (wake - release) * 1e6),
        ("hold_us", (end - wake) * 1e6),
        ("residual_mv", hold["residual"] * 1e3),
        ("residual_sim_mv", hold["residual_sim"] * 1e3),
        ("droop_mv", hold["droop"] * 1e3),
        ("droop_sim_mv", hold["droop_sim"] * 1e3),
        ("residual_periods", hold["periods"]),
        ("tone_mv", abs(tone_input + ratio * tone_feedback) * 1e3),
        ("tone_sim_mv", abs(tone_input + tone_feedback) * 1e3),
        ("iactive_ua", supply * 1e6),
        ("p_min_v", float(np.min(record["v(p)"]))),
        ("p_max_v", float(np.max(record["v(p)"]))),
        ("rf_true_kohm", rf_true / 1e3),
        ("rf_sim_kohm", rf_simulated / 1e3),
    ]
    figures += bias_figures(record, level, release, wake, clock_hz, worst_phase)
    check_finite(figures)
    return figures


def check_finite(figures):
    for name, value in figures:
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")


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
    parser = argparse.ArgumentParser(description="Figures of the frontend bench from its wrdata record.")
    parser.add_argument("file", help="wrdata record of the transient")
    parser.add_argument("--log", required=True, help="run.log of the deck, with the lone copies of R_f")
    parser.add_argument("--vdd", type=positive, default=1.8, help="supply in V, edges are taken at half of it")
    parser.add_argument("--tone-hz", type=positive, default=4000.0, help="tone frequency in Hz")
    parser.add_argument("--clock-hz", type=positive, default=256e3, help="sequencer clock in Hz")
    parser.add_argument("--worst-phase", action="store_true",
                        help="fail unless bgood rises just after a clock edge")
    args = parser.parse_args()

    try:
        rf_true, rf_simulated = correction_from_run(args.log)
        figures = measure(read_record(args.file), args.vdd, args.tone_hz, rf_true, rf_simulated,
                          args.clock_hz, args.worst_phase)
    except (MeasureError, ModelError) as error:
        print(f"frontend: {error}", file=sys.stderr)
        return 2

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
