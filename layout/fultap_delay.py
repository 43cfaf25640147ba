#!/usr/bin/env python3
# ===========================================================================
# fultap_delay.py    Layout of the five-path delay cell
# ===========================================================================
"""Writes the GDS of fultap_delay.

    python3 layout/fultap_delay.py build/gds/fultap_delay.gds

The positive side is drawn above the centre line and mirrored below it for
the negative side. The devices are the kit's PCells, drawn by layout/pcells.py
under KLayout's Python into build/pcells/.
"""

import json
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
CELL = "fultap_delay"
GRID = 0.005

# ---------------------------------------------------------------------------
# Layers
# ---------------------------------------------------------------------------

POLY     = (5, 0)
CONT     = (6, 0)
METAL1   = (8, 0)
VIA1     = (19, 0)
METAL2   = (10, 0)
VIA2     = (29, 0)
METAL3   = (30, 0)
VIA3     = (49, 0)
METAL4   = (50, 0)
VIA4     = (66, 0)
METAL5   = (67, 0)
TOPVIA1  = (125, 0)
TOPMET1  = (126, 0)
TEXT     = 25

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

def nmos(width, fingers):
    return {"pcell": "nmos", "params": {"w": f"{width}u", "l": "0.13u", "ng": fingers}}


def cmim(width, length):
    return {"pcell": "cmim", "params": {"w": f"{width}u", "l": f"{length}u"}}


def ptap(length):
    return {"pcell": "ptap1", "params": {"w": "0.78u", "l": f"{length}u"}}


# An open segment still samples through the parasitics of its floating bottom
# plate, which are about the same for every segment, so the three smaller
# segments are drawn longer than 1:2:4 of the largest.
SEGMENT_WIDTH   = 3.28
SEGMENT_LENGTHS = [3.585, 6.765, 13.37, 26.61]
SAMPLING_SIDE   = 22.31
DUMMY           = 3.28

DEVICES = {
    "nmos_w31p2_ng8": nmos(31.2, 8),
    "nmos_w15p6_ng4": nmos(15.6, 4),
    "nmos_w8_ng2":    nmos(8, 2),
    "nmos_w7p8_ng2":  nmos(7.8, 2),
    "nmos_w3p9_ng1":  nmos(3.9, 1),
    "nmos_w4_ng1":    nmos(4, 1),
    "nmos_w2_ng1":    nmos(2, 1),
    "nmos_w1_ng1":    nmos(1, 1),
    "cmim_sample":    cmim(SAMPLING_SIDE, SAMPLING_SIDE),
    "cmim_seg0":      cmim(SEGMENT_WIDTH, SEGMENT_LENGTHS[0]),
    "cmim_seg1":      cmim(SEGMENT_WIDTH, SEGMENT_LENGTHS[1]),
    "cmim_seg2":      cmim(SEGMENT_WIDTH, SEGMENT_LENGTHS[2]),
    "cmim_seg3":      cmim(SEGMENT_WIDTH, SEGMENT_LENGTHS[3]),
}
FINGERS      = {name: spec["params"]["ng"] for name, spec in DEVICES.items() if spec["pcell"] == "nmos"}
FINGER_WIDTH = {name: float(spec["params"]["w"][:-1]) / spec["params"]["ng"]
                for name, spec in DEVICES.items() if spec["pcell"] == "nmos"}

# ---------------------------------------------------------------------------
# Floorplan (um, positive side, y up from the centre line)
# ---------------------------------------------------------------------------

GAP          = 2.0      # MIM to MIM, so the wide Metal5 plates stay 0.8 apart
CHANNEL      = 3.8      # gap that holds a top plate's via down to Metal4
UNIT_PITCH   = 36.67
ROW_HEIGHT   = SEGMENT_LENGTHS[0] + SEGMENT_LENGTHS[1] + SEGMENT_LENGTHS[2] + 2 * GAP
ARRAY_Y      = 23.5
DEVICE_Y     = 5.5
FIRST_UNIT_X = DUMMY + GAP

GATE_TRACKS = {"TR0": 1.0, "TR1": 1.8, "TR2": 2.6, "TR3": 3.4, "R": 4.2}
BUS_TRACKS  = {"TX": 10.6, "VCM": 11.6, "HOLD": 12.6, "TOP": 13.6, "BOT": 14.6}
JOGS        = [15.6, 16.3, 17.0]

# device, x in its unit, net and tap stripe of the even and odd stripes, gate
PATH_DEVICES = [
    ("nmos_w31p2_ng8", 1.0,  ("TX", 0),   ("TOP", 7),  "T"),
    ("nmos_w31p2_ng8", 6.5,  ("VCM", 0),  ("BOT", 7),  "B"),
    ("nmos_w15p6_ng4", 12.0, ("TOP", 0),  ("HOLD", 3), "R"),
    ("nmos_w15p6_ng4", 15.5, ("VCM", 0),  ("BOT", 3),  "R"),
    ("nmos_w8_ng2",    25.0, ("S3", 2),   ("BOT", 1),  "TR3"),
    ("nmos_w1_ng1",    27.5, ("BOT", 0),  ("S0", 1),   "TR0"),
    ("nmos_w2_ng1",    29.3, ("BOT", 0),  ("S1", 1),   "TR1"),
    ("nmos_w4_ng1",    31.1, ("BOT", 0),  ("S2", 1),   "TR2"),
]
ARRAY_DEVICES = [
    ("nmos_w8_ng2",    -0.5, ("A3", 2),   ("VCM", 1),  "TRB3"),
    ("nmos_w1_ng1",    1.5,  ("VCM", 0),  ("A0", 1),   "TRB0"),
    ("nmos_w2_ng1",    3.3,  ("VCM", 0),  ("A1", 1),   "TRB1"),
    ("nmos_w4_ng1",    5.1,  ("VCM", 0),  ("A2", 1),   "TRB2"),
    ("nmos_w7p8_ng2",  7.2,  ("HOLD", 0), ("TOP", 1),  "CON"),
    ("nmos_w3p9_ng1",  8.9,  ("VCM", 0),  ("TOP", 1),  "RST"),
]

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Half:
    """Shapes and device placements of one side, mirrored for the other."""

    def __init__(self):
        self.rects = []
        self.places = []

    def rect(self, layer, x0, y0, x1, y1):
        self.rects.append((layer, snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, device, x, y):
        self.places.append((device, snap(x), snap(y)))

    def via_stack(self, x, y, low, high):
        """Vias and landing pads from metal low to metal high at one spot."""
        vias = {1: VIA1, 2: VIA2, 3: VIA3, 4: VIA4}
        metals = {2: METAL2, 3: METAL3, 4: METAL4}
        for level in range(low, high):
            self.square(vias[level], x, y, 0.19)
            if level + 1 < high:
                self.rect(metals[level + 1], x - 0.15, y - 0.25, x + 0.15, y + 0.25)


# ---------------------------------------------------------------------------
# Transistor wiring
# ---------------------------------------------------------------------------
# The PCell draws Activ from (0, 0) with a Metal1 stripe on each diffusion at
# 0.51 um pitch. Even stripes are strapped on Metal2 in a low band, odd
# stripes in a high band, and the gates are joined by a poly bar below.

def stripe_x(stripe):
    return 0.15 + 0.51 * stripe


def wire_transistor(half, device, x0, y0):
    """Place one transistor and strap it. Returns the gate's x and the two bands' y."""
    fingers = FINGERS[device]
    half.place(device, x0, y0)
    bands = [y0 + 0.2, y0 + FINGER_WIDTH[device] - 0.2]

    # source and drain straps
    for parity, band in enumerate(bands):
        stripes = [stripe for stripe in range(fingers + 1) if stripe % 2 == parity]
        for stripe in stripes:
            x = x0 + stripe_x(stripe)
            half.rect(METAL1, x - 0.105, band - 0.145, x + 0.105, band + 0.145)
            half.square(VIA1, x, band, 0.19)
        left, right = x0 + stripe_x(stripes[0]), x0 + stripe_x(stripes[-1])
        if right - left < 0.5:
            left, right = (left + right) / 2 - 0.25, (left + right) / 2 + 0.25
        else:
            left, right = left - 0.145, right + 0.145
        half.rect(METAL2, left, band - 0.15, right, band + 0.15)

    # gate bar and contacts
    first, last = x0 + 0.34, x0 + 0.34 + 0.51 * (fingers - 1) + 0.13
    half.rect(POLY, first - 0.085, y0 - 0.56, last + 0.085, y0 - 0.18)
    centres = [x0 + 0.405 + 0.51 * gate for gate in range(fingers)]
    for x in centres:
        half.square(CONT, x, y0 - 0.41, 0.16)
    gate_x = (centres[0] + centres[-1]) / 2
    left = min(centres[0] - 0.13, gate_x - 0.2)
    right = max(centres[-1] + 0.13, gate_x + 0.2)
    half.rect(METAL1, left, y0 - 0.54, right, y0 - 0.28)
    half.square(VIA1, gate_x, y0 - 0.41, 0.19)
    return gate_x, bands


# ---------------------------------------------------------------------------
# Capacitor array
# ---------------------------------------------------------------------------

def segment_column(half, x):
    """Segments 0 to 2 stacked in one column, top plates bridged. Returns their y."""
    bottoms = []
    y = ARRAY_Y
    for index in range(3):
        half.place(f"cmim_seg{index}", x, y)
        bottoms.append(y)
        if index:
            half.rect(TOPMET1, x + 0.64, y - GAP - 1.0, x + 2.64, y + 1.0)
        y += SEGMENT_LENGTHS[index] + GAP
    return bottoms


def top_plate_via(half, x):
    """Metal5 island in a channel, tied to the top plates above by TopVia1."""
    half.rect(METAL5, x - 0.4, ARRAY_Y + 0.4, x + 0.4, ARRAY_Y + 2.6)
    half.square(TOPVIA1, x, ARRAY_Y + 1.9, 0.42)


def ring_bridge(half, x0, y0, x1, y1, across_x):
    """Join two dummies over their gap on both plates, and tie the plates."""
    half.rect(METAL5, x0, y0, x1, y1)
    if across_x:
        half.rect(TOPMET1, x0 - 0.8, y0, x1 + 0.8, y1)
    else:
        half.rect(TOPMET1, x0, y0 - 0.8, x1, y1 + 0.8)
    half.square(TOPVIA1, (x0 + x1) / 2, (y0 + y1) / 2, 0.42)


def dummy_ring(half, units):
    """Dummy capacitors around the array. Returns their cells and the right column's span."""
    right = units[-1][1]
    top_row = ARRAY_Y + ROW_HEIGHT + GAP
    bottom_row = ARRAY_Y - GAP - DUMMY
    columns = [(0.0, DUMMY), (right + GAP, right + GAP + DUMMY)]
    spans = [columns[0]] + units + [columns[1]]
    cells = {}

    # rows above and below, one dummy over each unit
    for y in (bottom_row, top_row):
        for x0, x1 in spans:
            name = f"cmim_dummy_{snap(x1 - x0)}x{DUMMY}".replace(".", "p")
            cells[name] = cmim(snap(x1 - x0), DUMMY)
            half.place(name, x0, y)
        for (_, end), (start, _) in zip(spans, spans[1:]):
            ring_bridge(half, end, y + 0.8, start, y + DUMMY - 0.8, across_x=True)

    # columns at both ends
    name = f"cmim_dummy_{DUMMY}x{snap(ROW_HEIGHT)}".replace(".", "p")
    cells[name] = cmim(DUMMY, snap(ROW_HEIGHT))
    for x0, x1 in columns:
        half.place(name, x0, ARRAY_Y)
        ring_bridge(half, x0 + 0.8, bottom_row + DUMMY, x1 - 0.8, ARRAY_Y, across_x=False)
        ring_bridge(half, x0 + 0.8, ARRAY_Y + ROW_HEIGHT, x1 - 0.8, top_row, across_x=False)
    return cells, columns[1]


# ---------------------------------------------------------------------------
# Routing
# ---------------------------------------------------------------------------
# Metal4 risers run up from the transistor taps, either to a Metal3 track
# above the transistors or, with one jog, to a bottom plate in the array.

class Router:

    def __init__(self, half):
        self.half = half
        self.tracks = {}

    def to_track(self, track, x, band):
        y = BUS_TRACKS[track.split(":")[0]]
        self.half.via_stack(x, band, 2, 4)
        self.half.rect(METAL4, x - 0.15, band - 0.145, x + 0.15, y + 0.145)
        self.half.square(VIA3, x, y, 0.19)
        self.tracks.setdefault(track, []).append(x)

    def track_to_plate(self, track, x, via_y):
        y = BUS_TRACKS[track.split(":")[0]]
        self.half.rect(METAL4, x - 0.15, y - 0.145, x + 0.15, via_y + 0.145)
        self.half.square(VIA3, x, y, 0.19)
        self.half.square(VIA4, x, via_y, 0.19)
        self.tracks.setdefault(track, []).append(x)

    def to_plate(self, x, band, target_x, via_y, jog):
        self.half.via_stack(x, band, 2, 4)
        if abs(target_x - x) < 0.01:
            self.half.rect(METAL4, x - 0.15, band - 0.145, x + 0.15, via_y + 0.145)
        else:
            self.half.rect(METAL4, x - 0.15, band - 0.145, x + 0.15, jog + 0.15)
            self.half.rect(METAL4, x - 0.15, jog - 0.15, target_x + 0.15, jog + 0.15)
            self.half.rect(METAL4, target_x - 0.15, jog - 0.15, target_x + 0.15, via_y + 0.145)
        self.half.square(VIA4, target_x, via_y, 0.19)

    def draw_tracks(self):
        for track, xs in self.tracks.items():
            y = BUS_TRACKS[track.split(":")[0]]
            self.half.rect(METAL3, min(xs) - 0.3, y - 0.3, max(xs) + 0.3, y + 0.3)


def wire_unit(half, router, gates, devices, unit_x, plates, local, suffix):
    """Transistors of one unit, their straps, risers and gate nets."""
    for device, x, even, odd, gate in devices:
        gate_x, bands = wire_transistor(half, device, unit_x + x, DEVICE_Y)
        net = gate if gate.startswith("TR") or suffix is None else f"{gate}{suffix}"
        gates.setdefault(net, {"track": gate if gate in GATE_TRACKS else None, "xs": []})["xs"].append(gate_x)
        for (name, stripe), band in zip((even, odd), bands):
            tap_x = unit_x + x + stripe_x(stripe)
            if name in plates:
                router.to_plate(tap_x, band, *plates[name])
            elif name in local:
                router.to_track(f"{name}:{local[name]}", tap_x, band)
            else:
                router.to_track(name, tap_x, band)


# ---------------------------------------------------------------------------
# Positive side
# ---------------------------------------------------------------------------

def draw_side():
    half = Half()
    router = Router(half)
    gates = {}
    units = []

    # paths
    for path in range(5):
        unit_x = FIRST_UNIT_X + UNIT_PITCH * path
        strip_a = unit_x + SAMPLING_SIDE + CHANNEL
        strip_b = strip_a + SEGMENT_WIDTH + GAP
        channel_x = unit_x + SAMPLING_SIDE + CHANNEL / 2
        units.append((unit_x, strip_b + SEGMENT_WIDTH))

        half.place("cmim_sample", unit_x, ARRAY_Y)
        half.place("cmim_seg3", strip_a, ARRAY_Y)
        bottoms = segment_column(half, strip_b)
        half.rect(TOPMET1, unit_x + SAMPLING_SIDE - 1.0, ARRAY_Y + 1.0, strip_a + 1.0, ARRAY_Y + 2.9)
        half.rect(TOPMET1, strip_a + SEGMENT_WIDTH - 1.0, ARRAY_Y + 0.8, strip_b + 1.0, ARRAY_Y + 2.5)
        top_plate_via(half, channel_x)

        # Segment risers that jog must keep their order: the rightmost jogs lowest.
        plates = {"S3": (unit_x + 25.0 + stripe_x(2), ARRAY_Y + 1.0, None),
                  "S0": (strip_b + 0.61, bottoms[0] + 1.0, JOGS[2]),
                  "S1": (strip_b + 1.61, bottoms[1] + 1.0, JOGS[1]),
                  "S2": (strip_b + 2.61, bottoms[2] + 1.0, JOGS[0])}
        wire_unit(half, router, gates, PATH_DEVICES, unit_x, plates, {"TOP": path, "BOT": path}, path)
        router.track_to_plate(f"TOP:{path}", channel_x, ARRAY_Y + 0.7)
        router.track_to_plate(f"BOT:{path}", unit_x + 20.0, ARRAY_Y + 1.0)

    # reset array, its top plate via in the channel on the right
    unit_x = FIRST_UNIT_X + UNIT_PITCH * 5
    strip_b = unit_x + SEGMENT_WIDTH + GAP
    channel_x = strip_b + SEGMENT_WIDTH + 1.6
    units.append((unit_x, strip_b + SEGMENT_WIDTH + CHANNEL - GAP))

    half.place("cmim_seg3", unit_x, ARRAY_Y)
    bottoms = segment_column(half, strip_b)
    half.rect(TOPMET1, unit_x + SEGMENT_WIDTH - 1.0, ARRAY_Y + 0.8, strip_b + 1.0, ARRAY_Y + 2.5)
    half.rect(TOPMET1, strip_b + SEGMENT_WIDTH - 1.0, ARRAY_Y + 1.0, channel_x + 0.7, ARRAY_Y + 2.9)
    top_plate_via(half, channel_x)

    plates = {"A3": (unit_x + 0.67, ARRAY_Y + 1.0, None),
              "A0": (strip_b + 0.61, bottoms[0] + 1.0, JOGS[2]),
              "A1": (strip_b + 1.61, bottoms[1] + 1.0, JOGS[1]),
              "A2": (strip_b + 2.61, bottoms[2] + 1.0, JOGS[0])}
    wire_unit(half, router, gates, ARRAY_DEVICES, unit_x, plates, {"TOP": "array"}, None)
    router.track_to_plate("TOP:array", channel_x, ARRAY_Y + 0.7)

    # dummies
    dummy_cells, right_column = dummy_ring(half, units)

    # common-mode link to the other side, at the left end
    vcm_x = FIRST_UNIT_X - 1.5
    half.rect(METAL4, vcm_x - 0.15, 0.0, vcm_x + 0.15, BUS_TRACKS["VCM"] + 0.145)
    half.square(VIA3, vcm_x, BUS_TRACKS["VCM"], 0.19)
    router.tracks["VCM"].append(vcm_x)

    # ground riser to the dummy plates, at the right end
    ground_x = (right_column[0] + right_column[1]) / 2
    half.rect(METAL4, ground_x - 0.15, 0.0, ground_x + 0.15, ARRAY_Y + 1.145)
    half.square(VIA4, ground_x, ARRAY_Y + 1.0, 0.19)

    router.draw_tracks()

    # gate risers down to the centre line, where they meet the other side's
    for gate in gates.values():
        for x in gate["xs"]:
            half.rect(METAL2, x - 0.2, DEVICE_Y - 0.6, x + 0.2, DEVICE_Y - 0.22)
            half.rect(METAL2, x - 0.15, 0.0, x + 0.15, DEVICE_Y - 0.4)
        if gate["track"]:
            y = GATE_TRACKS[gate["track"]]
            for x in gate["xs"]:
                half.square(VIA2, x, y, 0.19)
            half.rect(METAL3, min(gate["xs"]) - 0.25, y - 0.2, max(gate["xs"]) + 0.25, y + 0.2)

    return half, gates, router.tracks, dummy_cells, ground_x, vcm_x, right_column[1]


# ---------------------------------------------------------------------------
# Assembly
# ---------------------------------------------------------------------------

def build_devices(devices, folder):
    folder.mkdir(parents=True, exist_ok=True)
    spec = folder / f"{CELL}_devices.json"
    gds = folder / f"{CELL}_devices.gds"
    spec.write_text(json.dumps({f"{CELL}_{name}": device for name, device in devices.items()}, indent=1))
    subprocess.run([KLAYOUT_PYTHON, str(ROOT / "layout/pcells.py"), str(spec), str(gds)], check=True)
    return {cell.name: cell for cell in gdstk.read_gds(str(gds)).cells}


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: fultap_delay.py OUT.gds")
    out = Path(argv[1])

    half, gates, tracks, dummy_cells, ground_x, vcm_x, right = draw_side()
    tie_length = snap(right + 2.0)
    devices = build_devices(DEVICES | dummy_cells | {"ptap": ptap(tie_length)}, ROOT / "build/pcells")

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell(CELL)
    for cell in devices.values():
        library.add(cell)

    # both sides
    for sign in (1, -1):
        for layer, x0, y0, x1, y1 in half.rects:
            top.add(gdstk.rectangle((x0, sign * y0), (x1, sign * y1), layer=layer[0], datatype=layer[1]))
        for device, x, y in half.places:
            top.add(gdstk.Reference(devices[f"{CELL}_{device}"], (x, sign * y), x_reflection=sign < 0))

    # substrate tie along the centre line, tapped up to the ground risers
    top.add(gdstk.Reference(devices[f"{CELL}_ptap"], (right + 1.0, -0.39), rotation=1.5707963267948966))
    centre = Half()
    centre.via_stack(ground_x, 0.0, 1, 4)
    centre.rect(METAL2, ground_x - 0.25, -0.25, ground_x + 0.25, 0.25)
    centre.rect(METAL4, ground_x - 0.15, -0.25, ground_x + 0.15, 0.25)
    centre.rect(METAL4, vcm_x - 0.15, -0.25, vcm_x + 0.15, 0.25)

    # VDDA reaches no device in this cell, so it gets a pad of its own.
    centre.rect(METAL3, -1.6, -0.5, -0.6, 0.5)
    for layer, x0, y0, x1, y1 in centre.rects:
        top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    # port labels
    labels = [(METAL1, "VSSA", right / 2, 0.0), (METAL3, "VDDA", -1.1, 0.0)]
    for net, gate in gates.items():
        if gate["track"] == net:
            labels.append((METAL3, net, min(gate["xs"]), GATE_TRACKS[net]))
        else:
            labels.append((METAL2, net, gate["xs"][0], 0.0))
    for track, port, sign in (("TX", "TXP", 1), ("TX", "TXN", -1), ("HOLD", "HOLDP", 1), ("HOLD", "HOLDN", -1),
                              ("VCM", "VCM", 1)):
        labels.append((METAL3, port, min(tracks[track]), sign * BUS_TRACKS[track]))
    for layer, text, x, y in labels:
        top.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=TEXT))

    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))


if __name__ == "__main__":
    main(sys.argv)
