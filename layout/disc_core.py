#!/usr/bin/env python3
"""Draws the discriminator core pophit_disc_core from the kit's PCells into build/layout."""

import json
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "layout"
TOP = "pophit_disc_core"

# layer, datatype
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
NWELL = (31, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
METAL3_TEXT = (30, 25)

# PCell geometry: finger pitch is L + 0.38 um, the first contact strip is centred 0.15 um in
STRIP_OFFSET = 0.15
STRIP_GAP = 0.38
DEVICE_GAP = 1.0
WELL_GAP = 4.5
TRACK_PITCH = 0.42
SPINE_PITCH = 0.5
ROW_GAP = 1.0

# C1 units, same total area as one 5.7 um square
UNIT = 2.85
PITCH_X = 5.0
PITCH_Y = 6.3
CENTRE_GAP = 5.6


class Core:
    def __init__(self, cells):
        self.cells = cells
        self.top = gdstk.Cell(TOP)

    def rect(self, layer, x0, y0, x1, y1):
        self.top.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                     layer=layer[0], datatype=layer[1]))

    def box(self, layer, x, y, width, height):
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    # vias, each with the end extensions that its metals need along their run

    def via1(self, x, y):
        self.box(VIA1, x, y, 0.19, 0.19)
        self.box(METAL1, x, y, 0.21, 0.29)
        self.box(METAL2, x, y, 0.29, 0.2)

    def via2(self, x, y):
        self.box(VIA2, x, y, 0.19, 0.19)
        self.box(METAL2, x, y, 0.29, 0.2)
        self.box(METAL3, x, y, 0.2, 0.29)

    def via3(self, x, y):
        self.box(VIA3, x, y, 0.19, 0.19)
        self.box(METAL3, x, y, 0.2, 0.29)
        self.box(METAL4, x, y, 0.29, 0.2)

    def via4(self, x, y):
        self.box(VIA4, x, y, 0.19, 0.19)
        self.box(METAL4, x, y, 0.29, 0.2)

    def place(self, name, x, y):
        self.top.add(gdstk.Reference(self.cells[name], (x, y)))

    def label(self, net, x, y):
        self.top.add(gdstk.Label(net, (x, y), layer=METAL3_TEXT[0], texttype=METAL3_TEXT[1]))


# A device lists its contact strips' nets and its gates' nets from left to right.
# Minimum-length gates leave downwards, because a riser between their strips would
# crowd the metal.
def mos(kind, width, length, strips, gates, well=None):
    assert len(strips) == len(gates) + 1
    return dict(kind=kind, w=width, l=length, ng=len(gates), strips=strips, gates=gates,
                up=length >= 0.3, well=well)


def pair(kind, finger_width, length, tail, drain_a, drain_b, gate_a, gate_b, well=None):
    """Two devices of four fingers each, A A B B B B A A, with a dummy finger at each end."""
    strips = [tail, tail, drain_a, tail, drain_b, tail, drain_b, tail, drain_a, tail, tail]
    gates = [tail, gate_a, gate_a, gate_b, gate_b, gate_b, gate_b, gate_a, gate_a, tail]
    return mos(kind, finger_width * 10, length, strips, gates, well)


def tap(kind, net, well=None):
    return dict(kind=kind, net=net, well=well)


def gap(width):
    return dict(kind="gap", width=width)


# Rows from the bottom, each with its channels' nets in track order from the row
# outwards, and the device (or the gap after the device, at .5) on the core's axis.
# Empty tracks keep the floating nets, the outputs and the two inputs apart. The stage-2
# inputs take the tracks nearest their row, which keeps the pair's gate risers short, and
# each output sits nearest the input that its auto-zero switch closes onto, in one row
# for O2P and in the other for O2N. The stage-1 equalizer sits on the axis between the
# bleeds, so its risers add the same wiring to o1p and to o1n.
ROWS = [
    dict(axis=3, lower=["EQ"],
         upper=["VBN", "VSS", None, "o1p", None, None, "o1n", None, "VSS"],
         devices=[
             tap("ptap1", "VSS"),
             mos("nmos", 0.4, 4, ["VSS", "o1p"], ["o1p"]),
             mos("nmos", 3, 2, ["VSS", "o1p", "VSS"], ["VBN", "VBN"]),
             mos("nmos", 0.3, 0.13, ["o1p", "o1n"], ["EQ"]),
             mos("nmos", 3, 2, ["VSS", "o1n", "VSS"], ["VBN", "VBN"]),
             mos("nmos", 0.4, 4, ["o1n", "VSS"], ["o1n"]),
             tap("ptap1", "VSS"),
         ]),
    dict(axis=6, lower=["EN_B"],
         upper=["o1n", "o1p", None, None, "INP", None, None, "INN", None, None, None, None,
                None, "tail1", "ns1", "VBP", "VDD"],
         devices=[
             tap("ntap1", "VDD", "VDD"),
             mos("pmos", 2, 0.13, ["VDD", "ns1"], ["EN_B"], "VDD"),
             mos("pmos", 16, 2, ["ns1", "tail1", "ns1", "tail1", "ns1"], ["VBP"] * 4, "VDD"),
             tap("ntap1", "VDD", "VDD"),
             gap(WELL_GAP),
             tap("ntap1", "tail1", "tail1"),
             pair("pmos", 1.25, 0.5, "tail1", "o1n", "o1p", "INP", "INN", "tail1"),
             tap("ntap1", "tail1", "tail1"),
         ]),
    "array",
    dict(axis=5, lower=["EN", "AZ"],
         upper=["VSS", None, None, "i2p", None, None, "i2n", None, None, "O2P", None, None,
                "O2N", None, "VBN", "ns2", "tail2"],
         devices=[
             tap("ptap1", "VSS"),
             mos("nmos", 2, 0.13, ["VSS", "ns2"], ["EN"]),
             mos("nmos", 8, 2, ["ns2", "tail2", "ns2", "tail2", "ns2"], ["VBN"] * 4),
             tap("ptap1", "VSS"),
             mos("nmos", 0.3, 0.13, ["i2n", "O2P"], ["AZ"]),
             pair("nmos", 0.75, 1, "tail2", "O2N", "O2P", "i2p", "i2n"),
             mos("nmos", 0.3, 0.13, ["O2N", "i2p"], ["AZ"]),
             tap("ptap1", "VSS"),
         ]),
    dict(axis=3.5, lower=["AZ_B"],
         upper=["VBP", "VDD", None, "O2P", None, None, "O2N", None, None, "i2p", None, None,
                "i2n", None, None, "VDD"],
         devices=[
             tap("ntap1", "VDD", "VDD"),
             mos("pmos", 6, 2, ["VDD", "O2P", "VDD"], ["VBP", "VBP"], "VDD"),
             mos("pmos", 1, 2, ["VDD", "O2P"], ["O2P"], "VDD"),
             mos("pmos", 0.6, 0.13, ["i2n", "O2P"], ["AZ_B"], "VDD"),
             mos("pmos", 0.6, 0.13, ["O2N", "i2p"], ["AZ_B"], "VDD"),
             mos("pmos", 1, 2, ["O2N", "VDD"], ["O2N"], "VDD"),
             mos("pmos", 6, 2, ["VDD", "O2N", "VDD"], ["VBP", "VBP"], "VDD"),
             tap("ntap1", "VDD", "VDD"),
         ]),
]

# Metal3 spines at the left for the other nets, from the devices outwards. The bias
# lines, which the preamplifier shares, sit between supplies, away from the switched
# phases, and the two inputs sit between VSS spines.
SPINES = ["VDD", "VBN", "VBP", "VSS", "EN", "EN_B", "AZ", "AZ_B", "EQ", "VSS", "INP", "INN",
          "VSS"]

# The floating stage-2 inputs and the stage-1 outputs run on short spines in the array's
# centre gap, on the axis, away from everything else. The stage-2 outputs get short
# spines beside them too, because every femtofarad on them slows the recovery.
AXIS_SPINES = {"O2N": -3.0, "i2p": -1.8, "o1p": -0.6, "o1n": 0.6, "i2n": 1.8, "O2P": 3.0}

PAIRS = [("INP", "INN"), ("o1p", "o1n"), ("i2p", "i2n"), ("O2P", "O2N")]

PORTS = ["VDD", "VSS", "INP", "INN", "O2P", "O2N", "AZ", "AZ_B", "VBN", "VBP", "EN", "EN_B", "EQ"]

# C1 array: A is C1+ (top plate i2p, bottom o1p), B is C1- (i2n, o1n), D a dummy on VSS.
# The pairs of units sit cross-coupled about the centre, so that no line of one capacitor
# runs under a plate of the other and few A units face B units.
ARRAY = ["DDDDDD",
         "DAABBD",
         "DBBAAD",
         "DDDDDD"]
PLATES = {"A": ("i2p", "o1p"), "B": ("i2n", "o1n")}


def mos_name(device):
    return f"{device['kind']}_w{device['w']:g}_l{device['l']:g}_ng{device['ng']}".replace(".", "p")


def device_width(device):
    if device["kind"] == "gap":
        return device["width"]
    if "net" in device:
        return 1.0
    return STRIP_OFFSET * 2 + device["ng"] * (device["l"] + STRIP_GAP)


def pcell_requests():
    requests = {}
    for row in ROWS:
        if row == "array":
            continue
        for device in row["devices"]:
            if device["kind"] in ("nmos", "pmos"):
                device["cell"] = mos_name(device)
                params = {"w": f"{device['w']:g}u", "l": f"{device['l']:g}u", "ng": device["ng"]}
                requests[device["cell"]] = (device["kind"], params)
            elif "net" in device:
                device["cell"] = device["kind"] + "_tie"
                requests[device["cell"]] = (device["kind"], {"w": "1u", "l": "1u"})
    requests["cmim_unit"] = ("cmim", {"w": f"{UNIT:g}u", "l": f"{UNIT:g}u"})
    requests["cmim_supply"] = ("cmim", {"w": "2u", "l": "2u"})
    return [[name, pcell, params] for name, (pcell, params) in requests.items()]


def build_pcells():
    OUT.mkdir(parents=True, exist_ok=True)
    request_path = OUT / "pcells.json"
    gds_path = OUT / "pcells.gds"
    request_path.write_text(json.dumps(pcell_requests(), indent=1))
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise SystemExit("disc_core: PYTHON_EXE must name a Python with the klayout module")
    subprocess.run([python, str(ROOT / "layout" / "pcells.py"), str(request_path), str(gds_path)],
                   check=True)
    return {cell.name: cell for cell in gdstk.read_gds(str(gds_path)).cells}


def row_origin(row):
    """x of the row's first device, so that its axis falls on x = 0."""
    x = 0.0
    starts = []
    for device in row["devices"]:
        starts.append(x)
        x += device_width(device) + DEVICE_GAP
    index = int(row["axis"])
    if row["axis"] == index:
        axis = starts[index] + device_width(row["devices"][index]) / 2
    else:
        axis = starts[index] + device_width(row["devices"][index]) + DEVICE_GAP / 2
    return -axis


def finger_width(device):
    return 1.0 if "net" in device else device["w"] / device["ng"]


def draw_row(core, row, y, runs):
    """Places one row with its axis on x = 0 and draws its gate contacts and metal1 risers.

    The devices' tops line up, so that the risers of the short input pairs stay short.
    """
    x = row_origin(row)
    height = max(finger_width(device) for device in row["devices"] if device["kind"] != "gap")
    risers = []
    wells = {}
    for device in row["devices"]:
        width = device_width(device)
        if device["kind"] == "gap":
            x += width + DEVICE_GAP
            continue
        finger = finger_width(device)
        bottom = y + height - finger
        if device["well"]:
            low, high, tall = wells.get(device["well"], (x, x + width, finger))
            wells[device["well"]] = (min(low, x), max(high, x + width), max(tall, finger))
        core.place(device["cell"], x, bottom)
        if "net" in device:
            risers.append((device["net"], x + 0.5, bottom + 0.9, +1))
            x += width + DEVICE_GAP
            continue
        pitch = device["l"] + STRIP_GAP
        top = bottom + finger
        for index, net in enumerate(device["strips"]):
            risers.append((net, x + STRIP_OFFSET + index * pitch, top - 0.1, +1))
        for index, net in enumerate(device["gates"]):
            centre = x + STRIP_OFFSET + 0.19 + index * pitch + device["l"] / 2
            half = max(device["l"], 0.3) / 2
            if device["up"]:
                core.rect(GATPOLY, centre - half, top, centre + half, top + 0.53)
                core.box(CONT, centre, top + 0.38, 0.16, 0.16)
                core.rect(METAL1, centre - 0.08, top + 0.25, centre + 0.08, top + 0.51)
                risers.append((net, centre, top + 0.3, +1))
            else:
                core.rect(GATPOLY, centre - half, bottom - 0.53, centre + half, bottom - 0.18)
                core.box(CONT, centre, bottom - 0.38, 0.16, 0.16)
                core.rect(METAL1, centre - 0.08, bottom - 0.51, centre + 0.08, bottom - 0.25)
                risers.append((net, centre, bottom - 0.3, -1))
        x += width + DEVICE_GAP

    # A well over 3 um wide gets a buried layer derived by the deck, and that must cover
    # the ntap1 cells' own nBuLay (NBL.a), so such a well reaches 1.3 um past its devices.
    # The input pair's well stays narrow, which keeps its capacitance to the gates small.
    for net, (low, high, tall) in wells.items():
        margin = 0.31 if net == "tail1" else 1.3
        core.rect(NWELL, low - margin, y + height - tall - margin, high + margin,
                  y + height + margin)

    # A net named again in a channel is a shield track over the channel's whole length.
    tracks = {}
    shields = []
    for direction, names in ((+1, row["upper"]), (-1, row["lower"])):
        start = y + height + 1.0 if direction > 0 else y - 1.0
        for k, net in enumerate(names):
            if net and (net, direction) in tracks:
                shields.append((net, direction, start + direction * k * TRACK_PITCH))
            elif net:
                tracks[(net, direction)] = start + direction * k * TRACK_PITCH
    # The risers of a pair's two nets all reach the farther of their tracks, so that
    # both nets pass the same neighbours.
    partner = {a: b for pair in PAIRS for a, b in (pair, pair[::-1])}
    spans = {}
    for net, rx, ry, direction in risers:
        track = tracks[(net, direction)]
        end = track
        if (partner.get(net), direction) in tracks:
            end = max(track * direction, tracks[(partner[net], direction)] * direction) * direction
        core.rect(METAL1, rx - 0.08, ry, rx + 0.08, end)
        core.via1(rx, track)
        low, high = spans.get((net, track), (rx, rx))
        spans[(net, track)] = (min(low, rx), max(high, rx))
    for net, direction, track in shields:
        xs = [rx for _, rx, _, side in risers if side == direction]
        spans[(net, track)] = (min(xs), max(xs))

    # the two nets of a pair get tracks of the same length, out to their spines
    spine_x = spine_positions()
    for (net, track), (low, high) in spans.items():
        xs = spine_x.get(net, [])
        spans[(net, track)] = (min([low] + xs), max([high] + xs))
    for first, second in PAIRS:
        keys = [key for key in spans if key[0] in (first, second)]
        if len(keys) == 2:
            length = max(high - low for low, high in (spans[key] for key in keys))
            top = max(spans[key][1] for key in keys)
            for key in keys:
                low, high = spans[key]
                high = min(top, low + length)
                spans[key] = (high - length, high)
    for (net, track), (low, high) in spans.items():
        runs.setdefault(net, []).append((track, low, high, METAL2))
    return y + height + 1.0 + len(row["upper"]) * TRACK_PITCH


def row_depth(row):
    return 1.0 + len(row["lower"]) * TRACK_PITCH


def unit_x(column):
    """Left edge of a unit's MIM, the two halves either side of the centre gap."""
    half = len(ARRAY[0]) // 2
    if column < half:
        return -CENTRE_GAP / 2 - (half - column) * PITCH_X + (PITCH_X - UNIT)
    return CENTRE_GAP / 2 + (column - half) * PITCH_X


def draw_array(core, y0, runs):
    """C1 units in a ring of dummies, top plates brought out through TopVia1 to Metal5 islands."""
    columns = len(ARRAY[0])
    for r, pattern in enumerate(ARRAY):
        base = y0 + r * PITCH_Y
        # Metal4 lines: bottom plates' under the units, top plates' in the band above
        lines = {"o1p": base + 1.45, "o1n": base + 2.55,
                 "i2p": base + UNIT + 1.15, "i2n": base + UNIT + 2.25}
        spans = {}
        for c, role in enumerate(pattern):
            x = unit_x(c)
            centre = x + UNIT / 2
            core.place("cmim_unit", x, base)
            core.rect(TOPMETAL1, centre - 0.82, base + UNIT - 0.5,
                      centre + 0.82, base + UNIT + 1.78)
            core.box(TOPVIA1, centre, base + UNIT + 1.15, 0.42, 0.42)
            if role == "D":
                core.rect(METAL5, centre - 0.5, base + UNIT, centre + 0.5, base + UNIT + 1.5)
                continue
            # Every island spans both top-plate lines, so C1+ and C1- see the same neighbours.
            top_net, bottom_net = PLATES[role]
            core.rect(METAL5, centre - 0.4, base + UNIT + 0.84, centre + 0.4, base + UNIT + 2.5)
            for net in (top_net, bottom_net):
                core.via4(centre, lines[net])
                low, high = spans.get(net, (centre, centre))
                spans[net] = (min(low, centre), max(high, centre))
        for net, (low, high) in spans.items():
            runs.setdefault(net, []).append((lines[net], low, high, METAL4))

    # The dummies' bottom plates join into one Metal5 ring, tied to VSS at its corner.
    first = y0
    last = y0 + (len(ARRAY) - 1) * PITCH_Y
    for base in (first, last):
        core.rect(METAL5, unit_x(0), base - 0.6, unit_x(columns - 1) + UNIT, base + UNIT + 0.6)
    for c in (0, columns - 1):
        core.rect(METAL5, unit_x(c), first, unit_x(c) + UNIT, last + UNIT)
    core.via4(unit_x(0) + UNIT / 2, first + 0.4)
    runs.setdefault("VSS", []).append((first + 0.4, unit_x(0) + UNIT / 2, unit_x(0) + UNIT / 2,
                                       METAL4))
    return y0 + (len(ARRAY) - 1) * PITCH_Y + UNIT + 1.78


def draw_supply_cap(core, x, track, runs):
    """NR's supply-share capacitor, top plate INN level with INN's track, bottom plate VDD."""
    base = track - 3.2
    core.place("cmim_supply", x, base)
    # the PCell's own top plate is narrower than TM1.a at this size
    core.rect(TOPMETAL1, x + 0.18, base + 0.18, x + 1.82, base + 3.78)
    core.box(TOPVIA1, x + 1.0, base + 3.15, 0.42, 0.42)
    core.rect(METAL5, x + 0.5, base + 2.84, x + 1.5, base + 3.5)
    core.via4(x + 1.0, base + 1.0)
    core.via4(x + 1.0, track)
    runs.setdefault("VDD", []).append((base + 1.0, x + 1.0, x + 1.0, METAL4))
    runs["INN"].append((track, x + 1.0, x + 1.0, METAL4))


def left_edge():
    return min([unit_x(0) - 0.6] + [row_origin(row) for row in ROWS if row != "array"])


def spine_positions():
    """x of each net's Metal3 spines, on the axis or at the left."""
    spine_x = {net: [x] for net, x in AXIS_SPINES.items()}
    for index, net in enumerate(SPINES):
        spine_x.setdefault(net, []).append(left_edge() - 1.0 - index * SPINE_PITCH)
    return spine_x


def draw_spines(core, runs):
    """Tracks and lines run to their net's Metal3 spines."""
    spine_x = spine_positions()
    for net, net_runs in runs.items():
        xs = spine_x.get(net, [])
        for y, low, high, layer in net_runs:
            core.rect(layer, min([low] + xs) - 0.145, y - 0.1, max([high] + xs) + 0.145, y + 0.1)
            for x in xs:
                (core.via2 if layer == METAL2 else core.via3)(x, y)
        ys = [y for y, _, _, _ in net_runs]
        for x in xs:
            top = max(max(ys) + 0.145, min(ys) + 0.8)
            core.rect(METAL3, x - 0.1, min(ys) - 0.145, x + 0.1, top)
        if net in PORTS:
            core.label(net, xs[-1], min(ys))


def main():
    core = Core(build_pcells())
    runs = {}
    top = 0.0
    for row in ROWS:
        if row == "array":
            top = draw_array(core, top + 3.0, runs)
            continue
        y = top + row_depth(row) + ROW_GAP + 0.8
        top = draw_row(core, row, y, runs)
    outer = left_edge() - 1.0 - len(SPINES) * SPINE_PITCH
    draw_supply_cap(core, outer - 2.6, runs["INN"][0][0], runs)
    draw_spines(core, runs)

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(core.top, *core.top.dependencies(True))
    path = OUT / f"{TOP}.gds"
    library.write_gds(str(path))
    print(f"wrote {path.relative_to(ROOT)}")


if __name__ == "__main__":
    sys.exit(main())
