#!/usr/bin/env python3
"""Layout of the drawn core (tuned_buffer, cap_bank, env_detector) from the kit's device PCells."""
import argparse
import math
import os
import sys
import tempfile
from pathlib import Path

import gdstk

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
sys.path += [str(KIT / "libs.tech/klayout/python"),
             str(KIT / "libs.tech/klayout/python/pycell4klayout-api/source/python")]
import klayout.db as kdb  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

STDCELLS = KIT / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"

LAYER = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
         "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
         "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
         "topvia1": (125, 0), "topmetal1": (126, 0)}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1"]
CUTS = {"metal1": ("via1", 0.19), "metal2": ("via2", 0.19), "metal3": ("via3", 0.19),
        "metal4": ("via4", 0.19), "metal5": ("topvia1", 0.42)}
# smallest pad that encloses the cuts on either side and meets the least area
PAD = {"metal1": 0.31, "metal2": 0.38, "metal3": 0.38, "metal4": 0.38, "metal5": 0.38, "topmetal1": 1.64}
WIRE = 0.21     # vertical stubs and risers
TRACK = 0.29    # horizontal tracks and device straps


def snap(value):
    return round(value / 0.005) * 0.005


# kit devices

class Kit:
    """Device cells drawn by the kit's PCells, one at a time, and read back into gdstk."""

    def __init__(self, folder):
        self.folder, self.cells = Path(folder), {}

    def device(self, kind, **params):
        name = kind + "".join(f"_{key}{value}" for key, value in params.items()).replace(".", "p")
        if name not in self.cells:
            layout = kdb.Layout()
            layout.dbu = 0.001
            cell = layout.create_cell(kind, "SG13_dev", params)
            path = self.folder / f"{name}.gds"
            options = kdb.SaveLayoutOptions()
            options.write_context_info = False
            cell.write(str(path), options)
            read = gdstk.read_gds(str(path))
            top = read.top_level()[0]
            top.name = name
            self.cells[name] = top
        return self.cells[name]

    def stdcell(self, name):
        if name not in self.cells:
            self.cells[name] = next(cell for cell in gdstk.read_gds(str(STDCELLS)).cells if cell.name == name)
        return self.cells[name]


# drawing primitives

def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             *LAYER[layer]))


def square(cell, layer, x, y, size, height=None):
    box(cell, layer, x - size / 2, y - (height or size) / 2, x + size / 2, y + (height or size) / 2)


def label(cell, text, x, y, layer="metal1"):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LAYER[layer][0], texttype=25))


def stack(cell, x, y, low, high, pads=True):
    """Cuts from metal low up to metal high at (x, y), with a pad on every metal between
    (and on low and high too unless pads is false)."""
    first, last = METALS.index(low), METALS.index(high)
    for level in range(first, last + 1):
        metal = METALS[level]
        if pads or first < level < last:
            # TopVia1 needs 0.1 um of Metal5 around it
            size = 0.62 if metal == "metal5" and high == "topmetal1" else PAD[metal]
            square(cell, metal, x, y, size)
        if level < last:
            cut, size = CUTS[metal]
            square(cell, cut, x, y, size)


def vertical(cell, layer, x, y0, y1, width=WIRE):
    box(cell, layer, x - width / 2, y0, x + width / 2, y1)


def horizontal(cell, layer, y, x0, x1, width=TRACK):
    box(cell, layer, x0, y - width / 2, x1, y + width / 2)


class Mos:
    """A kit MOS with its Activ's lower left at (x, y). Stripe 0 is a source, then drain and source alternate."""

    def __init__(self, cell, kit, kind, x, y, w, l, ng=1):
        self.cell, self.l = cell, l
        cell.add(gdstk.Reference(kit.device(kind, w=f"{w}u", l=f"{l}u", ng=ng), (x, y)))
        pitch = l + 0.38
        self.y, self.top = y, y + w / ng
        self.stripes = [snap(x + 0.15 + k * pitch) for k in range(ng + 1)]
        self.gates = [snap(x + 0.34 + l / 2 + k * pitch) for k in range(ng)]
        self.sources, self.drains = self.stripes[0::2], self.stripes[1::2]

    def gate_bar(self, side=1, reach=()):
        """Poly bar with a contact on every finger, beyond the top (side 1) or bottom (side -1), under a Metal1
        bar that also spans the x positions in reach. Returns the bar's centre line."""
        edge = self.top if side > 0 else self.y
        half = max(self.l / 2, 0.15)
        poly_y = (edge + side * 0.18, edge + side * 0.54)
        box(self.cell, "poly", self.gates[0] - half, poly_y[0], self.gates[-1] + half, poly_y[1])
        centre = edge + side * 0.39
        for x in self.gates:
            square(self.cell, "cont", x, centre, 0.16)
        xs = [*self.gates, *reach]
        horizontal(self.cell, "metal1", centre, min(xs) - 0.155, max(xs) + 0.155, 0.31)
        return centre

    def strap(self, stripes, y):
        """Via1 on each stripe at height y, joined by a Metal2 strap."""
        for x in stripes:
            box(self.cell, "metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
            square(self.cell, "via1", x, y, 0.19)
        low, high = min(stripes) - 0.145, max(stripes) + 0.145
        if high - low < 0.5:
            low, high = (low + high) / 2 - 0.25, (low + high) / 2 + 0.25
        horizontal(self.cell, "metal2", y, low, high)

    def extend(self, stripes, y):
        """Metal1 stripes carried on to height y (a rail)."""
        for x in stripes:
            vertical(self.cell, "metal1", x, self.y if y < self.y else self.top, y, 0.16)


class Channel:
    """Horizontal Metal2 tracks, one for each net. Stubs reach a track from Metal1 or Metal3 and drop a via."""

    def __init__(self, cell, tracks):
        self.cell, self.tracks, self.span = cell, tracks, {}

    def tap(self, net, x, y, layer="metal3"):
        """A vertical stub from (x, y) to the net's track."""
        track = self.tracks[net]
        side = 1 if track > y else -1
        vertical(self.cell, layer, x, y - side * 0.145, track + side * 0.145)
        square(self.cell, "via1" if layer == "metal1" else "via2", x, track, 0.19)
        if layer == "metal3":
            square(self.cell, "via2", x, y, 0.19)
        self.reach(net, x)

    def drop(self, net, x, low="metal2", high="metal4"):
        """A via stack on the track, for a feeder on a higher metal."""
        stack(self.cell, x, self.tracks[net], low, high)
        self.reach(net, x)

    def reach(self, net, x):
        low, high = self.span.get(net, (x, x))
        self.span[net] = (min(low, x), max(high, x))

    def draw(self):
        for net, (low, high) in self.span.items():
            horizontal(self.cell, "metal2", self.tracks[net], low - 0.245, high + 0.245)


def resistor(cell, kit, x, y, l):
    """rppd, w=0.5u, lying along x from (x, y) with its body under y. Returns the centres of the two heads."""
    cell.add(gdstk.Reference(kit.device("rppd", w="0.5u", l=f"{l}u", b=0), (x, y), rotation=-math.pi / 2))
    return (snap(x - 0.28), snap(y - 0.25)), (snap(x + l + 0.28), snap(y - 0.25))


def mim(cell, kit, x, y, side):
    """cap_cmim with its MIM's lower left at (x, y)."""
    cell.add(gdstk.Reference(kit.device("cmim", w=f"{side}u", l=f"{side}u"), (x, y)))


def tap_strip(cell, kit, kind, x0, x1, y):
    """ptap1 (Activ 0.5 high) or ntap1 (1 um high, NBL.a) from x0 to x1, Activ bottom at y."""
    height = 0.5 if kind == "ptap1" else 1.0
    cell.add(gdstk.Reference(kit.device(kind, w=f"{round(x1 - x0, 3)}u", l=f"{height}u"), (x0, y)))


# capacitor bank

# Slices from left to right: dummy, then bits placed so that each bit's centroid is the
# array's centre, then dummy.
PATTERN = [None, 3, 2, 3, 1, 3, 2, 3, 0, 3, 2, 3, 1, 3, 2, 3, None]
PITCH = 7.0
UNIT = 5.1                     # MIM side of one slice
MIM_Y = 2.0                    # the MIM sits over its own switch
RAIL = 1.6                     # vss strap height, Metal1 and Metal2
CUTS_Y = [2.3 + 0.45 * k for k in range(6)]
# Metal2 tracks along the array, under the MIMs' bottom plates
TRACK_Y = {"g3": 6.1, "g2": 6.7, "g1": 7.3, "g0": 7.9, "m3": 8.5, "m2": 9.1, "m1": 9.7, "m0": 10.3, "vdd": 10.9}
LEFT_FEED = {f"m{bit}": -0.4 - 0.6 * pair for pair, bit in enumerate((3, 2, 1, 0))} | \
            {f"g{bit}": -2.8 - 0.6 * pair for pair, bit in enumerate((3, 2, 1, 0))}
RIGHT_FEED = {f"g{bit}": 120.5 + 0.6 * pair for pair, bit in enumerate((3, 2, 1, 0))} | {"vdd": 122.9}
PADDING = {2: (3.5, -3.25), 1: (4.5, -8.75), 0: (5.0, -15.0)}   # gate padding MIM side and centre height


def note(cell, position, bit, x, y):
    """The slice's place and bit on the text layer, for the series resistance estimate."""
    text = f"slice {position} dummy" if bit is None else f"slice {position} bit {bit}"
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=63, texttype=0))


def check_pattern(pattern):
    """Each bit has 2^bit slices and its centroid on the array's centre."""
    centre = (len(pattern) - 1) / 2
    for bit in range(4):
        places = [position for position, entry in enumerate(pattern) if entry == bit]
        assert len(places) == 2 ** bit, f"bit {bit} has {len(places)} slices, not {2 ** bit}"
        assert abs(sum(places) / len(places) - centre) < 1e-9, f"bit {bit} is centred on {sum(places) / len(places)}"
    assert pattern[0] is None and pattern[-1] is None, "the array ends in dummies"


def bank_slice(cell, kit, tracks, x, bit, name=None):
    """One slice at x: a 12 um switch under its MIM, the drain up to the bottom plate through via
    arrays, and the weak bias device from the drain to the bit's bias line."""
    switch = Mos(cell, kit, "nmos", x + 1.0, 2.0, 12, 0.13, 4)
    mim(cell, kit, x, MIM_Y, UNIT)
    bar = switch.gate_bar()

    # drain: widened stripes, Metal2 columns, then Metal3 and Metal4 plates up to the bottom plate
    for drain in switch.drains:
        box(cell, "metal1", drain - 0.105, 2.155, drain + 0.105, 4.845)
        vertical(cell, "metal2", drain, 2.155, 4.845, 0.29)
        for y in CUTS_Y:
            square(cell, "via1", drain, y, 0.19)
            square(cell, "via2", drain, y, 0.19)
    low, high = switch.drains[0] - 0.145, switch.drains[-1] + 0.145
    for metal in ("metal3", "metal4"):
        box(cell, metal, low, 2.155, high, 4.845)
    for column in (switch.drains[0], (switch.drains[0] + switch.drains[-1]) / 2, switch.drains[-1]):
        for y in CUTS_Y:
            square(cell, "via3", column, y, 0.19)
            square(cell, "via4", column, y, 0.19)

    # source stripes into the vss strap, tapped below the slice
    for column in [x + 0.5 + 0.5 * k for k in range(13)]:
        for y in (0.45, 1.15):
            square(cell, "via1", column, y, 0.19)

    if bit is None:
        # dummy: every terminal on vss, the top plate tied over the bottom plate's extension
        switch.extend(switch.stripes, 1.0)
        horizontal(cell, "metal1", bar, x + 0.5, switch.gates[0], 0.31)
        vertical(cell, "metal1", x + 0.6, 1.0, bar)
        return switch
    switch.extend(switch.sources, 1.0)
    tracks.tap(f"g{bit}", switch.gates[0], bar, "metal1")
    # The slices of a bit are alike, so only a label names each drain in the extraction.
    label(cell, name, switch.drains[0], 3.5, "metal2")

    # bias device, 0.15 um by 2 um with its gate on vdd; its poly rises to a contact above it
    bias = x + 3.9
    cell.add(gdstk.Reference(kit.device("nmos", w="0.15u", l="2u", ng=1), (bias, 2.6)))
    near, far, level = bias + 0.15, bias + 2.59, 2.75
    box(cell, "poly", bias + 1.22, 3.0, bias + 1.52, 3.6)
    square(cell, "cont", bias + 1.37, 3.45, 0.16)
    square(cell, "metal1", bias + 1.37, 3.45, 0.32)
    tracks.tap("vdd", bias + 1.37, 3.45, "metal1")
    square(cell, "metal1", near, level, PAD["metal1"])
    square(cell, "via1", near, level, 0.19)
    horizontal(cell, "metal2", level, switch.drains[-1] - 0.145, near + 0.145)
    stack(cell, far, level, "metal1", "metal2")
    tracks.tap(f"m{bit}", far, level, "metal3")
    return switch


def left_feed(cell, end, name, tracks):
    """A resistor head on Metal1 carried left to its feeder and up to its Metal4 track."""
    feeder = LEFT_FEED[name]
    stack(cell, *end, "metal1", "metal2")
    horizontal(cell, "metal2", end[1], feeder - 0.19, end[0])
    stack(cell, feeder, end[1], "metal2", "metal4")
    vertical(cell, "metal4", feeder, end[1], tracks.tracks[name])
    tracks.drop(name, feeder)
    return feeder


def bank_bias(cell, kit, tracks):
    """Per bit: the gate resistor from the port, the padding MIM on the gate, and the bias line's level,
    R2 to vss with R1 from a PMOS that the bit's own gate turns off."""
    for pair, bit in enumerate((3, 2, 1, 0)):
        # R1 above R2, joined at their left heads on the bias line
        middle, top = resistor(cell, kit, 2.0, -1.2 - 3.0 * pair, 100)
        lower, bottom = resistor(cell, kit, 3.0, -2.7 - 3.0 * pair, 100)
        vertical(cell, "metal1", middle[0], lower[1], middle[1])
        horizontal(cell, "metal1", lower[1], middle[0] - 0.105, lower[0] + 0.105)
        vertical(cell, "metal1", bottom[0], bottom[1], 0.3)
        feeder = left_feed(cell, middle, f"m{bit}", tracks)

        # PMOS from vdd into R1, its drain on the left stripe, its gate on the bit's gate track
        pmos = Mos(cell, kit, "pmos", 116.0, -1.95 - 3.0 * pair, 1, 0.13)
        drain, source = pmos.stripes
        stack(cell, *top, "metal1", "metal2")
        horizontal(cell, "metal2", top[1], top[0], drain + 0.145)
        box(cell, "metal1", drain - 0.105, top[1] - 0.145, drain + 0.105, top[1] + 0.145)
        square(cell, "via1", drain, top[1], 0.19)
        box(cell, "metal1", source - 0.105, pmos.y + 0.355, source + 0.105, pmos.y + 0.645)
        square(cell, "via1", source, pmos.y + 0.5, 0.19)
        feeder = RIGHT_FEED[f"g{bit}"]
        gate = pmos.gate_bar(-1, reach=[feeder])
        stack(cell, feeder, gate, "metal1", "metal4")
        vertical(cell, "metal4", feeder, gate, tracks.tracks[f"g{bit}"])
        tracks.drop(f"g{bit}", feeder)
        box(cell, "psd", pmos.stripes[0] - 0.33, pmos.y - 0.3, pmos.stripes[-1] + 0.33, pmos.top + 0.3)

        # gate resistor, the port on its right head and the gate on its left
        gate_end, port = resistor(cell, kit, 2.0, -13.7 - 1.5 * pair, 30)
        label(cell, f"b{bit}", *port)
        feeder = left_feed(cell, gate_end, f"g{bit}", tracks)
        if bit in PADDING:
            # top plate reached through TopMetal1 from the feeder, bottom plate on a Metal5 spine to vss
            side, centre = PADDING[bit]
            mim(cell, kit, -7.0 - side, centre - side / 2, side)
            stack(cell, feeder, centre, "metal4", "topmetal1")
            horizontal(cell, "topmetal1", centre, -7.0 - side / 2, feeder, 1.64)

    # PMOS well and its tie, vdd on a Metal2 spine, then up to the array's vdd track
    box(cell, "nwell", 115.69, -13.1, 117.4, -0.64)
    tap_strip(cell, kit, "ntap1", 116.0, 117.0, -12.8)
    stack(cell, 116.5, -12.3, "metal1", "metal2")
    vertical(cell, "metal2", 116.66, -12.445, -1.305, 0.29)
    horizontal(cell, "metal2", -12.3, 116.5, RIGHT_FEED["vdd"])
    stack(cell, RIGHT_FEED["vdd"], -12.3, "metal2", "metal4")
    vertical(cell, "metal4", RIGHT_FEED["vdd"], -12.3, tracks.tracks["vdd"])
    tracks.drop("vdd", RIGHT_FEED["vdd"])
    label(cell, "vdd", 116.66, -12.3, "metal2")

    # padding MIMs' bottom plates to the strap
    low = min(centre - side / 2 for side, centre in PADDING.values()) - 0.6
    vertical(cell, "metal5", -13.2, low, 0.8, 0.6)
    for side, centre in PADDING.values():
        horizontal(cell, "metal5", centre, -13.5, -7.0 - side, 0.6)
    horizontal(cell, "metal5", 0.8, -13.5, 0.5, 0.6)
    stack(cell, 0.5, 0.8, "metal1", "metal5")


def cap_bank(kit):
    check_pattern(PATTERN)
    cell = gdstk.Cell("cap_bank")
    tracks = Channel(cell, TRACK_Y)

    # vss strap on Metal1 and Metal2, with the substrate tie under it; pins at both ends
    right = 124.0
    for metal in ("metal1", "metal2"):
        box(cell, metal, -2.0, 0.0, right, RAIL)
    tap_strip(cell, kit, "ptap1", -1.5, right - 0.5, 0.05)
    label(cell, "vss", -1.5, 0.8)
    label(cell, "vss", right - 0.5, 0.8)

    placed = {bit: 0 for bit in range(4)}
    for position, bit in enumerate(PATTERN):
        x = 2.0 + position * PITCH
        note(cell, position, bit, x + UNIT / 2, MIM_Y + UNIT / 2)
        if bit is None:
            bank_slice(cell, kit, tracks, x, bit)
        else:
            bank_slice(cell, kit, tracks, x, bit, f"d{bit}_{placed[bit]}")
            placed[bit] += 1
        if bit is None:
            outside = x - 1.6 if position == 0 else x + UNIT + 1.6
            middle = MIM_Y + UNIT / 2
            stack(cell, outside, middle, "metal5", "topmetal1")
            box(cell, "metal5", outside, middle - 0.32, x + UNIT / 2, middle + 0.32)
            horizontal(cell, "topmetal1", middle, outside, x + UNIT / 2, 1.64)

    # tank plate over every top plate but the dummies'
    first, last = 2.0 + PITCH, 2.0 + (len(PATTERN) - 2) * PITCH
    box(cell, "topmetal1", first + 0.41, MIM_Y + 0.41, last + UNIT - 0.41, MIM_Y + UNIT - 0.41)
    label(cell, "tank", 58.0, MIM_Y + UNIT / 2, "topmetal1")

    bank_bias(cell, kit, tracks)
    tracks.draw()
    return cell


def control_corner(cell, kit, channel, rail_end, tap_end, vdd_y, vdd_end, enable, bias):
    """Rails, substrate tie, the kit inverter of the enable and the NMOS that pulls the bias low when off."""
    horizontal(cell, "metal1", 0.3, 0, rail_end, 0.6)
    tap_strip(cell, kit, "ptap1", 2.0, tap_end, 0.05)
    box(cell, "psd", 1.7, 0.12, 2.1, 0.48)
    horizontal(cell, "metal1", vdd_y, 0, vdd_end, 1.0)

    cell.add(gdstk.Reference(kit.stdcell("sg13g2_inv_1"), (0.3, 0.3)))
    vertical(cell, "metal1", 0.5, 4.1, vdd_y - 0.3)
    for net, (x, y) in zip(enable, [(0.72, 1.985), (1.27, 3.1)]):
        square(cell, "via1", x, y, 0.19)
        square(cell, "metal2", x, y, 0.29, 0.5)
        channel.tap(net, x, y)

    off = Mos(cell, kit, "nmos", 2.6, 1.2, 1, 0.13)
    off.extend(off.sources, 0.3)
    off.strap(off.drains, 1.7)
    channel.tap(bias, off.drains[0], 1.7)
    channel.tap(enable[1], off.gates[0], off.gate_bar(), "metal1")


# tuned buffer

def tuned_buffer(kit):
    cell = gdstk.Cell("tuned_buffer")
    channel = Channel(cell, {"en": 5.4, "enb": 6.0, "nm": 6.6, "pb": 7.2, "nb": 7.8})

    control_corner(cell, kit, channel, 36.2, 36.0, 12.3, 19.7, ("en", "enb"), "nb")

    # reference from nbias and its enable
    reference = Mos(cell, kit, "nmos", 4.0, 1.2, 2, 1)
    reference.extend(reference.sources, 0.3)
    reference.strap(reference.drains, 2.2)
    channel.tap("nm", reference.drains[0], 2.2)
    label(cell, "nbias", reference.gates[0], reference.gate_bar())
    switch = Mos(cell, kit, "nmos", 6.2, 1.2, 2, 0.13)
    switch.strap(switch.sources, 1.7)
    switch.strap(switch.drains, 2.7)
    channel.tap("nm", switch.sources[0], 1.7)
    channel.tap("pb", switch.drains[0], 2.7)
    channel.tap("en", switch.gates[0], switch.gate_bar(), "metal1")

    # replica diode
    diode = Mos(cell, kit, "nmos", 7.6, 1.2, 6, 0.13, 2)
    diode.extend(diode.sources, 0.3)
    diode.strap(diode.drains, 3.2)
    channel.tap("nb", diode.drains[0], 3.2)
    channel.tap("nb", diode.gates[1], diode.gate_bar(), "metal1")

    # PMOS mirror 1:2, interdigitated: mirror, diode, mirror, mirror, diode, mirror, between dummies
    units = [Mos(cell, kit, "pmos", x, 8.8, 2, 1) for x in (3.0, 5.0, 7.0, 9.0, 11.0, 13.0)]
    diodes, mirrors = units[1::3], [units[0], units[2], units[3], units[5]]
    bar = units[0].gate_bar(-1, reach=[units[-1].drains[0]])
    for unit in units:
        unit.extend(unit.sources, 12.0)
    for unit in units[1:]:
        unit.gate_bar(-1)
    for unit in diodes:
        unit.extend(unit.drains, bar)
    channel.tap("pb", 4.2, bar, "metal1")
    mirrors[0].strap([unit.drains[0] for unit in mirrors], 9.8)
    channel.tap("nb", 9.6, 9.8)
    for x in (1.0, 15.0):
        # end dummies, every terminal on vdd
        dummy = Mos(cell, kit, "pmos", x, 8.8, 2, 1)
        dummy.extend(dummy.stripes, 12.0)
        dummy.extend(dummy.drains, dummy.gate_bar(-1, reach=dummy.drains))
    pull_up = Mos(cell, kit, "pmos", 17.2, 8.8, 1, 0.13)
    pull_up.extend(pull_up.sources, 12.0)
    pull_up.strap(pull_up.drains, 9.3)
    channel.tap("pb", pull_up.drains[0], 9.3)
    channel.tap("en", pull_up.gates[0], pull_up.gate_bar(-1), "metal1")
    box(cell, "nwell", 0.69, 8.49, 18.32, 13.04)
    box(cell, "psd", 0.82, 8.5, 18.19, 11.1)
    tap_strip(cell, kit, "ntap1", 0.8, 18.2, 11.8)

    # nb decoupling
    mim(cell, kit, 3.0, 15.0, 8)
    stack(cell, 11.3, 15.0, "metal4", "metal5")
    vertical(cell, "metal4", 11.3, 0.3, 15.0)
    stack(cell, 11.3, 0.3, "metal1", "metal4")
    stack(cell, 1.4, 19.0, "metal4", "topmetal1")
    horizontal(cell, "topmetal1", 19.0, 1.4, 4.0, 1.64)
    vertical(cell, "metal4", 1.4, channel.tracks["nb"], 19.0)
    channel.drop("nb", 1.4)

    # gain stage under the cascode, their mid node on Metal2 columns over the odd stripes
    stage = Mos(cell, kit, "nmos", 20.0, 1.2, 32, 0.13, 8)
    cascode = Mos(cell, kit, "nmos", 20.0, 6.6, 32, 0.13, 8)
    stage.extend(stage.sources, 0.3)
    for x in stage.drains:
        for y in (3.7, 4.2, 4.7, 7.1, 7.6, 8.1):
            box(cell, "metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
            square(cell, "via1", x, y, 0.19)
        vertical(cell, "metal2", x, 3.555, 8.245, 0.29)
    horizontal(cell, "metal2", 5.9, stage.drains[0] - 0.145, stage.drains[-1] + 0.145)

    # tank: every cascode drain on a Metal2 column, all joined by a Metal3 plate
    for x in cascode.sources:
        box(cell, "metal1", x - 0.105, 6.955, x + 0.105, 10.245)
        for k in range(7):
            square(cell, "via1", x, 7.1 + 0.5 * k, 0.19)
        vertical(cell, "metal2", x, 6.955, 10.245, 0.29)
        for k in range(4):
            square(cell, "via2", x, 8.6 + 0.5 * k, 0.19)
    box(cell, "metal3", cascode.stripes[0] - 0.145, 8.45, cascode.stripes[-1] + 0.145, 10.25)
    label(cell, "tank", 22.2, 9.35, "metal3")

    # cascode gate to vdd
    stack(cell, 19.4, cascode.gate_bar(-1, reach=[19.4]), "metal1", "metal4")
    vertical(cell, "metal4", 19.4, 6.21, 12.3)
    stack(cell, 19.4, 12.3, "metal1", "metal4")

    # input coupling capacitor, its bottom plate on the gate
    mim(cell, kit, 26.6, 1.0, 9)
    stack(cell, 26.3, stage.gate_bar(reach=[26.3]), "metal1", "metal5")
    label(cell, "osc", 31.1, 5.5, "topmetal1")

    # gate bias resistor from nb
    nb_end, gate_end = resistor(cell, kit, 1.0, -1.0, 40)
    stack(cell, *nb_end, "metal1", "metal4")
    vertical(cell, "metal4", nb_end[0], nb_end[1], channel.tracks["nb"])
    channel.drop("nb", nb_end[0])
    stack(cell, *gate_end, "metal1", "metal5")
    horizontal(cell, "metal5", gate_end[1], 35.71, gate_end[0], 0.38)
    vertical(cell, "metal5", 35.9, gate_end[1], 0.6, 0.38)

    channel.draw()
    label(cell, "en", 0.72, channel.tracks["en"], "metal2")
    label(cell, "vdd", 1.0, 12.3)
    label(cell, "vss", 1.0, 0.3)
    return cell


# envelope detector

def env_detector(kit):
    cell = gdstk.Cell("env_detector")
    channel = Channel(cell, {"on": 7.4, "onb": 8.0, "nm": 8.6, "nx": 9.2, "rs": 9.8, "vb": 10.4,
                             "env": 11.0, "gate": 11.6, "pb": 12.2})

    control_corner(cell, kit, channel, 81.6, 80.0, 16.8, 21.0, ("on", "onb"), "vb")

    # nbias mirror, interdigitated: bleed, reference, bleed
    bleed_a, reference, bleed_b = (Mos(cell, kit, "nmos", x, 1.2, 2, 1) for x in (4.0, 6.0, 8.0))
    for device in (bleed_a, reference, bleed_b):
        device.extend(device.sources, 0.3)
        device.strap(device.drains, 2.2)
        device.gate_bar()
    horizontal(cell, "metal1", 3.59, bleed_a.gates[0] - 0.155, bleed_b.gates[0] + 0.155, 0.31)
    label(cell, "nbias", 6.0, 3.59)
    channel.tap("nx", bleed_a.drains[0], 2.2)
    channel.tap("nm", reference.drains[0], 2.2)
    channel.tap("nx", bleed_b.drains[0], 2.2)

    # enable of the reference
    switch = Mos(cell, kit, "nmos", 10.2, 1.2, 2, 0.13)
    switch.strap(switch.sources, 1.7)
    switch.strap(switch.drains, 2.7)
    channel.tap("nm", switch.sources[0], 1.7)
    channel.tap("pb", switch.drains[0], 2.7)
    channel.tap("on", switch.gates[0], switch.gate_bar(), "metal1")

    # bleed switch
    bleed = Mos(cell, kit, "nmos", 11.6, 1.2, 4, 0.13)
    bleed.strap(bleed.sources, 2.0)
    bleed.strap(bleed.drains, 4.0)
    channel.tap("nx", bleed.sources[0], 2.0)
    channel.tap("env", bleed.drains[0], 4.0)
    channel.tap("on", bleed.gates[0], bleed.gate_bar(), "metal1")

    # replica, diode connected
    replica = Mos(cell, kit, "nmos", 13.0, 1.2, 20, 0.13, 4)
    replica.strap(replica.sources, 2.0)
    replica.strap(replica.drains, 4.5)
    channel.tap("rs", replica.sources[1], 2.0)
    channel.tap("vb", replica.drains[0], 4.5)
    channel.tap("vb", replica.gates[1], replica.gate_bar(), "metal1")

    # follower
    follower = Mos(cell, kit, "nmos", 16.0, 1.2, 40, 0.13, 8)
    follower.strap(follower.sources, 2.0)
    follower.strap(follower.drains, 4.5)
    channel.tap("env", follower.sources[1], 2.0)
    vertical(cell, "metal3", follower.drains[2], 4.355, 16.8)
    square(cell, "via2", follower.drains[2], 4.5, 0.19)
    stack(cell, follower.drains[2], 16.8, "metal1", "metal3")
    channel.tap("gate", follower.gates[3], follower.gate_bar(), "metal1")

    # PMOS mirror, interdigitated: diode, mirror, mirror, diode
    units = [Mos(cell, kit, "pmos", x, 13.3, 2, 1) for x in (4.0, 6.0, 8.0, 10.0)]
    diodes, mirrors = units[0::3], units[1:3]
    bar = units[0].gate_bar(-1, reach=[units[-1].drains[0]])
    for unit in units:
        unit.extend(unit.sources, 16.5)
    for unit in units[1:]:
        unit.gate_bar(-1)
    for unit in diodes:
        unit.extend(unit.drains, bar)
    channel.tap("pb", 6.2, bar, "metal1")
    mirrors[0].strap(mirrors[0].drains + mirrors[1].drains, 14.3)
    channel.tap("vb", 8.5, 14.3)
    pull_up = Mos(cell, kit, "pmos", 12.2, 13.3, 1, 0.13)
    pull_up.extend(pull_up.sources, 16.5)
    pull_up.strap(pull_up.drains, 13.8)
    channel.tap("pb", pull_up.drains[0], 13.8)
    channel.tap("on", pull_up.gates[0], pull_up.gate_bar(-1), "metal1")
    box(cell, "nwell", 3.69, 12.99, 13.32, 17.54)
    box(cell, "psd", 3.82, 13.0, 13.19, 15.6)
    tap_strip(cell, kit, "ntap1", 3.8, 13.2, 16.3)

    # replica lift and gate bias resistors
    rs_end, vss_end = resistor(cell, kit, 1.0, -1.0, 80)
    stack(cell, *rs_end, "metal1", "metal4")
    vertical(cell, "metal4", rs_end[0], rs_end[1], channel.tracks["rs"])
    channel.drop("rs", rs_end[0])
    vertical(cell, "metal1", vss_end[0], vss_end[1], 0.3)
    vb_end, gate_end = resistor(cell, kit, 2.5, -2.5, 40)
    stack(cell, *vb_end, "metal1", "metal4")
    vertical(cell, "metal4", vb_end[0], vb_end[1], channel.tracks["vb"])
    channel.drop("vb", vb_end[0])
    stack(cell, *gate_end, "metal1", "metal5")
    vertical(cell, "metal5", gate_end[0], gate_end[1], 0.6, 0.38)

    # vb decoupling
    mim(cell, kit, 3.0, 19.5, 8)
    stack(cell, 11.3, 20.0, "metal4", "metal5")
    vertical(cell, "metal4", 11.3, 0.3, 20.0)
    stack(cell, 11.3, 0.3, "metal1", "metal4")
    stack(cell, 1.3, 23.5, "metal4", "topmetal1")
    horizontal(cell, "topmetal1", 23.5, 1.3, 4.0, 1.64)
    vertical(cell, "metal4", 1.3, channel.tracks["vb"], 23.5)
    channel.drop("vb", 1.3)

    # coupling capacitor from the tank
    mim(cell, kit, 23.6, 1.0, 20)
    channel.drop("gate", 23.3, high="metal5")
    label(cell, "tank", 33.6, 11.0, "topmetal1")

    # hold capacitor
    mim(cell, kit, 48.0, 1.0, 30)
    channel.drop("env", 45.8, high="topmetal1")
    horizontal(cell, "topmetal1", 11.0, 45.8, 49.0, 1.64)
    label(cell, "env", 46.5, 11.0, "topmetal1")
    for x in (50.0, 60.0, 70.0):
        stack(cell, x, 0.3, "metal1", "metal5")

    channel.draw()
    label(cell, "on", 0.72, channel.tracks["on"], "metal2")
    label(cell, "vdd", 1.0, 16.8)
    label(cell, "vss", 1.0, 0.3)
    return cell


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("cells", nargs="*", default=["tuned_buffer", "cap_bank", "env_detector"])
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as folder:
        kit = Kit(folder)
        for name in args.cells:
            top = globals()[name](kit)
            library = gdstk.Library()
            library.add(top, *top.dependencies(True))
            library.write_gds(str(out / f"{name}.gds"))
            print(f"{out / name}.gds")


if __name__ == "__main__":
    main()
