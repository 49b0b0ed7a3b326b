"""Bench replicas of pf_mem devices keep the sizes of the devices they copy."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SIZES = ("w", "l", "nf")

# bench, replica, device of pf_mem that it copies
REPLICAS = [
    ("tia.sp", "XRMT1", "XMT1"),
    ("tia.sp", "XRMN3", "XMN3"),
    ("tia.sp", "XRMN4", "XMN4"),
    ("tia.sp", "XRMP4", "XMP4"),
    ("u3sweep.sp", "Xtail", "XMT3"),
    ("u3sweep.sp", "Xsource", "XMOP"),
    ("u3sweep.sp", "Xsink", "XMON"),
    ("u3sweep.sp", "Xmirror", "XMMB"),
]


def instances(path):
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or not words[0][0] in "Xx":
            continue
        model = next((word for word in words if "fet_01v8" in word), None)
        if model is None:
            continue
        sizes = dict(re.findall(r"(\w+)=([\d.]+)", line))
        found[words[0]] = (model, {key: float(sizes.get(key, 1)) for key in SIZES})
    return found


def test_every_replica_is_listed():
    for bench in {bench for bench, _, _ in REPLICAS}:
        text = (ROOT / "benches" / bench).read_text()
        listed = {replica for name, replica, _ in REPLICAS if name == bench}
        copies = set(re.findall(r"^(X\w+) (\w+) (\w+)_g ", text, flags=re.M)) | set(
            re.findall(r"^(XRM\w+) ", text, flags=re.M))
        names = {copy[0] if isinstance(copy, tuple) else copy for copy in copies}
        assert names <= listed, f"{bench}: replicas {sorted(names - listed)} are not checked here"


@pytest.mark.parametrize("bench, replica, device", REPLICAS, ids=[replica for _, replica, _ in REPLICAS])
def test_replica_matches_device(bench, replica, device):
    bench_devices = instances(ROOT / "benches" / bench)
    memory = instances(ROOT / "cells" / "pf_mem.spice")
    assert replica in bench_devices, f"{replica} is not in {bench}"
    assert device in memory, f"{device} is not in pf_mem"
    assert bench_devices[replica] == memory[device]
