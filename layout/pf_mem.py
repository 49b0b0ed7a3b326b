#!/usr/bin/env python3
"""Layout of pf_mem: device rows on met2 tracks and met3 buses, MIM capacitors to the right."""
import pathlib

import gdstk

# devices: type, drain gate source body, total W, L, fingers drawn
DEVICES = """
MPDP   p     pdb    pd     vdd    vdd    1     0.15  1
MPDN   n     pdb    pd     vss    vss    0.5   0.15  1
MCKP   p     clamp  bgood  vdd    vdd    1     0.15  1
MCKN   n     clamp  bgood  vss    vss    0.5   0.15  1
MT1N   n     sense  s1     y      vss    4     0.5   1
MT1P   p     sense  s1b    y      vdd    2     0.5   1
MT3N   n     a      s1     held   vss    1     0.15  1
MT3P   p     a      s1b    held   vdd    1     0.15  1
MT4N   n     vref   s1     heldb  vss    1     0.15  1
MT4P   p     vref   s1b    heldb  vdd    1     0.15  1
MB1    p     ib_int ib_int vdd    vdd    10    0.5   2
MB1PD  p     ib_int pdb    vdd    vdd    1     0.15  1
MT1    p     tail1  ib_int vdd    vdd    20    0.5   4
M1A    plvt  d1     vref   tail1  vdd    60    0.5   6
M1B    plvt  d2     y      tail1  vdd    60    0.5   6
MN1    n     d1     d1     vss    vss    4     1     2
MN2    n     d2     d2     vss    vss    4     1     2
MN3    n     u1out  d1     vss    vss    12    1     6
MN4    n     d4     d2     vss    vss    12    1     6
MP3    p     d4     d4     vdd    vdd    30    0.5   8
MP4    p     u1out  d4     vdd    vdd    30    0.5   8
MB3    p     ib_gm  ib_gm  sb3    vdd    80    1     8
MB3PD  p     ib_gm  pdb    vdd    vdd    1     0.15  1
MT3    p     tail3  ib_gm  st3    vdd    320   1     32
M3A    plvt  da3    held   sa     tail3  100   1     8
M3B    plvt  db3    heldb  sb     tail3  100   1     8
MLA    n     da3    da3    sla    vss    24    8     2
MLB    n     db3    db3    slb    vss    24    8     2
MMB    n     gp3    db3    smb    vss    24    8     2
MON    n     iout   da3    son    vss    48    8     4
MPM    plvt  gp3    gp3    spm    vdd    32    4     4
MOP    plvt  iout   gp3    sop    vdd    64    4     8
MCLA   n     a      clamp  vss    vss    1     0.15  1
MCLP   n     iout   clamp  vss    vss    4     0.15  1
"""
# res_high_po bars on the substrate: ends, W, L
RESISTORS = {
    "RS": ("ns", "a", 0.69, 24),
    "R3A": ("tail3", "sa", 0.69, 12),
    "R3B": ("tail3", "sb", 0.69, 12),
    "RB3": ("vdd", "sb3", 0.69, 20),
    "RT3": ("vdd", "st3", 0.69, 5),
    "RLA": ("sla", "vss", 0.69, 20),
    "RLB": ("slb", "vss", 0.69, 25),
    "RMB": ("smb", "vss", 0.69, 25),
    "RPM": ("vdd", "spm", 0.69, 30),
    "ROP": ("vdd", "sop", 0.69, 15),
    "RON": ("son", "vss", 0.69, 10),
}
# MIM plates: top, bottom, side
CAPS = {"CSH": ("y", "ns", 50), "CY": ("y", "vref", 22), "CH": ("held", "vref", 22), "CHB": ("heldb", "vref", 22)}

DEVICE = {}
for line in DEVICES.split("\n"):
    if line.strip():
        name, kind, drain, gate, source, body, width, length, fingers = line.split()
        DEVICE[name] = (kind, drain, gate, source, float(width), float(length), int(fingers), body)

# rows from the bottom up, by well; "dummy" is a finger with gate, source and drain on the rail
def units(pattern, **devices):
    """Fingers of an interdigitated array, two to a unit: units("ABBA", A="M1", B="M2")."""
    return [devices[unit] for unit in pattern for _ in range(2)]


NMOS_ROWS = [
    {"islands": [["RLA"], ["RS"]]},
    {"islands": [["R3A"], ["R3B"], ["RON"]]},
    {"islands": [["RMB"], ["RB3"], ["ROP"]]},
    {"islands": [["RPM"], ["RLB"], ["RT3"]]},
    {"islands": [["dummy", "MMB", "MLB", "MLB", "MMB", "dummy"]]},
    {"islands": [["dummy"] + units("ABA", A="MON", B="MLA") + ["dummy"]]},
    {"islands": [["MPDN", "MCKN"], ["MCLA"], ["MCLP"]]},
    {"islands": [["MT1N"]], "shield": "vss", "right": True},
    # U1's 1:3 mirrors, the diode in the middle so that both share one centroid. The fingers stay
    # 2 um wide, because with 1 um fingers memhold and memloop found a false operating point at ss.
    # "above" orders the drain tracks so that none runs beside a gate net of its own stage,
    # whose Miller capacitance costs pm_hold more than the plain load does.
    {"islands": [["dummy"] + "MN3 MN3 MN3 MN1 MN1 MN3 MN3 MN3".split() + ["dummy"],
                 ["dummy"] + "MN4 MN4 MN4 MN2 MN2 MN4 MN4 MN4".split() + ["dummy"]],
     "above": "u1out vss d4 d1 d2"},
]
# U1's mirrors sit on both sides of the well edge next to its pair, to keep d1, d2 and d4 short.
# The bias row goes on top, so that only quiet tracks face U3's pair across the well edge.
PMOS_ROWS = [
    {"islands": [["dummy"] + units("ABBABAAB", A="MP3", B="MP4") + ["dummy"],
                 ["dummy"] + "M1A M1B M1B M1A".split() * 3 + ["dummy"]],
     "above": "u1out vdd d4 d1 tail1 d2"},
    {"islands": [["MT1P"]], "shield": "vss", "right": True},
    {"islands": [["MPDP", "MCKP"], ["MB1PD", "MB3PD"]]},
    {"islands": [["dummy"] + units("ABAABA", A="MOP", B="MPM") + ["dummy"]]},
    {"islands": [["dummy"] + units("ABA", A="MT1", B="MB1") + ["dummy"],
                 ["dummy"] + units("AAAABAAAABBAAAABAAAA", A="MT3", B="MB3") + ["dummy"]]},
]
# U3's pair in its own well on tail3, at the right end so that its gate tracks to held and heldb are short
PAIR_ROWS = [
    {"islands": [["dummy", "M3A", "M3A", "dummy"] + ["M3B"] * 4 + ["dummy"] + ["M3A"] * 4 + ["dummy"]
                 + ["M3B"] * 4 + ["dummy", "M3A", "M3A", "dummy"]], "right": True, "below": "held vref heldb"},
]
# T3 and T4 side by side below their hold capacitors; held and heldb leave on the tracks
# next to the row, s1 and s1b on the far side between vss shields
SWITCH_P_ROWS = [{"islands": [["MT3P"], ["MT4P"]], "shield": "vss", "right": True, "above": "held vref heldb a"}]
SWITCH_N_ROWS = [{"islands": [["MT3N"], ["MT4N"]], "shield": "vss", "right": True, "above": "held vref heldb a"}]
# left buses, in order from the edge. y, ns, held and heldb run on the right, next to their capacitors.
# U1's buses keep d2 away from d4 and both mirror inputs away from u1out.
LEFT_BUSES = ("vss vdd s1 s1b pd bgood pdb clamp sense ib_int ib_gm d4 tail1 d2 d1 vref u1out a iout tail3 sa sb "
              "da3 db3 gp3 sla slb smb son sb3 st3 spm sop").split()
PORTS = "vdd vss ib_int ib_gm vref s1 s1b sense iout y pd bgood u1out a held heldb".split()

# GDS layers
NWELL, DIFF, TAP, POLY, LICON, LI, MCON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
VIA4, MET5 = (71, 44), (72, 20)
NSDM, PSDM, LVTN, NPC, RPM, POLYRES, CAPM = (93, 44), (94, 20), (125, 44), (95, 20), (86, 20), (66, 13), (89, 44)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

SD = 0.5        # source/drain contact column
TRACK = 0.7     # met2 track pitch
BUS = 0.8       # met3 bus pitch
GAP = 1.5       # between islands
BREAK = 0.4     # between diffusions of one island

cell = gdstk.Cell("pf_mem")


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def square(layer, x, y, half):
    rect(layer, x - half, y - half, x + half, y + half)


def column(layer, x, y0, y1, size, pitch):
    """Cuts of one size, evenly spread along y0..y1."""
    count = max(1, int((y1 - y0 - size) / pitch + 1e-9) + 1)
    start = (y0 + y1 - (count - 1) * pitch) / 2
    for k in range(count):
        square(layer, x, start + k * pitch, size / 2)


def chain(names):
    """Diffusion nets along an island whose fingers share their ends."""
    for first in (1, 3):
        nets = [DEVICE[names[0]][first]]
        for name in names:
            drain, source = DEVICE[name][1], DEVICE[name][3]
            if nets[-1] not in (drain, source):
                break
            nets.append(source if nets[-1] == drain else drain)
        else:
            return nets
    raise ValueError(f"the fingers {names} share no diffusion")


def rail(name):
    return DEVICE[name][7]


def pieces(names, body):
    """Diffusions of an island: runs of fingers that share their ends, and dummies with every terminal on the rail.

    A run breaks where the next finger shares no end with it. A dummy joins a neighbouring run that ends
    on the rail, and otherwise gets a diffusion of its own, because a dummy sharing a signal diffusion
    would load that net."""
    runs = []
    for name in names:
        if name == "dummy" or not runs or runs[-1] == ["dummy"]:
            runs.append([name])
            continue
        try:
            chain(runs[-1] + [name])
            runs[-1].append(name)
        except ValueError:
            runs.append([name])
    nets = [[body, body] if run == ["dummy"] else chain(run) for run in runs]
    joined = []
    for k, run in enumerate(runs):
        if run == ["dummy"]:
            if joined and joined[-1][0][-1] != "dummy" and joined[-1][1][-1] == body:
                joined[-1][0].append("dummy")
                joined[-1][1].append(body)
                continue
            if k + 1 < len(runs) and runs[k + 1] != ["dummy"] and nets[k + 1][0] == body:
                runs[k + 1].insert(0, "dummy")
                nets[k + 1].insert(0, body)
                continue
        joined.append((run, nets[k]))
    return joined


def span(parts, length):
    return sum(SD * (len(names) + 1) + length * len(names) for names, _ in parts) + BREAK * (len(parts) - 1)


# MOS island: fingers in one or more diffusions, gates contacted below them
def island(x, y, names):
    core = [name for name in names if name != "dummy"]
    kind, _, _, _, width, length, fingers, _ = DEVICE[core[0]]
    w = width / fingers
    assert all(abs(DEVICE[name][4] / DEVICE[name][6] - w) < 1e-6 and DEVICE[name][5] == length for name in core)
    parts = pieces(names, rail(core[0]))
    pitch, end = length + SD, x + span(parts, length)
    rect(NSDM if kind == "n" else PSDM, x - 0.125, y - 0.125, end + 0.125, y + w + 0.125)
    if kind == "plvt":
        rect(LVTN, x - 0.18, y - 0.18, end + 0.18, y + w + 0.18)
    rect(NPC, x + SD + length / 2 - 0.185, y - 0.51, end - SD - length / 2 + 0.185, y - 0.14)
    strips = []
    top = y + 0.14 + 0.17 + 0.34 * int((w - 0.14 - 0.12 - 0.17) / 0.34 + 1e-9)
    for names, nets in parts:
        n = len(names)
        x1 = x + SD * (n + 1) + length * n
        rect(DIFF, x, y, x1, y + w)
        # a lone dummy reaches its rail through its right end
        tied = {j for j, side in ((0, names[0]), (n, names[-1])) if side == "dummy"} - ({n} if names == ["dummy"] else set())
        for j, net in enumerate(nets):
            xc = x + SD / 2 + j * pitch
            column(LICON, xc, y + 0.14, top, 0.17, 0.34)
            low = y - 0.49 if (j and names[j - 1] == "dummy") or (j < n and names[j] == "dummy") else y + 0.06
            rect(LI, xc - 0.085, low, xc + 0.085, top + 0.08)
            if j not in tied:
                column(MCON, xc, y + 0.1, top + 0.05, 0.17, 0.36)
                strips.append(("up", net, xc, y + 0.06))
        for i, name in enumerate(names):
            gx = x + SD + i * pitch
            gc = gx + length / 2
            rect(POLY, gx, y - 0.49, gx + length, y + w + 0.13)
            if length < 0.27:
                rect(POLY, gc - 0.135, y - 0.49, gc + 0.135, y - 0.16)
            square(LICON, gc, y - 0.325, 0.085)
            if name == "dummy":
                rect(LI, gc - pitch / 2 - 0.085, y - 0.49, gc + pitch / 2 + 0.085, y - 0.16)
            else:
                rect(LI, gc - 0.085, y - 0.49, gc + 0.085, y - 0.16)
                square(MCON, gc, y - 0.325, 0.085)
                strips.append(("down", DEVICE[name][2], gc, y - 0.18))
        x = x1 + BREAK
    return end, strips


# res_high_po bar along x, heads contacted by slots
def resistor(x, y, name):
    left, right, w, length = RESISTORS[name]
    yc = y + w / 2
    x0, x1 = x + 2.28, x + 2.28 + length
    rect(POLY, x0 - 2.08, yc - w / 2, x1 + 2.08, yc + w / 2)
    rect(POLYRES, x0, yc - w / 2, x1, yc + w / 2)
    rect(RPM, x0 - 2.28, yc - w / 2 - 0.29, x1 + 2.28, yc + w / 2 + 0.29)
    rect(PSDM, x0 - 2.19, yc - w / 2 - 0.11, x1 + 2.19, yc + w / 2 + 0.11)
    rect(NPC, x0 - 2.175, yc - w / 2 - 0.095, x1 + 2.175, yc + w / 2 + 0.095)
    strips = []
    for net, end, sign in ((left, x0, -1), (right, x1, 1)):
        rect(LICON, min(end, end + 2.0 * sign), yc - 0.095, max(end, end + 2.0 * sign), yc + 0.095)
        rect(LI, min(end - 0.08 * sign, end + 2.08 * sign), yc - w / 2, max(end - 0.08 * sign, end + 2.08 * sign), yc + w / 2)
        for k in range(6):
            for dy in (-0.18, 0.18):
                square(MCON, end + sign * (0.095 + 0.36 * k), yc + dy, 0.085)
        rect(MET1, min(end - 0.055 * sign, end + 2.05 * sign), yc - 0.295, max(end - 0.055 * sign, end + 2.05 * sign), yc + 0.295)
        strips.append(("up", net, end + sign * 1.0, yc))
    return x1 + 2.28, strips


def ring(x0, y0, x1, y1, kind):
    """Tap ring with its implant, li and met1 frame."""
    implant = NSDM if kind == "n" else PSDM
    for layer, grow, width in ((TAP, 0, 0.41), (implant, 0.125, 0.66), (LI, -0.04, 0.33), (MET1, -0.04, 0.33)):
        a0, b0, a1, b1 = x0 - grow, y0 - grow, x1 + grow, y1 + grow
        rect(layer, a0, b0, a1, b0 + width)
        rect(layer, a0, b1 - width, a1, b1)
        rect(layer, a0, b0, a0 + width, b1)
        rect(layer, a1 - width, b0, a1, b1)
    for layer in (LICON, MCON):
        column(layer, x0 + 0.205, y0 + 0.6, y1 - 0.6, 0.17, 0.5)
        column(layer, x1 - 0.205, y0 + 0.6, y1 - 0.6, 0.17, 0.5)
        for k in range(int((x1 - x0 - 1.37) / 0.5) + 1):
            square(layer, x0 + 0.685 + 0.5 * k, y0 + 0.205, 0.085)
            square(layer, x0 + 0.685 + 0.5 * k, y1 - 0.205, 0.085)


bus_x = {net: 0.6 + BUS * k for k, net in enumerate(LEFT_BUSES)}
bus_y = {}


def via12(x, y):
    square(VIA1, x, y, 0.075)


def via23(x, y):
    square(VIA2, x, y, 0.1)
    rect(MET3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def track(net, y, strips, side, span=()):
    """A met2 track on y, joined to the strips of its net on that side of the row and to the net's bus."""
    strips = [strip for strip in strips if strip[0] == side and strip[1] == net]
    xs = [xc for _, _, xc, _ in strips] + list(span)
    for _, _, xc, end in strips:
        low, high = sorted((end, y + (0.2 if side == "up" else -0.2)))
        rect(MET1, xc - 0.145, low, xc + 0.145, high)
        via12(xc, y)
    bx = bus_x[net]
    rect(MET2, min(xs + [bx]) - 0.2, y - 0.15, max(xs + [bx]) + 0.2, y + 0.15)
    via23(bx, y)
    bus_y.setdefault(net, []).append(y)


def outline(names):
    """Width, height and the nets on the tracks above and below one island."""
    if names[0] in RESISTORS:
        left, right, w, length = RESISTORS[names[0]]
        return length + 4.56, w, [left, right], []
    core = [name for name in names if name != "dummy"]
    _, _, _, _, width, length, fingers, _ = DEVICE[core[0]]
    parts = pieces(names, rail(core[0]))
    nets = [net for _, part in parts for net in part]
    return span(parts, length), width / fingers, list(dict.fromkeys(nets)), [DEVICE[name][2] for name in core]


def strap(x0, x1, y, kind):
    """Tap strip across a group between two rows, joined to the ring at both ends."""
    rect(TAP, x0, y - 0.205, x1, y + 0.205)
    rect(NSDM if kind == "n" else PSDM, x0, y - 0.33, x1, y + 0.33)
    rect(LI, x0, y - 0.165, x1, y + 0.165)
    rect(MET1, x0, y - 0.165, x1, y + 0.165)
    for k in range(int((x1 - x0 - 1.2) / 0.5) + 1):
        square(LICON, x0 + 0.6 + 0.5 * k, y, 0.085)
        square(MCON, x0 + 0.6 + 0.5 * k, y, 0.085)


def rows(specs, x0, y, width, ring_x, kind):
    """Stack rows from y upwards inside x0..x0+width, with tap strips between them; return the top."""
    for number, spec in enumerate(specs):
        shapes = [outline(names) for names in spec["islands"]]
        above = list(dict.fromkeys(net for shape in shapes for net in shape[2]))
        if "above" in spec:
            assert sorted(spec["above"].split()) == sorted(above)
            above = spec["above"].split()
        below = list(dict.fromkeys(n for s in shapes for n in s[3]))
        shields = set()
        if "shield" in spec:
            # the switches' gate lines run between two shield tracks, so that neither the tracks
            # of y, a or held in this row nor those of the row across the well edge see them
            below = [spec["shield"]] + below + [spec["shield"]]
            shields.add(spec["shield"])
        if "below" in spec:
            # gate tracks in this order, with a quiet net between them along the whole row
            order = spec["below"].split()
            assert set(below) <= set(order)
            shields |= set(order) - set(below)
            below = order
        base = y + (1.0 + TRACK * (len(below) - 1) + 0.35 if below else 0.6)
        if number:
            strap(*ring_x, y - 0.45, kind)
        used = sum(shape[0] for shape in shapes) + GAP * (len(shapes) - 1)
        x = start = x0 + (width - used if spec.get("right") else 0)
        strips = []
        for names, shape in zip(spec["islands"], shapes):
            strips += (resistor(x, base, names[0]) if names[0] in RESISTORS else island(x, base, names))[1]
            x += shape[0] + GAP
        for k, net in enumerate(below):
            track(net, base - 1.0 - TRACK * k, strips, "down", (start, x - GAP) if net in shields else ())
        top = base + max(shape[1] for shape in shapes)
        for k, net in enumerate(above):
            track(net, top + 0.6 + TRACK * k, strips, "up")
        y = top + 0.6 + TRACK * (len(above) - 1) + 0.35 + 0.9
    return y


def width_of(specs):
    return max(sum(outline(names)[0] for names in spec["islands"]) + GAP * (len(spec["islands"]) - 1) for spec in specs)


def mim(x, y, side, vias=10):
    """One plate: capm on met3 with a via3 block and a met4 pad in its middle; return the middle."""
    rect(CAPM, x, y, x + side, y + side)
    middle = (x + side / 2, y + side / 2)
    for i in range(vias):
        for j in range(vias):
            square(VIA3, middle[0] + 0.4 * (i - (vias - 1) / 2), middle[1] + 0.4 * (j - (vias - 1) / 2), 0.1)
    square(MET4, *middle, 0.2 * vias + 0.2)
    return middle


def join(net, layer, target, start=None):
    """An L from the end of a net's bus to a plate's middle: met4 to a top plate, met3 into a bottom plate."""
    x0, y0 = start or (bus_x[net], max(bus_y[net]))
    x1, y1 = target
    if layer == MET4:
        square(VIA3, x0, y0, 0.1)
    rect(layer, min(x0, x1) - 0.5, y0 - 0.5, max(x0, x1) + 0.5, y0 + 0.5)
    rect(layer, x1 - 0.5, min(y0, y1) - 0.5, x1 + 0.5, max(y0, y1) + 0.5)


def label(layer, net, x, y):
    cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


# groups from the bottom up, each in its own tap ring: NMOS on the substrate, PMOS in n-wells tied
# to their body, U3's pair in a well of its own on tail3, then T3 and T4 next to C_H and C_HB
GROUPS = [("p", "vss", NMOS_ROWS), ("n", "vdd", PMOS_ROWS), ("n", "tail3", PAIR_ROWS),
          ("n", "vdd", SWITCH_P_ROWS), ("p", "vss", SWITCH_N_ROWS)]
for _, body, specs in GROUPS:
    for spec in specs:
        for names in spec["islands"]:
            assert all(rail(name) == body for name in names if name in DEVICE), names
left = 0.6 + BUS * len(LEFT_BUSES) + 1.0
inner = max(width_of(specs) for _, _, specs in GROUPS)
rows_x = left + 1.4
right = rows_x + inner + 1.4
cap_x = right + 6.0
column_x = cap_x + 1.0
csh_x = column_x + CAPS["CY"][2] + 4.0
bus_x["y"] = cap_x - 2.5
bus_x["ns"] = csh_x - 2.5
bus_x["held"] = cap_x - 3.3
bus_x["heldb"] = cap_x - 4.9

floor = 0
extents = []
for kind, body, specs in GROUPS:
    ceiling = rows(specs, rows_x, floor + 1.4, inner, (left, right), kind) + 0.5
    ring(left, floor, right, ceiling, kind)
    if kind == "n":
        rect(NWELL, left - 0.2, floor - 0.2, right + 0.2, ceiling + 0.2)
    via12(left + 0.205, floor + 0.205)
    rect(MET2, bus_x[body] - 0.2, floor + 0.055, left + 0.4, floor + 0.355)
    via23(bus_x[body], floor + 0.205)
    bus_y[body].append(floor + 0.205)
    extents.append((floor, ceiling))
    floor = ceiling + 2.5

# C_SH in one column of four plates. Magic counts met4 over a plate as met4-met3 overlap, so the
# top plates are joined by a narrow met4 strap between their middles, never by met4 over the whole plate.
upper, lower, side = CAPS["CSH"]
gap = 2.0
csh_y = 0.5
rect(MET3, csh_x - 0.5, csh_y - 0.5, csh_x + side + 0.5, csh_y + 4 * side + 3 * gap + 0.5)
middles = [mim(csh_x, csh_y + j * (side + gap), side) for j in range(4)]
rect(MET4, middles[0][0] - 0.5, middles[0][1] - 0.5, middles[-1][0] + 0.5, middles[-1][1] + 0.5)
ends = {"y": (bus_x["y"], min(bus_y["y"])), "ns": (bus_x["ns"], middles[0][1])}
assert max(bus_y["ns"]) < middles[0][1]
bus_y["ns"].append(middles[0][1])
join(upper, MET4, middles[0], ends[upper])
join(lower, MET3, middles[0], ends[lower])

# C_Y, C_H and C_HB in one column between the devices and C_SH, on one vref bottom plate.
# C_Y is centred on y's tracks. C_H and C_HB sit below and above the middle of their nets'
# tracks, so that both buses are equally long.
side = CAPS["CY"][2]
assert CAPS["CH"][2] == CAPS["CHB"][2] == side
cy_y = (min(bus_y["y"]) + max(bus_y["y"])) / 2 - side / 2
assert ends["y"][1] + 1.5 < cy_y
hold = bus_y["held"] + bus_y["heldb"]
ch_y = max((min(hold) + max(hold)) / 2 - 1.0 - side, cy_y + side + 2.0)
plates = {"CY": cy_y, "CH": ch_y, "CHB": ch_y + side + 2.0}
top = plates["CHB"] + side + 0.5
rect(MET3, cap_x - 1.9, cy_y - 0.5, column_x + side + 0.5, top)
for name, y in plates.items():
    upper, lower, _ = CAPS[name]
    middle = mim(column_x, y, side)
    bus_y[upper].append(middle[1])
    join(upper, MET4, middle, (bus_x[upper], middle[1]))
assert max(bus_y["y"]) < min(hold) - 2

# vref reaches the column by a met2 line in the gap above the PMOS well
tab = extents[1][1] + 1.25
assert cy_y < tab < top - 1
square(VIA2, cap_x - 1.4, tab, 0.1)
rect(MET2, bus_x["vref"] - 0.2, tab - 0.15, cap_x - 1.1, tab + 0.15)
via23(bus_x["vref"], tab)
bus_y["vref"].append(tab)

# a vref line between the held and heldb buses
shield_x = (bus_x["held"] + bus_x["heldb"]) / 2
via23(shield_x, tab)
rect(MET3, shield_x - 0.2, tab - 0.3, shield_x + 0.2, min(max(bus_y["held"]), max(bus_y["heldb"])) + 0.3)

# met5 light shield over the devices, on vss up to the PMOS well and on vref from U3's pair up,
# so that held and heldb see only vref above them. The MIM plates stay open, because met5 over
# C_SH would put about 0.7 pF from Y to vss.
foot = (bus_x["vss"], -0.1)
bus_y["vss"].append(foot[1])
square(VIA3, *foot, 0.1)
square(MET4, *foot, 0.7)
square(VIA4, *foot, 0.4)
rect(MET5, foot[0] - 0.8, foot[1] - 0.8, left - 0.5, foot[1] + 0.8)
rect(MET5, left - 0.5, foot[1] - 0.8, right + 0.5, extents[1][1] + 0.5)
anchor = (cap_x - 1.2, plates["CHB"] - 1.0)
square(VIA3, *anchor, 0.1)
square(MET4, *anchor, 0.7)
square(VIA4, *anchor, 0.4)
rect(MET5, left - 0.5, extents[2][0] - 0.4, cap_x - 0.4, max(extents[-1][1] + 0.5, anchor[1] + 0.8))

# buses and port labels
for net, ys in bus_y.items():
    x = bus_x[net]
    rect(MET3, x - 0.2, min(ys) - 0.3, x + 0.2, max(ys) + 0.3)
    if net in PORTS:
        label(MET3, net, x, min(ys))

out = pathlib.Path("build/gds/pf_mem.gds")
out.parent.mkdir(parents=True, exist_ok=True)
library = gdstk.Library(unit=1e-6, precision=5e-9)
library.add(cell)
library.write_gds(out)
