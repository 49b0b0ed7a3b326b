#!/usr/bin/env python3
"""Transimpedance of the tia bench with the true R_f of the run's corner."""

import argparse
import sys

from feedback import ModelError, correction_from_run, read_log


def measure(log_path, environment=None):
    simulated = read_log(log_path, ("zt_sim_kohm",))["zt_sim_kohm"]
    true, simulated_rf = correction_from_run(log_path, environment)
    return [
        ("zt_kohm", simulated * true / simulated_rf),
        ("rf_true_kohm", true / 1e3),
        ("rf_sim_kohm", simulated_rf / 1e3),
    ]


def main():
    parser = argparse.ArgumentParser(description="Transimpedance of the tia bench, corrected for R_f.")
    parser.add_argument("log", help="run.log of the tia deck")
    args = parser.parse_args()

    try:
        figures = measure(args.log)
    except ModelError as error:
        print(f"tia: {error}", file=sys.stderr)
        return 2

    for name, value in figures:
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
