#!/usr/bin/env python3
"""Tables of the wake runs of make crossings, in reStructuredText, from each run's post.log."""

import argparse
import re
import sys
from pathlib import Path

from combinations import corners

# name, title, the figure the wake limit applies to, and its least value
CASES = [
    ("iref10u", "IREF 10 uA with a 1 us edge", "ready_us", None),
    ("iref9.5u", "IREF 9.5 uA with a 1 us edge", "ready_us", None),
    ("ramp200u", "IREF rising to 10 uA over 200 us", "ready_after_iref95_us", 0.0),
]
WAKE_LIMIT_US = 25
RESIDUAL_LIMIT_MV = 25
FIGURE = re.compile(r"(\w+) = (\S+)")
FIGURE_PAIR = re.compile(r"(\w+)=([^,\s]+)")
EDGES = re.compile(r"bgood rose (\d+) and fell (\d+) times(?:, first at (\S+) us)?")


def read_run(folder):
    """Figures of one run, or None and the reason it gave none."""
    logs = sorted(folder.glob("spec/wake/*/post.log"))
    if not logs:
        simulated = any(folder.glob("spec/wake/*/run.log"))
        return None, "the simulation left no post.log" + ("" if simulated else " and no run.log")
    if len(logs) > 1:
        return None, f"{len(logs)} wake runs in {folder}, one expected"
    text = logs[0].read_text(errors="replace")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.fullmatch(line.strip())
        if match:
            figures[match[1]] = float(match[2])
    if figures:
        return figures, ""
    reasons = [line.strip() for line in text.splitlines() if line.startswith("wake: ")]
    return None, reasons[-1][len("wake: "):] if reasons else "no figures and no reason in post.log"


def cell(value, digits=1):
    return "" if value is None else f"{value:.{digits}f}"


def row(name, folder, wake_figure, wake_least):
    if not folder.is_dir():
        return [name, "", "", "", "", "", "not run"]
    figures, reason = read_run(folder)
    if figures is None:
        edges = EDGES.search(reason)
        rises_falls = f"{edges[1]} / {edges[2]}" if edges else ""
        first = cell(float(edges[3])) if edges and edges[3] else ""
        reason = EDGES.sub("", reason).replace(" ()", "").strip()
        return [name, "", "", first, rises_falls, "", f"no figures: {reason}"]

    wake = figures[wake_figure]
    residual = figures["residual_mv"]
    misses = []
    if wake > WAKE_LIMIT_US or (wake_least is not None and wake < wake_least):
        misses.append("wake")
    if residual > RESIDUAL_LIMIT_MV:
        misses.append("residual")
    return [
        name,
        cell(figures["ready_us"]),
        cell(residual, 2),
        cell(figures["bgood_rise_us"]),
        f"{figures['bgood_rises']:.0f} / {figures['bgood_falls']:.0f}",
        f"{figures['bgood_falls_steady']:.0f}",
        "missed: " + ", ".join(misses) if misses else "met",
    ]


def trip_row(name, log):
    """Rising and falling trips of the bias bench at the combination's own temperature."""
    if not log.is_file():
        return [name, "", "", "", "not run"]
    prefix = f"bias {name}: "
    lines = [line for line in log.read_text(errors="replace").splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        return [name, "", "", "", f"{len(lines)} lines of figures, one expected"]
    figures = dict(FIGURE_PAIR.findall(lines[0][len(prefix):]))
    try:
        rise, fall, hysteresis = (float(figures[key]) for key in
                                  ("trip_mirror_pct", "drop_mirror_pct", "hysteresis_pct"))
    except (KeyError, ValueError):
        return [name, "", "", "", "figures missing or garbled"]
    return [name, cell(rise), cell(fall), cell(hysteresis), "below 94%" if rise < 94 else "at or above 94%"]


def table(title, rows, header=None):
    header = header or ["Combination", "READY (us)", "Residual (mV)", "bgood first rise (us)",
                        "bgood rises / falls", "Falls at full IREF", "Wake and residual"]
    widths = [max(len(entries[k]) for entries in [header] + rows) for k in range(len(header))]
    rule = " ".join("=" * width for width in widths)

    def line(entries):
        return " ".join(entry.ljust(width) for entry, width in zip(entries, widths)).rstrip()

    return "\n".join([title, "", rule, line(header), rule] + [line(entries) for entries in rows] + [rule])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="output folder of make crossings")
    args = parser.parse_args()

    names = [name for name, *_ in corners()]
    blocks = []
    for case, title, wake_figure, wake_least in CASES:
        chosen = names if case != "ramp200u" else ["tt", "ss", "ff"] + [
            name for name, _, passive, _, _ in corners() if passive]
        rows = [row(name, args.folder / f"wake.{name}.{case}", wake_figure, wake_least) for name in chosen]
        blocks.append(table(f"{title}:", rows))

    print("READY is taken from PD's release. For the 200 us ramp the wake limit applies from IREF passing")
    print("95% of its final value, and READY must not come before that (the READY column still counts from")
    print("PD's release). A run whose first hold bgood leaves, or that never wakes, prints no figures, and")
    print("its reason is given with bgood's edges over the run.")
    print()
    print("\n\n".join(blocks))
    print()
    print("bgood's trips from the bias bench, as the least share of its full current that any OTA mirror")
    print("carries when bgood rises and falls on a slow IREF ramp, at the combination's own temperature.")
    print("IREF at 9.5 uA behind 10 MOhm puts about 94% into the diode.")
    print()
    trips = [trip_row(name, args.folder / f"bias.{name}.log") for name in names]
    print(table("bgood trips:", trips, ["Combination", "Rising (%)", "Falling (%)", "Hysteresis (points)",
                                        "Against 9.5 uA"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
