# ----------------------------------------------------------------------------
# okaref_core.py: layout of the unit arrays and resistor networks
# ----------------------------------------------------------------------------

import math
import os
import re
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
sys.path += [os.path.join(KIT, "libs.tech/klayout/python"),
             os.path.join(KIT, "libs.tech/klayout/python/pycell4klayout-api/source/python")]

# KLayout is loaded by build(), so the resistance figures can be computed
# by a Python that has no klayout module.
db = None

# ----------------------------------------------------------------------------
# Layers and rules
# ----------------------------------------------------------------------------

LAYERS = {
    "activ": (1, 0),   "poly":  (5, 0),   "cont":  (6, 0),   "metal1": (8, 0),
    "metal2": (10, 0), "psd":   (14, 0),  "via1":  (19, 0),  "via2":   (29, 0),
    "metal3": (30, 0), "nwell": (31, 0),  "tgo":   (44, 0),  "via3":   (49, 0),
    "metal4": (50, 0), "via4":  (66, 0),  "metal5": (67, 0),
}
TEXT = {"metal1": (8, 25), "metal2": (10, 25), "metal3": (30, 25), "metal4": (50, 25), "metal5": (67, 25)}

# Sheet and via resistances, typical, from libs.tech/parasitics/itf/sg13g2_typ.itf
SHEET = {"metal1": 0.110, "metal2": 0.088, "metal3": 0.088, "metal4": 0.088, "metal5": 0.088}
VIA_OHM = 9.0

VIA = 0.19
CONT = 0.16

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------


class Canvas:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*TEXT[layer])).insert(db.DText(text, x, y))

    def region(self, layer, region):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(region)

    def place(self, child, x, y):
        self.cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, y)))

    def contacts(self, x1, x2, y, pitch=0.4):
        """A row of contacts centred on y between x1 and x2."""
        count = int((x2 - x1 - CONT) / pitch + 1e-6) + 1
        start = x1 + (x2 - x1 - CONT - (count - 1) * pitch) / 2
        for i in range(count):
            x = snap(start + i * pitch)
            self.box("cont", x, y - CONT / 2, x + CONT, y + CONT / 2)

    def via(self, level, x, y, columns=1, rows=1, pitch=0.42, lower=None, upper=None):
        """Via array with 0.1 um of metal around it, or the pads given as (width, height)."""
        cut = {1: "via1", 2: "via2", 3: "via3", 4: "via4"}[level]
        width = VIA + (columns - 1) * pitch
        height = VIA + (rows - 1) * pitch
        for i in range(columns):
            for j in range(rows):
                left = x - width / 2 + i * pitch
                bottom = y - height / 2 + j * pitch
                self.box(cut, left, bottom, left + VIA, bottom + VIA)
        pads = {f"metal{level}": lower or (width + 0.2, height + 0.2),
                f"metal{level + 1}": upper or (width + 0.2, height + 0.2)}
        for metal, (pad_w, pad_h) in pads.items():
            self.box(metal, x - pad_w / 2, y - pad_h / 2, x + pad_w / 2, y + pad_h / 2)

    def stack(self, low, high, x, y, columns=1, rows=1, pitch=0.42, lower=None):
        for level in range(low, high):
            self.via(level, x, y, columns, rows, pitch, lower=lower if level == low else None)


def snap(value):
    return round(value / 0.005) * 0.005


def device(layout, kind, w, l):
    return layout.create_cell(kind, "SG13_dev", {"w": w, "l": l})


# ----------------------------------------------------------------------------
# Unit cell
# ----------------------------------------------------------------------------

UNIT_W = 16.0
UNIT_H = 18.8

# M3 tracks over every unit row: (name, centre, width)
# The select tracks lie at the bottom, then the outputs, each with a vss
# shield on both sides, so no output runs beside a select line or another
# output and all four see the same neighbours. The bias tracks lie above
# vdd_low, over the source pairs, each with a supply track on both sides.
SEL = ["lo0", "lo1", "lo2", "lo3", "lo4", "hi0", "hi1", "hi2", "hi3", "hi4"]
OUTPUTS = ["outp", "outn", "botp", "botn"]
SHIELDS = ["shield0", "shield1", "shield2", "shield3", "shield4"]
SIGNAL_W = 0.2
SIGNAL_PITCH = 0.41
SIGNAL_ORDER = SEL + ["shield0", "botp", "shield1", "outp", "shield2", "outn", "shield3", "botn", "shield4"]
TRACKS = ([("vss", 0.575, 0.75)]
          + [(name, 1.29 + SIGNAL_PITCH * k, SIGNAL_W) for k, name in enumerate(SIGNAL_ORDER)]
          + [("vdd_low", 9.59, 1.16), ("vbp", 10.7, 0.5), ("vdd", 14.25, 6.0), ("vbc", 17.9, 0.6)])
TRACK_Y = {name: y for name, y, _ in TRACKS}
TRACK_W = {name: width for name, _, width in TRACKS}
SUPPLY_TRACKS = ("vss", "vdd_low", "vdd")

# x of the M2 stub of each unit port that lands on a track
STUB_X = {"sel": 1.0, "outp": 12.76, "outn": 14.36, "vbp": 6.0, "vbc": 12.84}

# y of the via1 where each select and output stub starts
STUB_BASE = {"sel": 3.1, "outp": 5.4, "outn": 5.4}

# via2 from a stub onto a narrow track, no metal wider than the stub or the track
TRACK_PAD = (0.39, SIGNAL_W)
STUB_PAD = (0.3, 0.39)


def source_stack(layout, canvas):
    """Source pair and cascode with their rails, shared by units and dummies."""
    c = canvas
    pair = device(layout, "pmosHV", "4u", "10u")
    cascode = device(layout, "pmosHV", "8u", "1u")
    c.place(pair, 0.9, 8.5)
    c.place(pair, 0.9, 13.6)
    c.place(cascode, 12.0, 9.4)

    # wells and implants, one pSD over the three devices to close their gaps
    c.box("tgo", 0, 0, UNIT_W, UNIT_H)
    c.box("nwell", 0, 4.2, UNIT_W, 18.4)
    c.box("psd", 0.72, 8.1, 13.86, 18.0)

    # substrate rail, vss
    c.box("activ", 0.8, 0.4, 15.2, 0.8)
    c.box("psd", 0.7, 0.3, 15.3, 0.9)
    c.contacts(0.8, 15.2, 0.6, pitch=0.5)
    c.box("metal1", 0, 0.42, UNIT_W, 0.78)

    # well rail, vdd
    c.box("activ", 0.8, 7.2, 15.2, 7.6)
    c.contacts(0.8, 15.2, 7.4, pitch=0.5)
    c.box("metal1", 0, 7.22, UNIT_W, 7.58)

    # Both source pair gates are joined and contacted between the pairs, as
    # far as the unit allows from the gate drivers below and above it.
    c.box("poly", 4.8, 12.68, 7.2, 13.42)
    c.contacts(5.0, 7.0, 13.05)
    c.box("metal1", 5.0, 12.9, 7.0, 13.2)
    c.via(1, 6.0, 13.05, lower=(0.39, 0.29))
    c.box("metal2", 5.85, TRACK_Y["vbp"] - 0.25, 6.15, 13.245)

    # source to the well rail, series node, cascode node over the upper pair
    c.box("metal1", 0.97, 7.58, 1.13, 8.5)
    c.box("metal1", 11.35, 12.5, 11.51, 13.6)
    c.box("metal1", 0.97, 17.6, 1.13, 18.55)
    c.box("metal1", 0.97, 18.25, 12.23, 18.55)
    c.box("metal1", 12.07, 17.4, 12.23, 18.55)

    # cascode gate, contact above the device
    c.box("poly", 12.34, 17.5, 13.34, 18.15)
    c.box("cont", 12.76, 17.9, 12.92, 18.06)
    c.box("metal1", 12.695, 17.825, 12.985, 18.135)
    c.via(1, 12.84, 17.98)

    # The pair gates couple through the poly layer to the gate drivers below
    # them and to those of the unit above, so a vdd poly strip lies in each gap.
    c.box("poly", 0.9, 6.8, 15.1, 7.1)
    for x in (1.6, 5.0, 8.6, 14.0):
        c.box("cont", x - 0.08, 6.87, x + 0.08, 7.03)
        c.box("metal1", x - 0.15, 6.82, x + 0.15, 7.22)
    c.box("poly", 0.35, 18.4, 15.1, 18.7)
    c.box("cont", 0.42, 18.47, 0.58, 18.63)
    c.via(1, 0.5, 18.55, lower=(0.39, 0.29))
    c.box("metal2", 0.305, 18.4, 4.15, 18.7)

    # vdd stub from the well rail to the vdd tracks and the upper poly strip
    c.box("metal2", 3.85, 7.255, 4.15, 18.745)
    c.via(1, 4.0, 7.4)
    c.via(2, 4.0, TRACK_Y["vdd_low"], rows=2)
    c.via(2, 4.0, 16.0, rows=2)

    # vss stacks from the substrate rail to the vss track, joined in metal2
    # to shield the gate drivers above from the source pair gates below
    for x in (0.8, 15.2):
        c.stack(1, 3, x, 0.6)
    c.box("metal2", 0.8, 0.45, 15.2, 0.75)


def draw_unit(layout):
    cell = layout.create_cell("okaref_unit")
    c = Canvas(layout, cell)
    source_stack(layout, c)

    # select logic and switches
    nmos_short = device(layout, "nmosHV", "0.3u", "0.45u")
    nmos_long = device(layout, "nmosHV", "0.3u", "3u")
    nmos_switch = device(layout, "nmosHV", "0.5u", "0.45u")
    pmos_inverter = device(layout, "pmosHV", "0.6u", "0.45u")
    pmos_driver = device(layout, "pmosHV", "1u", "0.45u")
    pmos_switch = device(layout, "pmosHV", "0.3u", "0.45u")
    c.place(nmos_long, 2.0, 2.2)        # XMN6
    c.place(pmos_driver, 2.0, 5.4)      # XMP6
    c.place(nmos_short, 6.0, 2.2)       # XMN4
    c.place(pmos_inverter, 6.0, 5.4)    # XMP4
    c.place(nmos_long, 7.5, 2.2)        # XMN5
    c.place(pmos_driver, 10.05, 5.4)    # XMP5
    c.place(nmos_switch, 11.78, 2.0)    # XMN7
    c.place(pmos_switch, 11.78, 5.4)    # XMP7
    c.place(nmos_switch, 13.38, 2.0)    # XMN8
    c.place(pmos_switch, 13.38, 5.4)    # XMP8

    # The small PMOS devices sit closer than the pSD spacing, so one pSD covers the row.
    c.box("psd", 1.8, 5.0, 14.7, 6.8)

    # sources to the rails
    c.box("metal1", 5.45, 0.78, 5.61, 2.2)
    c.box("metal1", 2.9, 6.4, 3.06, 7.22)
    c.box("metal1", 6.07, 0.78, 6.23, 2.2)
    c.box("metal1", 6.07, 6.0, 6.23, 7.22)
    c.box("metal1", 7.57, 0.78, 7.73, 2.2)
    c.box("metal1", 10.12, 6.4, 10.28, 7.22)

    # inverter and driver gates, joined through the channel
    for left, contact in ((2.34, 2.72), (6.34, 6.42), (10.39, 10.37)):
        c.box("poly", left, 2.6, left + 0.45, 5.3)
        c.box("poly", contact - 0.07, 2.95, contact + 0.23, 3.25)
        c.box("cont", contact, 3.02, contact + CONT, 3.18)

    # vdd shield between the gate drivers and the source pair gates, and
    # between the drain stub and the lower pair. It reaches up to 8.95 um
    # because the top output tracks pass over the edge of the lower pair's
    # gate (vbp) there, and it keeps 0.24 um from the drain stub as a wide line.
    c.box("metal2", 0.9, 7.3, 13.14, 8.95)
    c.box("metal2", 12.6, 7.3, 12.95, 9.85)

    # sel, to both gates
    c.box("metal1", 2.645, 2.945, 6.655, 3.255)
    c.via(1, 4.5, 3.1)
    c.box("metal2", 0.805, 2.905, 4.695, 3.295)

    # selb
    c.box("metal1", 6.9, 2.2, 7.06, 6.0)
    c.box("metal1", 6.9, 2.945, 10.605, 3.255)

    # gaten, from the left driver to both switch gates
    c.box("metal1", 2.07, 1.425, 2.23, 6.4)
    c.box("metal1", 2.005, 1.425, 2.295, 1.735)
    c.via(1, 2.15, 1.58)
    c.via(1, 2.15, 6.08)
    c.box("metal2", 1.955, 1.385, 14.14, 1.775)
    c.box("metal2", 1.955, 5.885, 12.295, 6.275)
    c.box("poly", 13.72, 1.43, 14.17, 1.9)
    c.box("cont", 13.865, 1.5, 14.025, 1.66)
    c.box("metal1", 13.8, 1.425, 14.09, 1.735)
    c.via(1, 13.945, 1.58)
    c.box("poly", 12.12, 5.8, 12.57, 6.23)
    c.box("poly", 11.95, 5.93, 12.25, 6.23)
    c.box("cont", 12.02, 6.0, 12.18, 6.16)
    c.box("metal1", 11.955, 5.92, 12.245, 6.24)
    c.via(1, 12.1, 6.08, lower=(0.29, 0.32))

    # gatep, from the right driver to both switch gates
    c.box("metal1", 10.95, 1.48, 11.11, 6.4)
    c.box("metal1", 10.95, 1.48, 12.495, 1.68)
    c.box("poly", 12.12, 1.43, 12.57, 1.9)
    c.box("cont", 12.265, 1.5, 12.425, 1.66)
    c.box("metal1", 10.885, 3.545, 11.175, 3.855)
    c.via(1, 11.03, 3.7)
    c.box("metal2", 10.835, 3.505, 14.14, 3.895)
    c.box("poly", 13.72, 3.55, 14.17, 5.3)
    c.box("cont", 13.865, 3.62, 14.025, 3.78)
    c.box("metal1", 13.8, 3.54, 14.09, 3.86)
    c.via(1, 13.945, 3.7, lower=(0.29, 0.32))

    # drain, switches to the cascode
    c.box("metal1", 11.85, 2.0, 12.01, 5.7)
    c.box("metal1", 13.45, 2.0, 13.61, 5.7)
    c.via(1, 11.93, 4.4)
    c.via(1, 13.53, 4.4)
    c.box("metal2", 11.735, 4.205, 13.725, 4.595)
    c.box("metal2", 13.38, 4.205, 13.68, 9.795)
    c.via(1, 13.53, 9.6)

    # outputs
    c.box("metal1", 12.68, 2.0, 12.84, 5.7)
    c.box("metal1", 14.28, 2.0, 14.44, 5.7)
    # The stubs up to the tracks are drawn with the array, so that each ends
    # at its own track and passes under as few other outputs as it can.
    c.via(1, STUB_X["outp"], STUB_BASE["outp"])
    c.via(1, STUB_X["outn"], STUB_BASE["outn"])

    # The cascode drain runs in metal1 under the bias tracks, so a vdd strip
    # of metal2 covers it from the end of the drain stub up.
    c.box("metal2", 13.3, 10.01, 13.76, 17.45)
    c.via(2, 13.53, TRACK_Y["vdd"])
    return cell


def draw_dummy(layout):
    """Source pair and cascode with every terminal on vdd."""
    cell = layout.create_cell("okaref_dummy")
    c = Canvas(layout, cell)
    source_stack(layout, c)
    for x, y in ((11.43, 13.05), (12.15, 15.2), (13.53, 15.2)):
        c.via(1, x, y)
        c.via(2, x, y)
    c.via(2, 6.0, 12.2)
    c.box("metal2", 12.645, 16.6, 13.035, 18.175)
    c.via(2, 12.84, 16.8)
    return cell


# ----------------------------------------------------------------------------
# Placement map
# ----------------------------------------------------------------------------

# One letter a unit, top row first: upper groups A B C D E (hi0 .. hi4), lower
# groups a b c d e (lo0 .. lo4), x a dummy. The ring of dummies is added around
# this map, so 38 dummy stacks are drawn, 36 in the ring and 2 inside. Every
# group of two or more is symmetric about the array's centre, so a linear
# gradient cancels in it, and the two single units sit half a pitch either side
# of the centre along both axes. Each lower group of 8 is the transpose of the
# upper one. The mean square distance from the centre, in unit pitches squared,
# is 5.41 along each axis for the whole array and 5.25 for both groups of 16.
# hi3 has 6.25 along x and 4.25 along y, and lo3 the reverse. The script
# prints every group's figures.
PLACEMENT = [
    "cdeEEedc",
    "DCEeeECD",
    "eEbDDBEe",
    "EedxAdeE",
    "EedaxdeE",
    "eEBDDbEe",
    "DCEeeECD",
    "cdeEEedc",
]


def unit_map():
    """{(column, row): (select net, output pair, instance)} of the inner array, row 0 at the bottom."""
    counts = {}
    units = {}
    for row, text in enumerate(reversed(PLACEMENT)):
        for column, letter in enumerate(text):
            if letter == "x":
                continue
            half = "hi" if letter.isupper() else "lo"
            bit = "abcde".index(letter.lower())
            index = counts.get(letter, 0)
            counts[letter] = index + 1
            pair = ("outp", "outn") if half == "hi" else ("botp", "botn")
            units[(column, row)] = (f"{half}{bit}", pair, f"x{half}{bit}_{index}")
    return units


def mean_square_distances():
    """{group: (x, y)} in unit pitches squared from the array's centre, "array" for all units."""
    centre = (len(PLACEMENT[0]) - 1) / 2, (len(PLACEMENT) - 1) / 2
    points = {"array": []}
    for (column, row), (select, _, _) in unit_map().items():
        offset = (column - centre[0], row - centre[1])
        points.setdefault(select, []).append(offset)
        points["array"].append(offset)
    return {name: tuple(sum(point[axis] ** 2 for point in group) / len(group) for axis in (0, 1))
            for name, group in points.items()}


def placement_report():
    for name, (along_x, along_y) in sorted(mean_square_distances().items()):
        print(f"msd_{name}_x = {along_x:.4g}")
        print(f"msd_{name}_y = {along_y:.4g}")


# ----------------------------------------------------------------------------
# Array, tracks and straps
# ----------------------------------------------------------------------------

COLUMNS = ROWS = 10
ARRAY_W = COLUMNS * UNIT_W
ARRAY_H = ROWS * UNIT_H
LEFT_STRAPS = SEL
RIGHT_STRAPS = OUTPUTS
BIAS_STRAPS = ["vbp", "vbc"]
STRAP_W = 0.5
OUTPUT_STRAP_W = 0.3

# The bias straps run on metal5 between vdd guards, over a vdd plane of
# metal4 that shields them from the select tracks passing under it.
SHIELD_X = (-5.1, -0.1)
GUARD_X = (-0.5, -3.5)
HOLE = 0.3


def left_strap_x(name):
    return -6.0 - LEFT_STRAPS.index(name)


def right_strap_x(name):
    return ARRAY_W + 1.0 + RIGHT_STRAPS.index(name)


def bias_strap_x(name):
    return -1.5 - BIAS_STRAPS.index(name)


def via_rows(width, most=3):
    """Rows of a via3 array at 0.48 um pitch whose pads fit inside a track."""
    return max(1, min(most, int((width - 0.39) / 0.48 + 1e-6) + 1))


def track_span(name):
    """x of both ends of a track in a row of units."""
    if name in LEFT_STRAPS:
        return left_strap_x(name) - 0.45, ARRAY_W
    if name in RIGHT_STRAPS:
        return 0, right_strap_x(name) + 0.45
    if name in BIAS_STRAPS:
        return bias_strap_x(name) - 0.45, ARRAY_W - UNIT_W + 1.0
    if name in SHIELDS:
        return SHIELD_X[0] + 0.1, right_strap_x(RIGHT_STRAPS[-1]) + 0.75
    return SHIELD_X[0] + 0.1, ARRAY_W


def draw_array(layout, top):
    c = Canvas(layout, top)
    unit, dummy = draw_unit(layout), draw_dummy(layout)
    units = unit_map()
    placed = {}
    for column in range(COLUMNS):
        for row in range(ROWS):
            x, y = column * UNIT_W, row * UNIT_H
            inner = (column - 1, row - 1)
            if inner in units:
                select, pair, name = units[inner]
                c.place(unit, x, y)
                for port, net in (("sel", select), ("outp", pair[0]), ("outn", pair[1])):
                    stub_x, base, track = x + STUB_X[port], y + STUB_BASE[port], y + TRACK_Y[net]
                    c.box("metal2", stub_x - 0.15, min(base, track - 0.21), stub_x + 0.15, max(base, track + 0.21))
                    c.via(2, stub_x, track, lower=STUB_PAD, upper=TRACK_PAD)
                c.via(2, x + STUB_X["vbp"], y + TRACK_Y["vbp"])
                c.via(2, x + STUB_X["vbc"], y + TRACK_Y["vbc"])
                placed[name] = (x, y)
            else:
                c.place(dummy, x, y)

    # tracks, full in the rows of units, supplies alone in the ring rows
    holes = db.Region()
    for row in range(ROWS):
        y = row * UNIT_H
        for name, centre, width in TRACKS:
            if name not in SUPPLY_TRACKS and not 0 < row < ROWS - 1:
                continue
            left, right = track_span(name)
            c.box("metal3", left, y + centre - width / 2, right, y + centre + width / 2)
            if name in LEFT_STRAPS:
                c.via(3, left_strap_x(name), y + centre, lower=TRACK_PAD)
            elif name in RIGHT_STRAPS:
                c.via(3, right_strap_x(name), y + centre, lower=TRACK_PAD, upper=(OUTPUT_STRAP_W, 0.39))
            elif name in BIAS_STRAPS:
                x = bias_strap_x(name)
                c.stack(3, 5, x, y + centre)
                reach = 0.195 + HOLE
                holes.insert(db.DBox(x - reach, y + centre - reach, x + reach, y + centre + reach).to_itype(layout.dbu))
            elif name in ("vdd_low", "vdd") and 0 < row < ROWS - 1:
                c.via(3, SHIELD_X[0] + 0.8, y + centre, columns=2, rows=via_rows(width), pitch=0.48)

    # select straps at the left, output straps at the right
    for name in LEFT_STRAPS:
        x = left_strap_x(name)
        c.box("metal4", x - STRAP_W / 2, UNIT_H - 0.5, x + STRAP_W / 2, ARRAY_H - UNIT_H + 0.5)
        c.label("metal4", name, x, UNIT_H)
    for name in RIGHT_STRAPS:
        x = right_strap_x(name)
        c.box("metal4", x - OUTPUT_STRAP_W / 2, NET_Y + 1.0, x + OUTPUT_STRAP_W / 2, ARRAY_H - UNIT_H + 0.5)

    # bias straps over their vdd plane
    plane = db.Region(db.DBox(SHIELD_X[0], UNIT_H - 1.0, SHIELD_X[1], ARRAY_H - UNIT_H + 1.0).to_itype(layout.dbu))
    c.region("metal4", plane - holes)
    for name in BIAS_STRAPS:
        x = bias_strap_x(name)
        c.box("metal5", x - STRAP_W / 2, UNIT_H - 0.5, x + STRAP_W / 2, ARRAY_H - UNIT_H + 0.5)
        c.label("metal5", name, x, UNIT_H)
    for x in GUARD_X:
        c.box("metal5", x - STRAP_W / 2, UNIT_H - 0.5, x + STRAP_W / 2, ARRAY_H - UNIT_H + 0.5)
        for row in range(1, ROWS - 1):
            c.via(4, x, row * UNIT_H + TRACK_Y["vdd"], rows=3)

    # supply straps over every column
    for column in range(COLUMNS):
        x = column * UNIT_W
        c.box("metal4", x + 2.5, 0, x + 5.5, ARRAY_H)
        c.box("metal4", x + 8.5, 0, x + 10.0, ARRAY_H)
        for row in range(ROWS):
            y = row * UNIT_H
            c.via(3, x + 4.0, y + TRACK_Y["vdd"], columns=5, rows=6, pitch=0.48)
            c.via(3, x + 4.0, y + TRACK_Y["vdd_low"], columns=5, rows=via_rows(TRACK_W["vdd_low"], 4), pitch=0.48)
            c.via(3, x + 9.25, y + TRACK_Y["vss"], columns=3)
            if 0 < row < ROWS - 1:
                for name in SHIELDS:
                    c.via(3, x + 9.25, y + TRACK_Y[name], columns=3, lower=(1.13, SIGNAL_W))
    c.label("metal4", "vdd", 4.0, 1.0)
    c.label("metal4", "vss", 9.25, 1.0)
    return placed


def draw_strap_shields(layout, top):
    """vss lines of metal4 on both sides of every output strap, tied to the shield tracks."""
    c = Canvas(layout, top)
    dbu = layout.dbu
    metal4 = layout.layer(*LAYERS["metal4"])
    bottom = TRACK_Y["vss"] - 0.375
    upper = ARRAY_H - UNIT_H + 0.5
    lines = [right_strap_x(name) - 0.5 for name in RIGHT_STRAPS] + [right_strap_x(RIGHT_STRAPS[-1]) + 0.5]
    area = db.DBox(lines[0] - 1.0, bottom - 1.0, lines[-1] + 1.0, upper + 1.0).to_itype(dbu)
    others = db.Region(top.begin_shapes_rec_touching(metal4, area)).merged()

    # The feeds land on the straps with via4 pads wider than a strap, so each
    # line is cut over the whole of its width where a pad comes too close.
    ties = [row * UNIT_H + TRACK_Y[name] for row in range(1, ROWS - 1) for name in SHIELDS]
    ties.append(TRACK_Y["vss"])
    for x in lines:
        line = db.Region(db.DBox(x - SIGNAL_W / 2, bottom, x + SIGNAL_W / 2, upper).to_itype(dbu))
        cuts = db.Region()
        for blocker in (others.sized(int(round(0.22 / dbu))) & line).each():
            box = blocker.bbox()
            cuts.insert(db.Box(line.bbox().left, box.bottom, line.bbox().right, box.top))
        for piece in (line - cuts).each():
            box = piece.bbox().to_dtype(dbu)
            landed = [y for y in ties if box.bottom + 0.2 <= y <= box.top - 0.2]
            if not landed:
                continue
            c.box("metal4", box.left, box.bottom, box.right, box.top)
            for y in landed:
                c.via(3, x, y, lower=(0.39, SIGNAL_W), upper=(SIGNAL_W, 0.39))


# ----------------------------------------------------------------------------
# Resistor networks
# ----------------------------------------------------------------------------

# Ten columns of segments, a dummy at each end of every row, then tile L
# (columns 1 to 4) and tile R (columns 5 to 8). Each tile of a row is one group
# of four parallel segments. Above the middle, p takes tile L and n tile R;
# below it they swap, so RL in row 17 sits at the centroid of its RM. Rows 0,
# 16 and 34 are dummy rows, and the dummy tile under each RL carries its return.
NET_PITCH_X = 5.0
NET_PITCH_Y = 6.2
NET_COLUMNS = 10
NET_ROWS = 35
NET_X = ARRAY_W + 12.0
NET_Y = (ARRAY_H - NET_ROWS * NET_PITCH_Y) / 2
DUMMY_ROWS = (0, 16, 34)
LOWER_TOP = 15
PORT_ROW = 16
RL_ROW = 17
UPPER_TOP = 33
BAR_LOW = (-0.43, -0.13)     # contact bars of the rppd PCell, from its origin
BAR_HIGH = (4.68, 4.98)
BAR_INSET = 0.02
LANDING = (4.68, 5.55)       # metal1 over the top bars of a half, 0.22 um below the dummy bars above

# upper and lower tile of each network
HALVES = {"p": ("L", "R"), "n": ("R", "L")}

# Both long links run on metal2 and metal3 with the same landings. The p link
# goes round the n link (outer lane left of column 0, rows 14 and 34), so the
# two never cross. A long link lies in RM alone and is matched when RL's own
# link and return carry a 31st of it. The returns cannot be made much lower
# than 0.2 Ohm, so the lanes are narrowed to about 6.5 Ohm, p's wider than n's
# to make up its extra length.
LINK_METALS = ("metal2", "metal3")
LINK_W = {"p": 1.22, "n": 1.06}
OUTER_X = -3.0               # lane centres from the origin of column 0
INNER_X = 2.0
LANE_Y = 2.3                 # lane centre above a row's origin
LANDING_VIA = (7, 2)         # columns and rows of each via array, one array a column

# The p return is lifted from its dummy tile to metal2 and metal3 and runs
# over the n return, which stays on metal1. Both end at the right edge.
RETURN_TOP = 2.7             # top of the p return's band above the RL row's origin
RETURN_GAP = 0.62            # wide metal2 and metal3 spacing (M2.f) to the landing plates below
PORT_VIA = (39, 12)
PORT_VIA_PITCH = 0.48
EDGE_GAP = 0.22              # n return to the bars of the dummy above it, in column 9


def segment_origin(column, row):
    return NET_X + 0.2 + column * NET_PITCH_X, NET_Y + 0.61 + row * NET_PITCH_Y


def row_y(row):
    return segment_origin(0, row)[1]


def column_x(column):
    return segment_origin(column, 0)[0]


def edge_x():
    return column_x(NET_COLUMNS - 1) + 4.45


def tile_columns(tile):
    return range(1, 5) if tile == "L" else range(5, 9)


def tile_span(tile):
    columns = tile_columns(tile)
    return column_x(columns[0]) + BAR_INSET, column_x(columns[-1]) + 4.0 - BAR_INSET


def tile_centres(tile):
    return [column_x(column) + 2.0 for column in tile_columns(tile)]


def is_dummy(column, row):
    return column in (0, NET_COLUMNS - 1) or row in DUMMY_ROWS


def group_tiles(network):
    """{row: tile} of the 32 groups of a network, RL in RL_ROW."""
    upper, lower = HALVES[network]
    groups = {row: lower for row in range(1, LOWER_TOP + 1)}
    groups.update({row: upper for row in range(RL_ROW, UPPER_TOP + 1)})
    return groups


def dummy_nets():
    """{(column, row): net} of every dummy segment, both ends on that net."""
    nets = {}
    for row in range(NET_ROWS):
        for column in range(NET_COLUMNS):
            if not is_dummy(column, row):
                continue
            nets[(column, row)] = "vss"
            if row == PORT_ROW and column in tile_columns(HALVES["p"][0]):
                nets[(column, row)] = "agndp"
            elif row == PORT_ROW and (column in tile_columns(HALVES["n"][0]) or column == NET_COLUMNS - 1):
                nets[(column, row)] = "agndn"
    return nets


def lane_paths():
    """Centre lines of both long links, (x, y) corner points from the upper landing's plate to the lower one's."""
    x0 = column_x(0)
    left_l, left_r = tile_span("L")[0], tile_span("R")[0]
    return {
        "p": [(left_l, row_y(NET_ROWS - 1) + LANE_Y), (x0 + OUTER_X, row_y(NET_ROWS - 1) + LANE_Y),
              (x0 + OUTER_X, row_y(LOWER_TOP - 1) + LANE_Y), (left_r, row_y(LOWER_TOP - 1) + LANE_Y)],
        "n": [(left_r, row_y(UPPER_TOP) + LANE_Y), (x0 + INNER_X, row_y(UPPER_TOP) + LANE_Y),
              (x0 + INNER_X, row_y(LOWER_TOP) + LANE_Y), (left_l, row_y(LOWER_TOP) + LANE_Y)],
    }


def link_plates(network):
    """(tile, bottom, top) of the metal2/3 plates over the upper and the lower landing."""
    upper, lower = HALVES[network]
    half = LINK_W[network] / 2
    top_landing = row_y(UPPER_TOP) + LANDING[1]
    low_landing = row_y(LOWER_TOP) + LANDING[1]
    if network == "p":
        return ((upper, row_y(UPPER_TOP) + LANDING[0], row_y(NET_ROWS - 1) + LANE_Y + half),
                (lower, row_y(LOWER_TOP - 1) + LANE_Y - half, low_landing))
    return ((upper, row_y(UPPER_TOP) + LANE_Y - half, top_landing),
            (lower, row_y(LOWER_TOP) + LANE_Y - half, low_landing))


def return_band(network):
    """(x1, y1, x2, y2) of the return from the dummy tile under RL to the right edge.

    The n return is this tall over its tile only. Beyond the tile it is cut
    down by EDGE_GAP below the column 9 dummy of the RL row.
    """
    tile = HALVES[network][0]
    if network == "p":
        bottom = row_y(LOWER_TOP) + LANDING[1] + RETURN_GAP
        return tile_span(tile)[0], bottom, edge_x(), row_y(RL_ROW) + RETURN_TOP
    return tile_span(tile)[0], row_y(PORT_ROW) + BAR_LOW[0], edge_x(), row_y(RL_ROW) + BAR_LOW[1]


def draw_networks(layout, top):
    c = Canvas(layout, top)
    segment = device(layout, "rppd", "4u", "4.55u")
    for row in range(NET_ROWS):
        for column in range(NET_COLUMNS):
            c.place(segment, *segment_origin(column, row))

    # dummies, each shorted by a strip at its side; the port tiles are plates
    for row in range(NET_ROWS):
        for column in range(NET_COLUMNS):
            if not is_dummy(column, row) or (row == PORT_ROW and 0 < column < NET_COLUMNS - 1):
                continue
            x, y = segment_origin(column, row)
            if column == 0:
                c.box("metal1", x - 0.45, y + BAR_LOW[0], x - 0.15, y + BAR_HIGH[1])
                c.box("metal1", x - 0.45, y + BAR_LOW[0], x + 0.5, y + BAR_LOW[1])
                c.box("metal1", x - 0.45, y + BAR_HIGH[0], x + 0.5, y + BAR_HIGH[1])
            else:
                c.box("metal1", x + 4.15, y + BAR_LOW[0], x + 4.45, y + BAR_HIGH[1])
                c.box("metal1", x + 3.5, y + BAR_LOW[0], x + 4.45, y + BAR_LOW[1])
                c.box("metal1", x + 3.5, y + BAR_HIGH[0], x + 4.45, y + BAR_HIGH[1])

    # Every dummy outside the port tiles is tied to vss, so that no net of the
    # extracted netlist floats. The right strip stops short of the n return.
    left_x, right_x = column_x(0), column_x(NET_COLUMNS - 1)
    bottom_y, top_y = row_y(0), row_y(NET_ROWS - 1)
    c.box("metal1", left_x - 0.45, bottom_y + BAR_LOW[0], left_x - 0.15, top_y + BAR_HIGH[1])
    c.box("metal1", right_x + 4.15, bottom_y + BAR_LOW[0], right_x + 4.45, row_y(LOWER_TOP) + BAR_HIGH[1])
    c.box("metal1", right_x + 4.15, row_y(RL_ROW) + BAR_LOW[0], right_x + 4.45, top_y + BAR_HIGH[1])
    c.box("metal1", left_x - 0.45, bottom_y + BAR_LOW[0], right_x + 4.45, bottom_y + BAR_LOW[1])
    c.box("metal1", left_x - 0.45, top_y + BAR_HIGH[0], right_x + 4.45, top_y + BAR_HIGH[1])
    vss_w = dict((name, width) for name, _, width in TRACKS)["vss"]
    c.stack(1, 3, left_x - 0.3, TRACK_Y["vss"], lower=(0.3, 0.39))
    c.box("metal3", ARRAY_W, TRACK_Y["vss"] - vss_w / 2, left_x - 0.1, TRACK_Y["vss"] + vss_w / 2)

    # links between groups: a strap from the bars of one row to the bars of the next
    for tile in ("L", "R"):
        left, right = tile_span(tile)
        for row in list(range(1, LOWER_TOP)) + list(range(RL_ROW, UPPER_TOP)):
            y = row_y(row)
            c.box("metal1", left, y + BAR_HIGH[0], right, y + NET_PITCH_Y + BAR_LOW[1])
        for row in (LOWER_TOP, UPPER_TOP):
            c.box("metal1", left, row_y(row) + LANDING[0], right, row_y(row) + LANDING[1])
        y = row_y(1)
        c.box("metal1", left, y - 0.70, right, y + BAR_LOW[1])

        # port tile: one metal1 plate from its bottom bars to the bottom bars of RL
        c.box("metal1", left, row_y(PORT_ROW) + BAR_LOW[0], right, row_y(RL_ROW) + BAR_LOW[1])

    # long links
    for network, path in lane_paths().items():
        half = LINK_W[network] / 2
        for tile, low, high in link_plates(network):
            span = tile_span(tile)
            for metal in LINK_METALS:
                c.box(metal, span[0], low, span[1], high)
        for (x1, y1), (x2, y2) in zip(path, path[1:]):
            for metal in LINK_METALS:
                c.box(metal, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)
        for row, tile in ((UPPER_TOP, HALVES[network][0]), (LOWER_TOP, HALVES[network][1])):
            for x in tile_centres(tile):
                c.stack(1, 3, x, row_y(row) + sum(LANDING) / 2, *LANDING_VIA, pitch=0.48)

    # returns: p lifted to metal2 and metal3 over its whole port tile, n on
    # metal1, narrowed in column 9 to clear the dummy bars above it
    x1, y1, x2, y2 = return_band("p")
    for metal in LINK_METALS:
        c.box(metal, x1, y1, x2, y2)
    left, right = tile_span("L")
    c.stack(1, 3, (left + right) / 2, (y1 + row_y(RL_ROW) + BAR_LOW[1]) / 2, *PORT_VIA, pitch=PORT_VIA_PITCH)
    _, y1, x2, _ = return_band("n")
    c.box("metal1", tile_span("R")[1], y1, x2, row_y(RL_ROW) + BAR_LOW[0] - EDGE_GAP)

    # feeds from the array on metal5
    feeds = {"outn": ("L", row_y(1) - 0.415, None),
             "outp": ("R", row_y(1) - 0.415, row_y(0) + 2.3),
             "botp": ("L", row_y(RL_ROW) + 5.375, None),
             "botn": ("R", row_y(RL_ROW) + 5.375, row_y(RL_ROW + 1) + 2.3)}
    for name, (tile, land_y, run_y) in feeds.items():
        strap_x = right_strap_x(name)
        run_y = run_y or land_y
        c.via(4, strap_x, run_y, lower=(STRAP_W, 0.39))
        span = tile_span(tile)
        turn_x = tile_centres(tile)[0]
        c.box("metal5", strap_x - 0.2, run_y - 0.3, turn_x + 0.3, run_y + 0.3)
        c.box("metal5", turn_x - 0.3, min(run_y, land_y) - 0.3, turn_x + 0.3, max(run_y, land_y) + 0.3)
        c.box("metal5", turn_x - 0.3, land_y - 0.3, span[1], land_y + 0.3)
        for x in tile_centres(tile):
            c.stack(1, 5, x, land_y, columns=3)

    # ports: outputs on the networks, returns at the right edge
    for name, tile in (("outp", "R"), ("outn", "L")):
        c.label("metal1", name, tile_centres(tile)[0], row_y(1) + BAR_LOW[0] - 0.1)
    for name, network, metal in (("agndp", "p", "metal3"), ("agndn", "n", "metal1")):
        _, y1, x2, _ = return_band(network)
        c.label(metal, name, x2 - 0.2, y1 + 1.0)


# ----------------------------------------------------------------------------
# Resistance of the drawn links, returns and lines
# ----------------------------------------------------------------------------

PAIR_SHEET = 1 / (1 / SHEET["metal2"] + 1 / SHEET["metal3"])


def collected_ohm(sheet, height, distances):
    """Mean drop of equal currents fed into a strip at the given distances from its end, per ampere in all.

    The segments of a group are in parallel, so the group sees the mean of
    their drops to the collection point.
    """
    if not distances or height <= 0 or min(distances) < 0:
        raise ValueError("a strip needs a height and at least one feed at a distance of zero or more")
    count = len(distances)
    order = sorted(distances)
    drop = 0.0
    total = 0.0
    for k, distance in enumerate(order):
        previous = order[k - 1] if k else 0.0
        # current through the piece from the previous feed to this one
        drop += sheet * (distance - previous) / height * (count - k) / count
        total += drop
    return total / count


def via_ohm(levels, cuts):
    return levels * VIA_OHM / cuts


def link_ohm(row):
    """The link from the bars at the top of one row to the bars at the bottom of the next."""
    length = row_y(row + 1) + sum(BAR_LOW) / 2 - row_y(row) - sum(BAR_HIGH) / 2
    return SHEET["metal1"] * length / (4.0 - 2 * BAR_INSET) / 4


def path_squares(path, width):
    return sum(abs(x2 - x1) + abs(y2 - y1) for (x1, y1), (x2, y2) in zip(path, path[1:])) / width


def long_link_ohm(network):
    """From the upper landing to the lower one: via arrays, both plates and the lanes."""
    path = lane_paths()[network]
    landing_cuts = LANDING_VIA[0] * LANDING_VIA[1] * 4
    total = 2 * via_ohm(2, landing_cuts)
    for tile, low, high in link_plates(network):
        edge = tile_span(tile)[0]
        total += collected_ohm(PAIR_SHEET, high - low, [x - edge for x in tile_centres(tile)])
    return total + PAIR_SHEET * path_squares(path, LINK_W[network])


def return_ohm(network):
    """From the port tile under RL to its pin at the right edge."""
    tile = HALVES[network][0]
    left, right = tile_span(tile)
    feeds = [right - x for x in tile_centres(tile)]
    x1, y1, x2, y2 = return_band(network)
    if network == "p":
        plate = (row_y(RL_ROW) + BAR_LOW[1]) - (row_y(PORT_ROW) + BAR_LOW[0])
        lift = SHEET["metal1"] * plate / 3 / (right - left) + via_ohm(2, PORT_VIA[0] * PORT_VIA[1])
        band = collected_ohm(PAIR_SHEET, y2 - y1, feeds) + PAIR_SHEET * (x2 - right) / (y2 - y1)
        return lift + band
    narrow = row_y(RL_ROW) + BAR_LOW[0] - EDGE_GAP - y1
    return (collected_ohm(SHEET["metal1"], y2 - y1, feeds)
            + SHEET["metal1"] * (x2 - right) / narrow)


def line_ohm(metal, length, width):
    return SHEET[metal] * length / width


def network_figures(network):
    """Both sides of a network. RM carries the 29 links between its own groups,
    the upper half of the link that botp or botn lands on, and the long link;
    RL carries the lower half of that link, its own link and the return."""
    link = link_ohm(RL_ROW + 1)
    rm_links = (UPPER_TOP - RL_ROW - 1 + LOWER_TOP - 1) * link + link / 2
    long_link = long_link_ohm(network)
    rl_link = link_ohm(PORT_ROW) + link / 2
    return_path = return_ohm(network)
    rm_side = rm_links + long_link
    rl_side = rl_link + return_path
    return {
        f"rm_links_{network}_ohm": rm_links,
        f"long_link_{network}_ohm": long_link,
        f"rl_link_{network}_ohm": rl_link,
        f"return_{network}_ohm": return_path,
        f"remainder_{network}_ohm": remainder(rm_side, rl_side),
    }


def remainder(rm_side, rl_side):
    """What the RL side carries beyond its share, rm_side / 31, of the RM side's wiring."""
    return rl_side - rm_side / 31


def report_figures():
    track = dict((name, width) for name, _, width in TRACKS)
    figures = {"rm_link_ohm": link_ohm(RL_ROW + 1)}
    figures.update(network_figures("p"))
    figures.update(network_figures("n"))
    figures.update({
        "network_dummies": len(dummy_nets()),
        "vdd_track_ohm": line_ohm("metal3", ARRAY_W, track["vdd"]),
        "vdd_strap_ohm": line_ohm("metal4", ARRAY_H, 3.0),
        "vbp_track_ohm": line_ohm("metal3", track_span("vbp")[1] - track_span("vbp")[0], track["vbp"]),
        "vbp_strap_ohm": line_ohm("metal5", ARRAY_H - 2 * UNIT_H + 1.0, STRAP_W),
    })
    return figures


def report():
    for name, value in report_figures().items():
        print(f"{name} = {value:.4g}")


NETWORK_NAMES = tuple(f"{part}_{network}_ohm" for network in "pn"
                      for part in ("rm_links", "long_link", "rl_link", "return", "remainder"))


def parse_report(text):
    """{name: value} of a printed report. A garbled, repeated or missing figure is an error."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        name, equals, value = line.partition(" = ")
        if not equals or not re.fullmatch(r"[a-z][a-z0-9_]*", name):
            raise ValueError(f"line {number} is not 'name = value': {line!r}")
        try:
            figure = float(value)
        except ValueError:
            raise ValueError(f"line {number} has no number: {line!r}") from None
        if not math.isfinite(figure):
            raise ValueError(f"line {number} is not finite: {line!r}")
        if name in figures:
            raise ValueError(f"line {number} repeats {name}")
        figures[name] = figure
    missing = [name for name in NETWORK_NAMES if name not in figures]
    if missing:
        raise ValueError(f"the report lacks {', '.join(missing)}")
    return figures


# ----------------------------------------------------------------------------
# Top cell
# ----------------------------------------------------------------------------


def load_klayout():
    global db
    import klayout.db
    import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev
    db = klayout.db


def build():
    load_klayout()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("okaref_core")
    placed = draw_array(layout, top)
    draw_networks(layout, top)

    # strap shields last, since they are cut around the feeds' via4 pads
    draw_strap_shields(layout, top)

    # probe on the drain of the one-unit group
    x, y = placed["xhi0_0"]
    Canvas(layout, top).label("metal2", "xhi0_0_drain", x + 13.53, y + 7.0)
    return layout, top


def main():
    output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/okaref_core.gds"
    layout, top = build()
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(output, options)
    report()
    placement_report()


if __name__ == "__main__":
    main()
