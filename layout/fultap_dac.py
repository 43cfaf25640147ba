#!/usr/bin/env python3
# ===========================================================================
# fultap_dac.py    Layout of the signed 6-bit transconductor DAC
# ===========================================================================

import json
import os
import subprocess
import sys
import tempfile
from collections import defaultdict
from pathlib import Path

import gdstk

HERE = Path(__file__).resolve().parent

# ---------------------------------------------------------------------------
# Layers
# ---------------------------------------------------------------------------

GATPOLY  = (5, 0)
CONT     = (6, 0)
METAL1   = (8, 0)
METAL2   = (10, 0)
METAL3   = (30, 0)
VIA1     = (19, 0)
VIA2     = (29, 0)
VIA3     = (49, 0)
METAL4   = (50, 0)
NWELL    = (31, 0)
PSD      = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
LABEL    = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# ---------------------------------------------------------------------------
# Floor plan (um)
# ---------------------------------------------------------------------------

UNIT_PITCH   = 4.6      # unit columns
TAIL_ROW     = 4.8      # tail devices; the input pair sits at y 0
RES_BOTTOM   = 10.6     # degeneration resistor pieces
PIECE_LENGTH = 33.0     # four pieces in series make the 132 um rppd
PIECE_X      = (0.3, 1.4, 2.5, 3.6)
ARRAY_TAP    = RES_BOTTOM + PIECE_LENGTH + 1.2
SLOTS        = 33       # 31 units and a dummy at each end
DEVICE_PITCH = 1.65     # switch and logic devices
ROW_START    = 0.5
TAP_LEFT     = -2.85
LANE_TOP     = -3.0     # first channel lane
LANE_PITCH   = 0.5
ARRAY_LANE_PITCH = 0.8
HOLD_PITCH   = 1.5

# The hold nodes load the delay cell's sampling capacitors, so they take the
# top lanes, nearest the array, with wide gaps to each other and to the drains.
HOLD_LANES = ("HOLDP", "HOLDN")

# slot of each unit, pairs placed symmetrically about the LSB unit in slot 16
PAIR_OWNERS = ["4A", "3A", "4B", "2A", "4A", "3B", "4B", "4A", "3A", "4B", "2B", "4A", "3B", "4B"]


def unit_slots():
    slots = {16: ("G0P", "G0N", "D0P", "D0N")}
    slots[15] = ("HOLDP", "HOLDN", "D1AP", "D1AN")
    slots[17] = ("HOLDP", "HOLDN", "D1BP", "D1BN")
    for offset, owner in enumerate(PAIR_OWNERS, start=2):
        nets = ("HOLDP", "HOLDN", f"D{owner[0]}{owner[1]}P", f"D{owner[0]}{owner[1]}N")
        slots[16 - offset] = slots[16 + offset] = nets
    return slots


# ---------------------------------------------------------------------------
# Periphery devices: (model, w, left, gate, right)
# ---------------------------------------------------------------------------

SIGN = [("XS0",  0.5, "D0P",  "D0N",  "C5B",     "C5T"),
        ("XS1A", 0.5, "D1AP", "D1AN", "C5B",     "C5T"),
        ("XS1B", 0.5, "D1BP", "D1BN", "CROSS1B", "CROSS1"),
        ("XS2A", 1,   "D2AP", "D2AN", "C5B",     "C5T"),
        ("XS2B", 1,   "D2BP", "D2BN", "CROSS2B", "CROSS2"),
        ("XS3A", 2,   "D3AP", "D3AN", "C5B",     "C5T"),
        ("XS3B", 2,   "D3BP", "D3BN", "CROSS3B", "CROSS3"),
        ("XS4A", 4,   "D4AP", "D4AN", "C5B",     "C5T"),
        ("XS4B", 4,   "D4BP", "D4BN", "CROSS4B", "CROSS4")]

INVERTERS = [(f"XIB{bit}", f"C{bit}", f"C{bit}B") for bit in range(6)] \
          + [(f"XIT{bit}", f"C{bit}B", f"C{bit}T") for bit in range(6)] \
          + [(f"XSC{bit}", f"CROSS{bit}B", f"CROSS{bit}") for bit in range(1, 5)]

AOIS = [(f"XSB{bit}", f"C{bit}T", "C5T", f"C{bit}B", "C5B", f"CROSS{bit}B") for bit in range(1, 5)]

SUPPLIES = ("VDDD", "VSSD")


def switch_devices():
    devices = []
    for _, width, dp, dn, straight, crossed in SIGN:
        devices += [("nmos", width, "SUMN", straight, dp), ("nmos", width, dp, crossed, "SUMP"),
                    ("nmos", width, "SUMP", straight, dn), ("nmos", width, dn, crossed, "SUMN")]
    devices += [("nmos", 0.5, "HOLDP", "C0T", "G0P"), ("nmos", 0.5, "HOLDN", "C0T", "G0N"),
                ("nmos", 0.5, "VCM", "C0B", "G0P"), ("nmos", 0.5, "VCM", "C0B", "G0N")]
    return devices


def logic_devices():
    nmos, pmos = [], []
    for _, a, y in INVERTERS:
        nmos.append(("nmos", 0.3, "VSSD", a, y))
        pmos.append(("pmos", 0.6, "VDDD", a, y))
    for name, a1, a2, b1, b2, y in AOIS:
        mid, na, nb = f"{name}.MID", f"{name}.NA", f"{name}.NB"
        nmos += [("nmos", 0.6, na, a1, y), ("nmos", 0.6, "VSSD", a2, na),
                 ("nmos", 0.6, nb, b1, y), ("nmos", 0.6, "VSSD", b2, nb)]
        pmos += [("pmos", 1.2, "VDDD", a1, mid), ("pmos", 1.2, "VDDD", a2, mid),
                 ("pmos", 1.2, mid, b1, y), ("pmos", 1.2, mid, b2, y)]
    return nmos, pmos


# ---------------------------------------------------------------------------
# Kit cells
# ---------------------------------------------------------------------------

def device_name(model, width):
    return f"dac_{model}_{width:g}".replace(".", "p")


def kit_cells(lengths, folder):
    """Draw every PCell through layout/pcells.py under KLayout's Python."""
    devices = {"dac_tail":  {"pcell": "pmos", "params": {"w": "4u", "l": "1u", "ng": "1"}},
               "dac_input": {"pcell": "pmos", "params": {"w": "4u", "l": "0.3u", "ng": "1"}},
               "dac_ref":   {"pcell": "pmos", "params": {"w": "8u", "l": "1u", "ng": "2"}},
               "dac_piece": {"pcell": "rppd", "params": {"w": "0.5u", "l": f"{PIECE_LENGTH:g}u", "b": "0"}}}
    for model, width in {(m, w) for m, w, *_ in switch_devices() + sum(logic_devices(), [])}:
        devices[device_name(model, width)] = {"pcell": model, "params": {"w": f"{width:g}u", "l": "0.13u", "ng": "1"}}
    for name, (kind, length) in lengths.items():
        devices[name] = {"pcell": kind, "params": {"w": f"{length:.2f}u", "l": "1u"}}

    with tempfile.TemporaryDirectory(dir=folder) as scratch:
        spec, out = Path(scratch) / "devices.json", Path(scratch) / "devices.gds"
        spec.write_text(json.dumps(devices))
        python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
        subprocess.run([python, str(HERE / "pcells.py"), str(spec), str(out)], check=True)
        return {cell.name: cell for cell in gdstk.read_gds(str(out)).cells}


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

class Sheet:
    def __init__(self, cell, kit):
        self.cell, self.kit, self.pins = cell, kit, []

    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                      layer=layer[0], datatype=layer[1]))

    def place(self, name, x, y):
        self.cell.add(gdstk.Reference(self.kit[name], (x, y)))

    def via1(self, x, y):
        self.box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (x, y), layer=LABEL[layer][0], texttype=LABEL[layer][1]))

    def pin(self, net, x, y):
        """A riser from (x, y) to the net's channel lane."""
        self.pins.append((net, x, y))

    def gate_contact(self, x0, x1, y0, center):
        """Poly pad from y0 to y0 + 0.36 (or y0 - 0.36 when y0 < 0), contact and Metal1 at center."""
        y1 = y0 + 0.36 if y0 >= 0 else y0 - 0.36
        self.box(GATPOLY, x0, y0, x1, y1)
        mid = (y0 + y1) / 2
        self.box(CONT, center - 0.08, mid - 0.08, center + 0.08, mid + 0.08)
        self.box(METAL1, center - 0.13, y0, center + 0.13, y1)
        return mid


# ---------------------------------------------------------------------------
# Unit array
# ---------------------------------------------------------------------------

def draw_unit(sheet, x, nets):
    """One transconductor unit in the column at x; nets None draws a dummy."""
    sheet.place("dac_input", x + 0.92, 0)
    sheet.place("dac_input", x + 2.60, 0)
    sheet.place("dac_tail", x + 0.22, TAIL_ROW)
    sheet.place("dac_tail", x + 2.60, TAIL_ROW)
    for offset in PIECE_X:
        sheet.place("dac_piece", x + offset, RES_BOTTOM)

    # input gates below the pair, brought over to the source columns
    sheet.box(GATPOLY, x + 1.26, -0.30, x + 1.56, -0.18)
    sheet.box(GATPOLY, x + 2.94, -0.30, x + 3.24, -0.18)
    sheet.gate_contact(x + 1.26, x + 1.56, -0.30, x + 1.41)
    sheet.gate_contact(x + 2.94, x + 3.24, -0.30, x + 3.09)
    sheet.box(METAL1, x + 1.28, -0.66, x + 1.87, -0.30)
    sheet.box(METAL1, x + 2.63, -0.66, x + 3.22, -0.30)

    # tail gates above the tails
    top = TAIL_ROW + 4.18
    sheet.box(GATPOLY, x + 0.56, top, x + 1.56, top + 0.12)
    sheet.box(GATPOLY, x + 2.94, top, x + 3.94, top + 0.12)
    tail_gate = sheet.gate_contact(x + 0.56, x + 1.56, top + 0.12, x + 1.06)
    sheet.gate_contact(x + 2.94, x + 3.94, top + 0.12, x + 3.44)

    # sources of the pair up to the tails
    sheet.box(METAL1, x + 1.67, 4.0, x + 1.83, TAIL_ROW)
    sheet.box(METAL1, x + 2.67, 4.0, x + 2.83, TAIL_ROW)

    # tail sources to the VDDA bus
    for column in (0.37, 4.13):
        sheet.box(METAL1, x + column - 0.105, TAIL_ROW, x + column + 0.105, TAIL_ROW + 4.0)
        for step in range(6):
            sheet.via1(x + column, TAIL_ROW + 0.7 + 0.5 * step)

    # resistor pieces in series: SP, 2, 1, 4, 3, SN
    head_low, head_high = RES_BOTTOM - 0.28, RES_BOTTOM + PIECE_LENGTH + 0.28
    centers = [x + offset + 0.25 for offset in PIECE_X]
    if nets is None:
        draw_dummy(sheet, x, centers, head_low, head_high)
        return

    gp, gn, dp, dn = nets
    sheet.via1(x + 1.06, tail_gate)
    sheet.via1(x + 3.44, tail_gate)
    sheet.box(METAL1, x + 1.67, TAIL_ROW + 4.0, x + 1.83, head_low)
    sheet.box(METAL1, x + 2.67, TAIL_ROW + 4.0, x + 2.83, head_low)
    sheet.box(METAL1, centers[0] - 0.23, head_high - 0.15, centers[1] + 0.23, head_high + 0.15)
    sheet.box(METAL1, centers[2] - 0.23, head_high - 0.15, centers[3] + 0.23, head_high + 0.15)
    sheet.via1(centers[0], head_low)
    sheet.via1(centers[3], head_low)
    sheet.box(METAL2, centers[0] - 0.145, head_low - 0.145, centers[3] + 0.145, head_low + 0.145)

    # drains and gates down to the channel
    for column, net in ((1.07, dp), (3.43, dn)):
        sheet.box(METAL1, x + column - 0.105, 0, x + column + 0.105, 0.30)
        sheet.via1(x + column, 0.15)
        sheet.pin(net, x + column, 0.295)
    for column, net in ((1.75, gp), (2.75, gn)):
        sheet.via1(x + column, -0.48)
        sheet.pin(net, x + column, -0.335)


def draw_dummy(sheet, x, centers, head_low, head_high):
    """Every MOS of a dummy on VDDA, every resistor piece on VSSA."""
    top = TAIL_ROW + 4.3
    sheet.box(METAL1, x + 0.265, TAIL_ROW + 4.0, x + 0.475, top + 0.36)
    sheet.box(METAL1, x + 0.265, top, x + 1.19, top + 0.36)
    sheet.box(METAL1, x + 4.025, TAIL_ROW + 4.0, x + 4.235, top + 0.36)
    sheet.box(METAL1, x + 3.31, top, x + 4.235, top + 0.36)
    sheet.box(METAL1, x + 0.265, TAIL_ROW + 1.8, x + 1.83, TAIL_ROW + 2.1)
    sheet.box(METAL1, x + 2.67, TAIL_ROW + 1.8, x + 4.235, TAIL_ROW + 2.1)
    sheet.box(METAL1, x + 0.99, 2.0, x + 1.83, 2.3)
    sheet.box(METAL1, x + 2.67, 2.0, x + 3.51, 2.3)
    sheet.box(METAL1, x + 1.67, -0.30, x + 1.83, 0)
    sheet.box(METAL1, x + 2.67, -0.30, x + 2.83, 0)

    for y in (head_low, head_high):
        sheet.box(METAL1, centers[0] - 0.23, y - 0.15, centers[3] + 0.23, y + 0.15)
        sheet.via1(x + 2.2, y)
    sheet.box(METAL2, x + 2.055, head_low - 0.145, x + 2.345, head_high + 0.145)
    sheet.box(METAL1, x + 2.0, head_high, x + 2.4, ARRAY_TAP + 0.5)


def draw_reference(sheet, x):
    """XMREF: two 4 um fingers with the drain in the middle, diode connected."""
    sheet.place("dac_ref", x, TAIL_ROW)
    top = TAIL_ROW + 4.18
    for center in (0.84, 2.22):
        sheet.box(GATPOLY, x + center - 0.5, top, x + center + 0.5, top + 0.12)
        mid = sheet.gate_contact(x + center - 0.5, x + center + 0.5, top + 0.12, x + center)
        sheet.via1(x + center, mid)
    sheet.box(METAL1, x + 1.425, TAIL_ROW + 4.0, x + 1.635, top + 0.48)
    sheet.via1(x + 1.53, mid)
    for column in (0.15, 2.91):
        sheet.box(METAL1, x + column - 0.105, TAIL_ROW, x + column + 0.105, TAIL_ROW + 4.0)
        for step in range(6):
            sheet.via1(x + column, TAIL_ROW + 0.7 + 0.5 * step)
    return mid


# ---------------------------------------------------------------------------
# Switch and logic row
# ---------------------------------------------------------------------------
# Drawn with the channel towards -y and placed mirrored under the channel.
# Its pins rise on Metal4, so they never meet the array's Metal2 risers.

def stack(sheet, net, x, y, y0, y1):
    """Via2, a Metal3 pad from y0 to y1 and Via3 at (x, y)."""
    sheet.box(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    sheet.box(METAL3, x - 0.1, y0, x + 0.1, y1)
    sheet.box(VIA3, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    sheet.pin(net, x, y)


def draw_device(sheet, x, model, width, left, gate, right, rail):
    """A row device with its gate towards the channel; supplies go to rail."""
    sheet.place(device_name(model, width), x, 0)
    sheet.box(GATPOLY, x + 0.34, -0.30, x + 0.47, -0.18)
    sheet.gate_contact(x + 0.255, x + 0.555, -0.30, x + 0.405)
    sheet.via1(x + 0.405, -0.48)
    sheet.box(METAL2, x + 0.305, -1.05, x + 0.505, -0.29)
    stack(sheet, gate, x + 0.405, -0.48, -1.05, -0.29)
    for column, net, riser in ((0.15, left, -0.2), (0.66, right, 1.0)):
        if net in SUPPLIES:
            sheet.box(METAL1, x + column - 0.08, width, x + column + 0.08, rail)
            continue
        sheet.box(METAL1, x + column - 0.105, 0, x + column + 0.105, 0.45)
        sheet.via1(x + column, 0.15)
        sheet.box(METAL2, x + min(column, riser) - 0.1, 0.005, x + max(column, riser) + 0.1, 0.295)
        stack(sheet, net, x + riser, 0.15, -0.23, 0.53)


def draw_row(sheet):
    """Sign switches, LSB gate switches and the code logic; returns rail labels."""
    switches = switch_devices()
    nmos, pmos = logic_devices()
    nmos_start = ROW_START + DEVICE_PITCH * len(switches)
    pmos_start = nmos_start + DEVICE_PITCH * len(nmos) + 1.5
    right = pmos_start + DEVICE_PITCH * len(pmos)

    for index, device in enumerate(switches):
        draw_device(sheet, ROW_START + DEVICE_PITCH * index, *device, rail=None)
    for index, device in enumerate(nmos):
        draw_device(sheet, nmos_start + DEVICE_PITCH * index, *device, rail=2.0)
    for index, device in enumerate(pmos):
        draw_device(sheet, pmos_start + DEVICE_PITCH * index, *device, rail=2.1)

    # rails and taps
    sheet.box(METAL1, nmos_start - 0.2, 2.0, pmos_start - 1.5, 2.4)
    sheet.place("dac_ntap_row", pmos_start - 0.2, 2.0)
    sheet.box(NWELL, pmos_start - 0.44, -0.31, right + 0.44, 3.24)
    sheet.place("dac_ptap_row", TAP_LEFT, 4.8)
    return {"VSSD": (nmos_start, 2.2), "VDDD": (pmos_start + 0.3, 2.5)}


def row_extent():
    nmos, pmos = logic_devices()
    return ROW_START + DEVICE_PITCH * (len(switch_devices()) + len(nmos) + len(pmos)) + 1.5


# ---------------------------------------------------------------------------
# Channel
# ---------------------------------------------------------------------------

PORTS = ["HOLDP", "HOLDN", "SUMP", "SUMN", "VCM"] + [f"C{bit}" for bit in range(6)]


def assign_lanes(pins, array_nets):
    """Left-edge packing under the hold lanes. Other nets that reach the array keep a wider pitch."""
    spans = defaultdict(list)
    for net, x, _ in pins:
        spans[net].append(x)
    tracks, y = {}, LANE_TOP
    for net in HOLD_LANES:
        tracks[net] = (min(spans[net]) - 0.145, max(spans[net]) + 0.145, y)
        y -= HOLD_PITCH
    for group, pitch in (([net for net in spans if net in array_nets - set(HOLD_LANES)], ARRAY_LANE_PITCH),
                         ([net for net in spans if net not in array_nets], LANE_PITCH)):
        lanes = []
        for net in sorted(group, key=lambda net: min(spans[net])):
            start = min(spans[net]) - 0.145
            end = max(max(spans[net]) + 0.145, start + 2.0)
            free = next((index for index, last in enumerate(lanes) if last + 0.3 <= start), None)
            if free is None:
                free = len(lanes)
                lanes.append(0)
            lanes[free] = end
            tracks[net] = (start, end, y - pitch * free)
        y -= pitch * len(lanes)
    return tracks, y + LANE_PITCH


def draw_channel(sheet, tracks, array_pins, row_pins):
    for net, (start, end, y) in tracks.items():
        sheet.box(METAL3, start, y - 0.1, end, y + 0.1)
        if net in PORTS:
            sheet.label(METAL3, net, start + 0.2, y)
    for net, x, top in array_pins:
        y = tracks[net][2]
        sheet.box(METAL2, x - 0.1, y - 0.145, x + 0.1, top)
        sheet.box(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for net, x, bottom in row_pins:
        y = tracks[net][2]
        sheet.box(METAL4, x - 0.1, bottom - 0.145, x + 0.1, y + 0.145)
        sheet.box(VIA3, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------

def build(out):
    ref_x = SLOTS * UNIT_PITCH + 0.3
    well_right = ref_x + 3.06 + 0.8
    right = row_extent()
    lengths = {"dac_ntap_array": ("ntap1", well_right - 0.3 + 1.5),
               "dac_ptap_array": ("ptap1", well_right - TAP_LEFT),
               "dac_ptap_row":   ("ptap1", right + 0.5 - TAP_LEFT),
               "dac_ntap_row":   ("ntap1", DEVICE_PITCH * len(logic_devices()[1]) + 0.4)}
    folder = Path(out).resolve().parent
    folder.mkdir(parents=True, exist_ok=True)
    kit = kit_cells(lengths, folder)
    library = gdstk.Library("FULTAP", unit=1e-6, precision=1e-9)
    top, row = gdstk.Cell("fultap_dac"), gdstk.Cell("fultap_dac_row")
    sheet = Sheet(top, kit)

    # units and dummies
    nets = unit_slots()
    for slot in range(SLOTS):
        draw_unit(sheet, slot * UNIT_PITCH, nets.get(slot))
    ibias = draw_reference(sheet, ref_x)

    # The pieces sit closer than the block layers may be spaced, so those layers
    # are drawn as one sheet over the whole resistor field.
    field_left, field_right = PIECE_X[0] - 0.2, (SLOTS - 1) * UNIT_PITCH + PIECE_X[-1] + 0.7
    sheet.box(PSD, field_left, RES_BOTTOM - 0.61, field_right, RES_BOTTOM + PIECE_LENGTH + 0.61)
    sheet.box(EXTBLOCK, field_left, RES_BOTTOM - 0.61, field_right, RES_BOTTOM + PIECE_LENGTH + 0.61)
    sheet.box(SALBLOCK, field_left, RES_BOTTOM, field_right, RES_BOTTOM + PIECE_LENGTH)
    sheet.box(PSD, 0.04, -0.3, ref_x + 3.24, TAIL_ROW + 4.3)

    # array buses, well and taps
    sheet.box(METAL2, -1.2, TAIL_ROW + 0.5, ref_x + 3.5, TAIL_ROW + 3.5)
    sheet.box(METAL2, 0.8, ibias - 0.3, ref_x + 2.5, ibias + 0.3)
    sheet.label(METAL2, "VDDA", 0.0, TAIL_ROW + 2.0)
    sheet.label(METAL2, "IBIAS", ref_x + 1.53, ibias)
    sheet.box(NWELL, -1.8, -2.44, well_right, TAIL_ROW + 4.31)
    sheet.place("dac_ntap_array", -1.5, -2.2)
    for x in (-1.0, ref_x + 3.3):
        sheet.via1(x, -1.7)
        sheet.box(METAL2, x - 0.2, -1.845, x + 0.2, TAIL_ROW + 3.5)
    sheet.place("dac_ptap_array", TAP_LEFT, ARRAY_TAP)
    sheet.label(METAL1, "VSSA", 0.0, ARRAY_TAP + 0.5)

    # switch and logic row under the channel
    row_sheet = Sheet(row, kit)
    rails = draw_row(row_sheet)
    array_nets = {net for net, _, _ in sheet.pins}
    tracks, lowest = assign_lanes(sheet.pins + row_sheet.pins, array_nets)
    row_y = lowest - 1.6
    top.add(gdstk.Reference(row, (0, row_y), x_reflection=True))
    for net, (x, y) in rails.items():
        sheet.label(METAL1, net, x, row_y - y)
    sheet.box(METAL1, TAP_LEFT, row_y - 5.5, TAP_LEFT + 0.6, ARRAY_TAP + 0.5)
    draw_channel(sheet, tracks, sheet.pins, [(net, x, row_y - y) for net, x, y in row_sheet.pins])

    library.add(top, *top.dependencies(True))
    library.write_gds(out)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: fultap_dac.py OUT.gds")
    build(sys.argv[1])
