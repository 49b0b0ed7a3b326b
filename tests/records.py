"""Synthetic wrdata records and run logs for the tests of the transient measurements."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "measure"))

from feedback import Kit, feedback_parts, pdk_models  # noqa: E402

# Corners of the run, with the lone copies' values that ngspice would print.
# At 25 C the xhigh body sits at its TNOM, so the true and simulated R_f agree.
CORNERS = {
    "tnom": ("tt", "typ", "nom", 25.0),
    "ss": ("ss", "high", "high", -40.0),
    "ff": ("ff", "low", "low", 85.0),
}


def segments(corner, as_simulated):
    fet, _, res, temp = CORNERS[corner]
    kit = Kit(pdk_models(), fet, res)
    return [kit.resistance(device, width, length, temp, as_simulated=as_simulated)
            for device, width, length in feedback_parts()]


def rf_ratio(corner):
    return sum(segments(corner, False)) / sum(segments(corner, True))


def corner_variables(corner):
    fet, res, _, temp = CORNERS[corner]
    return {"SIGNOFF_CORNER": corner, "SIGNOFF_PROCESS": fet, "SIGNOFF_TEMP": f"{temp:g}", "SIGNOFF_RES": res}


def steps(time, after, initial, edges):
    """Levels that change at each edge; at a doubled breakpoint the second row takes the new level."""
    values = np.full(time.shape, float(initial))
    for edge, value in sorted(edges):
        values[(time > edge) | ((time == edge) & after)] = value
    return values


def write_record(path, record, columns):
    # Same layout as ngspice 45 wrdata with wr_singlescale and wr_vecnames
    lines = ["".join(f" {name:<15}" for name in columns)]
    table = np.column_stack([record[name] for name in columns])
    lines += ["".join(f"{value: .8e} " for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_log(path, corner):
    xhigh, high = segments(corner, as_simulated=True)
    path.write_text(f"rf_xhigh_sim_ohm = {xhigh:.10e}\nrf_high_sim_ohm = {high:.10e}\n")
    return path
