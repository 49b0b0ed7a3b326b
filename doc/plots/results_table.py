#!/usr/bin/env python3
"""Results table of the datasheet, in Markdown, from the values.csv of an extracted and a schematic run."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ("tt", "ss", "ff")


def rows(config):
    """(name, figure, limit text, unit) of every row, the locked ones first."""
    found = []
    for path in (ROOT / "signoff" / "photofront.limits.toml", ROOT / config):
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            limit = " to ".join(str(spec[key]) for key in ("min", "max") if key in spec)
            if "min" in spec and "max" not in spec:
                limit = f"at least {spec['min']}"
            elif "max" in spec and "min" not in spec:
                limit = f"at most {spec['max']}"
            if spec.get("stretch"):
                limit += ", stretch"
            found.append((spec["name"], spec["figure"], limit, spec.get("unit", "")))
    return found


def read(path):
    values = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            values.setdefault((row["row"], row["where"]), row["value"])
    return values


def number(text):
    value = float(text)
    return f"{value:.4g}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--extracted", nargs="+", required=True,
                        help="spec/values.csv of runs with pf_mem extracted, and of the logic benches")
    parser.add_argument("--schematic", required=True, help="spec/values.csv of signoff sim ... --schematic")
    parser.add_argument("--config", default="signoff/photofront.toml")
    args = parser.parse_args()
    extracted = {}
    for path in args.extracted:
        extracted.update(read(path))
    schematic = read(args.schematic)

    print("| Row | Figure | Limit | Unit | tt | ss | ff |")
    print("|---|---|---|---|---|---|---|")
    for name, figure, limit, unit in rows(args.config):
        cells = []
        for corner in CORNERS:
            keys = [key for key in extracted if key[0] == name and key[1].startswith(corner)]
            if not keys:
                cells.append("")
                continue
            parts = []
            for key in sorted(keys):
                where = key[1][len(corner):].strip(" ,")
                text = number(extracted[key])
                if key in schematic and figure.split(".")[0] not in ("sequencer", "flow"):
                    text = f"{number(schematic[key])} / {text}"
                parts.append(f"{text} ({where})" if where else text)
            cells.append("<br>".join(parts))
        if not any(cells):
            sys.exit(f"results_table.py: no run gives a value of row {name}")
        print(f"| {name} | `{figure}` | {limit} | {unit} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()
