#!/usr/bin/env python3
"""Compile and run the front-end model in Icarus and write its record."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model" / "tb_photofront.sv", ROOT / "model" / "photofront.sv", ROOT / "rtl" / "pf_seq.sv"]
RECORD = "photofront.rec"
ROW = 3.90625e-6 / 5

PARAMETERS = ("vref_v0", "zt_ohm", "tia_pole_hz", "tau_mem_s", "is_error_a", "out_offset_v", "droop_a_per_s",
              "bias_trip_a", "bias_delay_s", "bset_delta")

ECHO = re.compile(r"(photofront_model|tb_photofront): (\w+) = (\S+)")


class SimulationError(Exception):
    pass


def run(command, cwd, log):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    except FileNotFoundError:
        raise SimulationError(f"{command[0]} is not installed")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"{command[0]} failed with status {result.returncode}, see {log}")
    return result.stdout


def check_echo(output, expected):
    """Settings as the simulation reports them, each one asked for checked against it."""
    echoed = {}
    for line in output.splitlines():
        match = ECHO.fullmatch(line.strip())
        if match:
            echoed[match[2]] = float(match[3])
    for name in PARAMETERS:
        if name not in echoed:
            raise SimulationError(f"the simulation did not report {name}")
    for name, value in expected.items():
        if name not in echoed:
            raise SimulationError(f"the simulation did not report {name}")
        if not math.isclose(echoed[name], value, rel_tol=1e-6, abs_tol=1e-30):
            raise SimulationError(f"{name} is {echoed[name]:g} in the simulation, {value:g} was asked for")
    return echoed


def simulate(out, parameters=None, idc=20e-6, tone=0.2e-6, tone_hz=4e3, gated=True, stop=1.1e-3,
             iref_delay=0.0, iref_ramp=1e-6):
    """Run one case in folder out and return the path of its record and the settings that it ran with."""
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    settings = {}
    for name, value in (parameters or {}).items():
        if name not in PARAMETERS:
            raise SimulationError(f"unknown model parameter {name}")
        settings[name] = float(value)
    stimulus = {"idc_a": idc, "tone_a": tone, "tone_hz": tone_hz, "gated": 1 if gated else 0,
                "stop_s": stop, "iref_delay_s": iref_delay, "iref_ramp_s": iref_ramp}
    for name, value in {**settings, **stimulus}.items():
        if not math.isfinite(value):
            raise SimulationError(f"{name} is {value}")

    binary = out / "photofront.vvp"
    record = out / RECORD
    record.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-Wall", "-o", str(binary), *map(str, SOURCES)], out, out / "iverilog.log")
    arguments = [f"+{name}={value!r}" for name, value in settings.items()]
    arguments += [f"+{name}={value!r}" for name, value in stimulus.items()]
    output = run(["vvp", "-n", str(binary), *arguments, f"+record={RECORD}"], out, out / "vvp.log")

    echoed = check_echo(output, {**settings, **stimulus})
    if not record.is_file() or record.stat().st_size == 0:
        raise SimulationError(f"the simulation wrote no record in {out}")
    try:
        last = float(record.read_text().rstrip().rsplit("\n", 1)[-1].split()[0])
    except (ValueError, IndexError):
        raise SimulationError(f"{record} has no rows")
    if last < stop - ROW:
        raise SimulationError(f"the record ends at {last:g} s, short of {stop:g} s")
    (out / "settings.txt").write_text("".join(f"{name} = {value:.9g}\n" for name, value in echoed.items()))
    return record, echoed


def parameter(text):
    name, separator, value = text.partition("=")
    if not separator or name not in PARAMETERS:
        raise argparse.ArgumentTypeError(f"{text}: expected name=value with one of {', '.join(PARAMETERS)}")
    try:
        number = float(value)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text}: {value} is not a number")
    return name, number


def main():
    parser = argparse.ArgumentParser(description="Run the real-number model of the front end in Icarus.")
    parser.add_argument("--out", required=True, help="run folder, for the compiled model, logs and record")
    parser.add_argument("--param", type=parameter, action="append", default=[], metavar="NAME=VALUE",
                        help="model parameter, repeatable")
    parser.add_argument("--idc", type=float, default=20e-6, help="DC photocurrent in A")
    parser.add_argument("--tone", type=float, default=0.2e-6, help="tone amplitude in A")
    parser.add_argument("--tone-hz", type=float, default=4e3, help="tone frequency in Hz")
    parser.add_argument("--ungated", action="store_true", help="leave the tone on while EMIT is low")
    parser.add_argument("--stop", type=float, default=1.1e-3, help="stop time in s")
    parser.add_argument("--iref-delay", type=float, default=0.0, help="IREF delay after the release of PD in s")
    parser.add_argument("--iref-ramp", type=float, default=1e-6, help="rise time of IREF's linear ramp in s")
    args = parser.parse_args()

    try:
        record, _ = simulate(args.out, dict(args.param), args.idc, args.tone, args.tone_hz, not args.ungated,
                          args.stop, args.iref_delay, args.iref_ramp)
    except SimulationError as error:
        print(f"simulate: {error}", file=sys.stderr)
        return 1
    print(record)
    return 0


if __name__ == "__main__":
    sys.exit(main())
