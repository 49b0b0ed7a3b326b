#!/usr/bin/env python3
"""Input-referred noise of the noise bench and each block's share of it."""

import argparse
import math
import re
import sys
from pathlib import Path

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# .noise runs lin 3 3.9k 4.1k in the deck
BAND_HZ = 200.0
BAND_TOLERANCE = 0.05
PARTS_RANGE = (0.95, 1.05)
SHARES_TOLERANCE_PCT = 1.0

LOG_FIGURES = ("in_spot_pa", "rf_xhigh_ohm", "rf_total_ohm")
TOTAL = "inoise_total"
COMPONENTS = ("1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb",
              "rd", "rg", "rs", "thermal")

# Instances by block, as named inside pf_tia and pf_mem
FEEDBACK = ("xrf1", "xrf2")
U1 = ("xm1a", "xm1b", "xmn1", "xmn2", "xmn3", "xmn4", "xmp3", "xmp4",
      "xmt1", "xmb1", "xmb1pd", "xmt1n", "xmt1p")
U3 = ("xm3a", "xm3b", "xmt3", "xmb3", "xmb3pd", "xr3a", "xr3b", "xmla", "xmlb", "xmmb", "xmpm",
      "xmop", "xmon", "xrt3", "xrb3", "xrla", "xrlb", "xrmb", "xrpm", "xrop", "xron", "xmt3n", "xmt3p",
      "xmt4n", "xmt4p")
BLOCKS = ("rf", "u2", "u1", "u3", "bias", "other")

# Nets of U1 and U3 inside pf_mem, for an extracted core whose devices are renumbered
U1_NETS = frozenset({"tail1", "d1", "d2", "d4", "u1out", "ib_int", "y"})
U3_NETS = frozenset({"tail3", "sa", "sb", "da3", "db3", "gp3", "ib_gm", "held", "heldb", "st3", "sb3",
                     "sla", "slb", "smb", "spm", "sop", "son"})
NOISY_MODELS = ("fet", "res_")

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
NOT_A_NUMBER = ("nan", "inf", "infinity")
ENTRY = re.compile(r"\s*(\S+)\s*=\s*(\S+)\s*")
VECTOR = re.compile(r"(?:in|on)oise_total(?:[._]\S+)?")


class MeasureError(Exception):
    pass


# Reading

def read_text(path):
    try:
        with open(path, encoding="ascii") as handle:
            return handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise MeasureError(f"{path} is not a text file")


def number(text, where):
    if not NUMBER.fullmatch(text):
        if text.lower().lstrip("+-") in NOT_A_NUMBER:
            raise MeasureError(f"{where} is {text}")
        raise MeasureError(f"{where}: cannot parse '{text}' as a number")
    value = float(text)
    if not math.isfinite(value):
        raise MeasureError(f"{where} is {text}, too large for a double")
    if value < 0:
        raise MeasureError(f"{where} is negative ({text})")
    return value


def read_log(path):
    pattern = re.compile(r"\s*(" + "|".join(LOG_FIGURES) + r")\s*=\s*(\S+)\s*")
    last = {}
    for line_number, line in enumerate(read_text(path).splitlines(), start=1):
        match = pattern.fullmatch(line)
        if match:
            last[match[1]] = (line_number, match[2])

    missing = [name for name in LOG_FIGURES if name not in last]
    if missing:
        raise MeasureError(f"{path} prints no " + ", ".join(missing))

    figures = {}
    for name in LOG_FIGURES:
        line_number, text = last[name]
        value = number(text, f"{path} line {line_number}: {name}")
        if value == 0:
            raise MeasureError(f"{path} line {line_number}: {name} is zero")
        figures[name] = value
    if figures["rf_xhigh_ohm"] >= figures["rf_total_ohm"]:
        raise MeasureError(
            f"rf_xhigh_ohm {figures['rf_xhigh_ohm']:.6g} is not below rf_total_ohm "
            f"{figures['rf_total_ohm']:.6g}, though it is one segment of R_f")
    return figures


def read_totals(path):
    entries = {}
    for line_number, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip():
            continue
        match = ENTRY.fullmatch(line)
        if not match:
            raise MeasureError(f"{path} line {line_number}: cannot parse '{line.strip()}'")
        name, text = match[1], match[2]
        if not VECTOR.fullmatch(name):
            raise MeasureError(f"{path} line {line_number}: {name} is not a noise total")
        if name in entries:
            raise MeasureError(f"{path} line {line_number}: {name} is repeated")
        entries[name] = number(text, f"{path} line {line_number}: {name}")
    if not entries:
        raise MeasureError(f"{path} is empty")
    if TOTAL not in entries:
        raise MeasureError(f"{path} has no {TOTAL}")
    return entries


# Devices and blocks

def device_totals(entries):
    # ngspice names a component by its device total and a suffix, with a dot
    # for MOS and an underscore for resistors. A name is only taken as a
    # component when that device total is also present, since an instance
    # called rs or rd would otherwise be dropped.
    devices = {}
    for name, value in entries.items():
        if not name.startswith(TOTAL + ".") and not name.startswith(TOTAL + "_"):
            continue
        if any(name.endswith(separator + component) and name[:-len(component) - 1] in entries
               for component in COMPONENTS for separator in "._"):
            continue
        devices[name[len(TOTAL) + 1:]] = value
    if not devices:
        raise MeasureError(f"no device entries under {TOTAL}")
    return devices


def extracted_blocks(path):
    """Block of each pf_mem device by the nets it touches, or None for the schematic."""
    lines = []
    inside = False
    for line in read_text(path).splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "pf_mem"
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if keyword.startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line)
    if not lines:
        raise MeasureError(f"{path} holds no pf_mem")

    blocks = {}
    noisy = set()
    for line in lines:
        words = line.lower().split()
        if not words[0].startswith("x"):
            continue
        fields = [word for word in words[1:] if "=" not in word]
        if len(fields) < 3:
            raise MeasureError(f"{path}: cannot read the pins of {words[0]}")
        nets, model = set(fields[:-1]), fields[-1]
        # U3 first, since its tail and loads also touch vdd and vss; T1 and
        # U1's bias go with U1, T3 and T4 (on held, heldb) and the clamps and inverters with U3
        # as on the schematic
        blocks[words[0]] = "u3" if nets & U3_NETS else "u1" if nets & U1_NETS else "u3"
        if any(kind in model for kind in NOISY_MODELS):
            noisy.add(words[0])
    if any(name in blocks for name in U1 + U3):
        return None
    return blocks, noisy


def block_of(device, memory=None):
    # Flattened names are the device letter, the instance path and the
    # element, as in m.xmem.xm1a.msky130_fd_pr__pfet_01v8_lvt. The deck may
    # wrap the blocks in a bench copy of the top (m.xfe.xmem.xm1a...), so the
    # block is the first of xtia, xmem and xbias on the path.
    parts = device.split(".")
    if len(parts) < 3 or len(parts[0]) != 1:
        return "other", None, None
    path = parts[1:]
    for index, top in enumerate(path[:-1]):
        instance = path[index + 1]
        if top == "xtia":
            return ("rf" if instance in FEEDBACK else "u2"), top, instance
        if top == "xmem":
            if memory is not None:
                if instance not in memory:
                    raise MeasureError(f"{device} is not a device of the extracted pf_mem")
                return memory[instance], top, instance
            return ("u1" if instance in U1 else "u3"), top, instance
        if top == "xbias":
            return "bias", top, instance
    return "other", path[0], path[1]


def block_powers(devices, extracted=None):
    memory, noisy = extracted if extracted is not None else (None, ())
    powers = dict.fromkeys(BLOCKS, 0.0)
    counts = dict.fromkeys(BLOCKS, 0)
    found = set()
    for device, rms in devices.items():
        block, top, instance = block_of(device, memory)
        powers[block] += rms * rms
        counts[block] += 1
        found.add((top, instance))

    # A renamed U1 device would land in U3 without a word, so every listed
    # instance must be found.
    memory_names = sorted(noisy) if memory is not None else U1 + U3
    expected = [("xtia", name) for name in FEEDBACK] + [("xmem", name) for name in memory_names]
    absent = [f"{top}.{name}" for top, name in expected if (top, name) not in found]
    if absent:
        raise MeasureError("no noise entry for " + ", ".join(absent))
    empty = [block for block in BLOCKS if counts[block] == 0]
    if empty:
        raise MeasureError("no device in block " + ", ".join(empty))
    return powers


# Figures

def measure(log, entries, temp_c, extracted=None):
    devices = device_totals(entries)
    total = entries[TOTAL]
    if total == 0:
        raise MeasureError(f"{TOTAL} is zero")

    # Parts against ngspice's total, before the xhigh body is added
    parts = math.fsum(rms * rms for rms in devices.values()) / (total * total)
    if not PARTS_RANGE[0] <= parts <= PARTS_RANGE[1]:
        raise MeasureError(
            f"the {len(devices)} device powers sum to {100 * parts:.4g} % of {TOTAL} squared, "
            f"outside {100 * PARTS_RANGE[0]:g} to {100 * PARTS_RANGE[1]:g} %")

    # The spot density and the band total must come from the same run and band
    spot = log["in_spot_pa"] * 1e-12
    band = (total / spot) ** 2
    if abs(band / BAND_HZ - 1) > BAND_TOLERANCE:
        raise MeasureError(
            f"{TOTAL}^2 / in_spot_pa^2 is {band:.4g} Hz, the deck's band is {BAND_HZ:g} Hz")

    powers = block_powers(devices, extracted)

    # ngspice drops the noise of the behavioural res_xhigh_po body, so we add
    # its thermal noise referred to the input, sqrt(4kTR_xhigh) / R_f. It is
    # white, so its band power is the density squared times the 200 Hz band,
    # which is also what ngspice's integral of a flat density gives.
    temp_k = temp_c + ZERO_CELSIUS
    xhigh = math.sqrt(4 * BOLTZMANN * temp_k * log["rf_xhigh_ohm"]) / log["rf_total_ohm"]
    xhigh_power = xhigh * xhigh * BAND_HZ
    powers["rf"] += xhigh_power
    whole = total * total + xhigh_power

    shares = {block: 100 * power / whole for block, power in powers.items()}
    share_sum = math.fsum(shares.values())
    if abs(share_sum - 100) > SHARES_TOLERANCE_PCT:
        raise MeasureError(f"the block shares sum to {share_sum:.4g} %, not 100 within {SHARES_TOLERANCE_PCT:g}")

    figures = [
        ("in_pa", math.hypot(log["in_spot_pa"], xhigh * 1e12)),
        ("noise_xhigh_added_pa", xhigh * 1e12),
        ("noise_xhigh_added_pct", 100 * xhigh_power / whole),
        ("noise_parts_pct", 100 * parts),
    ]
    figures += [(f"share_{block}_pct", shares[block]) for block in BLOCKS]
    for name, value in figures:
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
    return figures


def celsius(text):
    value = float(text)
    if not (math.isfinite(value) and value > -ZERO_CELSIUS):
        raise argparse.ArgumentTypeError(f"{text} is not a temperature in C")
    return value


def main():
    parser = argparse.ArgumentParser(description="Figures of the noise bench from its run folder.")
    parser.add_argument("run", type=Path, help="run folder holding run.log and noise_totals.txt")
    parser.add_argument("--temp", type=celsius, required=True, help="simulation temperature in C")
    args = parser.parse_args()

    try:
        log = read_log(args.run / "run.log")
        entries = read_totals(args.run / "noise_totals.txt")
        # signoff leaves the cells of the run beside it; a drawn pf_mem is mapped by its nets
        cells = args.run / "cells.spice"
        extracted = extracted_blocks(cells) if cells.exists() else None
        figures = measure(log, entries, args.temp, extracted)
    except MeasureError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 2

    for name, value in figures:
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
