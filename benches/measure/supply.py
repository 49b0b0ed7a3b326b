#!/usr/bin/env python3
"""Input-referred supply ripple of the supply bench from its ngspice wrdata record."""

import argparse
import math
import sys

import numpy as np

from feedback import ModelError, correction_from_run
from frontend import (MeasureError, check_finite, first_hold, mean, positive, print_figures, read_record,
                      require_bias, tone_component)

COLUMNS = ("time", "v(out)", "v(vref)", "v(xtop.sum)", "v(ready)", "v(emit)", "v(pd)", "v(vdd)", "v(bgood)")


def whole_count(start, stop, frequency):
    periods = (stop - start) * frequency
    count = round(periods)
    if count < 1 or abs(periods - count) > 1e-6:
        raise MeasureError(
            f"{frequency:g} Hz does not fit whole periods into {(stop - start) * 1e6:.6g} us of the hold")
    return count


def ripple_phasor(time, values, start, stop, frequency):
    """Phasor of values at frequency over whole periods from start to stop, a straight drift removed.

    The mean over one whole period holds no sine, so the first and the last
    period's means give the drift's slope, and the drift's share of the
    phasor, that of a unit ramp times the slope, is taken off.
    """
    count = whole_count(start, stop, frequency)
    phasor = tone_component(time, values, start, stop, frequency)
    if count < 2:
        return phasor
    period = 1 / frequency
    first = mean(time, values, start, start + period)
    last = mean(time, values, stop - period, stop)
    slope = (last - first) / (stop - start - period)
    ramp = tone_component(np.array([start, stop]), np.array([0.0, stop - start]), start, stop, frequency)
    return phasor - slope * ramp


def measure(record, vdd, ripple_hz, ripple_mv, calibration_hz, calibration_na, rf_true, rf_simulated):
    time = record["time"]
    ratio = rf_true / rf_simulated
    release, wake, end = first_hold(record, vdd / 2)
    count = math.floor((end - wake) * ripple_hz)
    if count < 1:
        raise MeasureError(
            f"the hold from {wake * 1e6:.6g} to {end * 1e6:.6g} us is shorter than one ripple period")
    stop = wake + count / ripple_hz
    require_bias(record, wake, stop, vdd / 2, "the periods of the first hold")

    def phasor(values, frequency):
        return ripple_phasor(time, values, wake, stop, frequency)

    supply = abs(phasor(record["v(vdd)"], ripple_hz))
    if supply < 0.5 * ripple_mv * 1e-3:
        raise MeasureError(
            f"vdd carries {supply * 1e3:.4g} mV of {ripple_hz:g} Hz over the hold, "
            f"less than half of the {ripple_mv:g} mV that the bench applies")

    # OUT split at the summing node, so only R_f's share is scaled to the true R_f
    summing, output, reference = record["v(xtop.sum)"], record["v(out)"], record["v(vref)"]
    feedback = output - summing
    true_out = {"vref": summing - reference + ratio * feedback, "vss": summing + ratio * feedback}
    simulated_out = {"vref": output - reference, "vss": output}

    # Transimpedance from the calibration current, which has its own frequency
    calibration = calibration_na * 1e-9
    zt_true = abs(phasor(true_out["vref"], calibration_hz)) / calibration
    zt_simulated = abs(phasor(simulated_out["vref"], calibration_hz)) / calibration
    if not 0.5 * rf_true < zt_true < 2 * rf_true:
        raise MeasureError(
            f"the {calibration_hz:g} Hz calibration current gives {zt_true / 1e3:.4g} kOhm, "
            f"not near R_f of {rf_true / 1e3:.4g} kOhm, so OUT does not carry it")

    current = {name: abs(phasor(values, ripple_hz)) / zt_true for name, values in true_out.items()}
    current_simulated = max(abs(phasor(values, ripple_hz)) for values in simulated_out.values()) / zt_simulated

    # The reader of OUT may refer it to VREF or to vss, so the larger counts.
    figures = [
        ("ripple_na", max(current.values()) * 1e9),
        ("ripple_sim_na", current_simulated * 1e9),
        ("ripple_vref_na", current["vref"] * 1e9),
        ("ripple_vss_na", current["vss"] * 1e9),
        ("vref_ripple_mv", abs(phasor(reference, ripple_hz)) * 1e3),
        ("vdd_ripple_mv", supply * 1e3),
        ("ripple_periods", count),
        ("zt_kohm", zt_true / 1e3),
        ("zt_sim_kohm", zt_simulated / 1e3),
        ("ready_us", (wake - release) * 1e6),
        ("rf_true_kohm", rf_true / 1e3),
        ("rf_sim_kohm", rf_simulated / 1e3),
    ]
    check_finite(figures)
    return figures


def main():
    parser = argparse.ArgumentParser(description="Input-referred supply ripple of the supply bench.")
    parser.add_argument("file", help="wrdata record of the transient")
    parser.add_argument("--log", required=True, help="run.log of the deck, with the lone copies of R_f")
    parser.add_argument("--vdd", type=positive, default=1.8, help="supply in V, edges are taken at half of it")
    parser.add_argument("--ripple-hz", type=positive, default=4000.0, help="ripple frequency in Hz")
    parser.add_argument("--ripple-mv", type=positive, default=10.0, help="ripple the deck applies, peak in mV")
    parser.add_argument("--calibration-hz", type=positive, default=8000.0,
                        help="frequency of the deck's calibration current in Hz")
    parser.add_argument("--calibration-na", type=positive, default=200.0,
                        help="peak of the deck's calibration current in nA")
    args = parser.parse_args()

    try:
        rf_true, rf_simulated = correction_from_run(args.log)
        figures = measure(read_record(args.file, COLUMNS, ()), args.vdd, args.ripple_hz, args.ripple_mv,
                          args.calibration_hz, args.calibration_na, rf_true, rf_simulated)
    except (MeasureError, ModelError) as error:
        print(f"supply: {error}", file=sys.stderr)
        return 2

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
