#!/usr/bin/env python3
"""Series resistance of each bank slice's RF path, from the drawn geometry and the kit's sheet and via resistances."""
import argparse
import os
import sys

import gdstk
import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import splu

# Conductors in order up the stack, each with the cut that joins it to the next one.
STACK = [("metal1", 8, "via1", 19), ("metal2", 10, "via2", 29), ("metal3", 30, "via3", 49),
         ("metal4", 50, "via4", 66), ("metal5", 67, "topvia1", 125), ("topmetal1", 126, None, None)]
ACTIV, GATPOLY, CONT, PSD, MIM, VMIM = 1, 5, 6, 14, 36, 129
PIN_TEXT = 25
NOTE = (63, 0)   # text layer of the PCells' own notes

# Sheet resistance in ohm a square and resistance of one cut in ohm, from the kit's Magic
# extraction rules ("Device and Parasitic extraction", resist and contact lines of the typical,
# high-end and low-end corner variants). The typical values agree with the conductor and via
# tables of the kit's typical interconnect technology file. The MIM's own via (Vmim) has no
# entry in either, so it takes TopVia1's value, a cut of the same size.
RESISTANCE = {
    "typical": {"metal1": 0.110, "metal2": 0.088, "metal3": 0.088, "metal4": 0.088, "metal5": 0.088,
                "topmetal1": 0.018, "via1": 9.0, "via2": 9.0, "via3": 9.0, "via4": 9.0, "topvia1": 2.2,
                "vmim": 2.2, "cont": 17.0},
    "high": {"metal1": 0.135, "metal2": 0.103, "metal3": 0.103, "metal4": 0.103, "metal5": 0.103,
             "topmetal1": 0.021, "via1": 20.0, "via2": 20.0, "via3": 20.0, "via4": 20.0, "topvia1": 4.0,
             "vmim": 4.0, "cont": 22.0},
    "low": {"metal1": 0.085, "metal2": 0.073, "metal3": 0.073, "metal4": 0.073, "metal5": 0.073,
            "topmetal1": 0.015, "via1": 5.0, "via2": 5.0, "via3": 5.0, "via4": 5.0, "topvia1": 1.0,
            "vmim": 1.0, "cont": 8.0},
}

FINE = 0.02      # um, grid of the slice's own via stack and plate
COARSE = 0.025   # um, grid of the shared vss strap
PLATE = 0.05     # um, grid of the TopMetal1 tank plate
PIN_REACH = 0.3  # um around a pin's label that the level above connects


def corner_variant():
    """Resistance variant of the corner that signoff runs: worst case high, best case low."""
    res = os.environ.get("SIGNOFF_RES", "").lower()
    return {"wcs": "high", "bcs": "low"}.get(res, "typical")


def _boxes(cell):
    """Every polygon of the flattened cell by (layer, datatype), as bounding boxes (the layout is Manhattan)."""
    found = {}
    for polygon in cell.get_polygons():
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if len(polygon.points) != 4 and abs(polygon.area() - (x1 - x0) * (y1 - y0)) > 1e-6:
            raise ValueError(f"layer {polygon.layer}: a polygon that is not a rectangle at {x0:.2f}, {y0:.2f}")
        found.setdefault((polygon.layer, polygon.datatype), []).append((x0, y0, x1, y1))
    return {key: np.array(value) for key, value in found.items()}


class Grid:
    """Pixel grid over a window, with a node for every pixel of every conductor that is drawn there."""

    def __init__(self, boxes, window, pitch, conductors, values):
        self.boxes, self.pitch, self.values = boxes, pitch, values
        self.x0, self.y0, x1, y1 = window
        self.nx, self.ny = int(np.ceil((x1 - self.x0) / pitch)), int(np.ceil((y1 - self.y0) / pitch))
        self.conductors = conductors
        self.masks = {name: self.mask(layer) for name, layer, _, _ in STACK if name in conductors}
        self.index, count = {}, 0
        for name, mask in self.masks.items():
            index = np.full(mask.shape, -1)
            index[mask] = np.arange(count, count + mask.sum())
            self.index[name], count = index, count + mask.sum()
        self.count = count
        self.edges = []

    def span(self, x0, y0, x1, y1):
        """Pixel index ranges whose centres lie inside a box, clipped to the window (empty outside it)."""
        def clip(low, high, origin, count):
            first = int(np.ceil((low - origin) / self.pitch - 0.5))
            last = int(np.floor((high - origin) / self.pitch - 0.5)) + 1
            first, last = min(max(first, 0), count), min(max(last, 0), count)
            return first, max(first, last)
        return (*clip(x0, x1, self.x0, self.nx), *clip(y0, y1, self.y0, self.ny))

    def mask(self, layer):
        mask = np.zeros((self.nx, self.ny), bool)
        for box in self.boxes.get((layer, 0), []):
            i0, i1, j0, j1 = self.span(*box)
            if i1 > i0 and j1 > j0:
                mask[i0:i1, j0:j1] = True
        return mask

    def nodes_in(self, name, box):
        i0, i1, j0, j1 = self.span(*box)
        if i1 <= i0 or j1 <= j0:
            return np.array([], int)
        found = self.index[name][i0:i1, j0:j1].ravel()
        return found[found >= 0]

    def new_node(self):
        self.count += 1
        return self.count - 1

    def sheets(self):
        """Links between neighbouring pixels of one conductor: one square each."""
        for name, index in self.index.items():
            conductance = 1.0 / self.values[name]
            for a, b in ((index[:-1, :], index[1:, :]), (index[:, :-1], index[:, 1:])):
                both = (a >= 0) & (b >= 0)
                self.link(a[both], b[both], conductance)

    def cuts(self):
        """Via cuts between neighbouring conductors, each cut's conductance shared by its pixels."""
        for (low, _, cut, layer), (high, _, _, _) in zip(STACK[:-1], STACK[1:]):
            if low not in self.index or high not in self.index:
                continue
            for box in self.boxes.get((layer, 0), []):
                i0, i1, j0, j1 = self.span(*box)
                below, above = self.index[low][i0:i1, j0:j1].ravel(), self.index[high][i0:i1, j0:j1].ravel()
                both = (below >= 0) & (above >= 0)
                if both.any():
                    self.link(below[both], above[both], 1.0 / self.values[cut] / both.sum())

    def attach(self, node, name, cut_layer, resistance, inside=None):
        """Join an ideal node to a conductor through every cut of cut_layer (within inside, if given)."""
        joined = 0
        for box in self.boxes.get((cut_layer, 0), []):
            if inside is not None and not inside(box):
                continue
            pixels = self.nodes_in(name, box)
            if len(pixels):
                self.link(pixels, np.full(len(pixels), node), 1.0 / resistance / len(pixels))
                joined += 1
        return joined

    def link(self, a, b, conductance):
        a, b = np.atleast_1d(a), np.atleast_1d(b)
        self.edges.append((a, b, np.broadcast_to(conductance, a.shape).astype(float)))

    def solve(self, grounded, currents):
        """Node voltages for currents injected (columns of a dict of node arrays to amperes), grounded nodes at 0 V."""
        a = np.concatenate([edge[0] for edge in self.edges])
        b = np.concatenate([edge[1] for edge in self.edges])
        g = np.concatenate([edge[2] for edge in self.edges])
        size = self.count
        adjacency = coo_matrix((np.ones_like(g), (a, b)), shape=(size, size))
        _, component = connected_components(adjacency, directed=False)
        live = np.isin(component, np.unique(component[grounded]))
        live[grounded] = False
        order = np.full(size, -1)
        order[live] = np.arange(live.sum())
        keep = live[a] & live[b]
        rows = np.concatenate([order[a[keep]], order[b[keep]], order[a[keep]], order[b[keep]]])
        cols = np.concatenate([order[b[keep]], order[a[keep]], order[a[keep]], order[b[keep]]])
        data = np.concatenate([-g[keep], -g[keep], g[keep], g[keep]])
        # links to a grounded node only load the diagonal
        for side, other in ((a, b), (b, a)):
            tied = live[side] & ~live[other] & np.isin(other, grounded)
            rows = np.concatenate([rows, order[side[tied]]])
            cols = np.concatenate([cols, order[side[tied]]])
            data = np.concatenate([data, g[tied]])
        matrix = coo_matrix((data, (rows, cols)), shape=(live.sum(), live.sum())).tocsc()
        factor = splu(matrix)
        results = []
        for injected in currents:
            vector = np.zeros(live.sum())
            for nodes, amperes in injected:
                if not live[nodes].all():
                    raise ValueError("current injected into a conductor that no grounded node reaches")
                np.add.at(vector, order[nodes], amperes)
            voltage = np.zeros(size)
            voltage[live] = factor.solve(vector)
            results.append(voltage)
        return results


def _inside(box, outer):
    return box[0] >= outer[0] - 1e-6 and box[2] <= outer[2] + 1e-6 and box[1] >= outer[1] - 1e-6 and box[3] <= outer[3] + 1e-6


def _pins(cell, grid, text, name):
    """Pixels of a conductor within reach of every label with the given text on that conductor."""
    layer = dict((entry[0], entry[1]) for entry in STACK)[name]
    nodes = []
    for label in cell.get_labels():
        if label.text == text and label.layer == layer and label.texttype == PIN_TEXT:
            x, y = label.origin
            nodes.append(grid.nodes_in(name, (x - PIN_REACH, y - PIN_REACH, x + PIN_REACH, y + PIN_REACH)))
    if not nodes or not sum(len(found) for found in nodes):
        raise ValueError(f"no {text} pin on {name}")
    return np.concatenate(nodes)


def _switch_contacts(boxes, outer):
    """Contacts on the switch's diffusion within a box: the largest n+ Activ there (not under pSD,
    which marks the substrate tie), clear of gate poly. The bias device's contacts are left out."""
    poly = boxes.get((GATPOLY, 0), np.zeros((0, 4)))
    tie = boxes.get((PSD, 0), np.zeros((0, 4)))
    inside = lambda point, boxes_: any(b[0] <= point[0] <= b[2] and b[1] <= point[1] <= b[3] for b in boxes_)  # noqa: E731
    activ = [box for box in boxes.get((ACTIV, 0), []) if _inside(box, outer)
             and not inside(((box[0] + box[2]) / 2, (box[1] + box[3]) / 2), tie)]
    if not activ:
        raise ValueError(f"no switch diffusion between x = {outer[0]:.2f} and {outer[2]:.2f}")
    switch = max(activ, key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
    found = []
    for box in boxes.get((CONT, 0), []):
        centre = ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
        if inside(centre, [switch]) and not inside(centre, poly):
            found.append(box)
    return found


def _slice_table(cell, boxes):
    """Slices from the layout's own notes on the text layer ("slice 3 bit 1", "slice 0 dummy"), each with
    its MIM and the span of x that is its own (halfway to its neighbours)."""
    found = []
    for label in cell.get_labels():
        words = label.text.split()
        if label.layer == NOTE[0] and label.texttype == NOTE[1] and words[:1] == ["slice"]:
            x, y = label.origin
            mim = [box for box in boxes[(MIM, 0)] if box[0] <= x <= box[2] and box[1] <= y <= box[3]]
            if len(mim) != 1:
                raise ValueError(f"{label.text}: {len(mim)} MIMs under its note")
            bit = None if words[2] == "dummy" else int(words[3])
            found.append({"position": int(words[1]), "bit": bit, "mim": mim[0], "centre": x})
    if not found:
        raise ValueError("the layout has no slice notes")
    found.sort(key=lambda row: row["centre"])
    centres = [row["centre"] for row in found]
    for index, row in enumerate(found):
        low = (centres[index - 1] + centres[index]) / 2 if index else 2 * centres[0] - (centres[0] + centres[1]) / 2
        high = (centres[index] + centres[index + 1]) / 2 if index + 1 < len(centres) else \
            2 * centres[-1] - (centres[-2] + centres[-1]) / 2
        row["span"] = (low, high)
    return [row for row in found if row["bit"] is not None]


def slices(gds, variant="typical"):
    """Series resistance of every slice: rows of position, bit, top, bottom, source and total, in ohm.

    The path is cut in three: tank pin to the MIM's top plate, bottom plate to the switch's drain
    contacts, and source contacts to the vss pins. The switch channel is left to the device model.
    """
    library = gdstk.read_gds(str(gds))
    cell = next(cell for cell in library.top_level() if cell.name == "cap_bank")
    boxes = _boxes(cell)
    values = RESISTANCE[variant]
    (left, bottom), (right, top) = cell.bounding_box()
    window = (left - 0.5, bottom - 0.5, right + 0.5, top + 0.5)
    rows = _slice_table(cell, boxes)

    # tank plate: from each slice's Vmim cuts to the tank pin
    grid = Grid(boxes, window, PLATE, {"topmetal1"}, values)
    grid.sheets()
    tops = [grid.new_node() for _ in rows]
    for node, row in zip(tops, rows):
        if not grid.attach(node, "topmetal1", VMIM, values["vmim"], lambda box, mim=row["mim"]: _inside(box, mim)):
            raise ValueError(f"slice {row['position']}: no Vmim cut under TopMetal1")
    pins = _pins(cell, grid, "tank", "topmetal1")
    for row, node, voltage in zip(rows, tops, grid.solve(pins, [[(np.array([node]), 1.0)] for node in tops])):
        row["top"] = voltage[node]

    # switch sources to the vss pins, on the lower metals where the strap runs
    grid = Grid(boxes, window, COARSE, {"metal1", "metal2", "metal3"}, values)
    grid.sheets()
    grid.cuts()
    sources = [grid.new_node() for _ in rows]
    pins = _pins(cell, grid, "vss", "metal1")
    # a switch contact whose Metal1 is on the vss net is a source
    for row in rows:
        outer = (row["span"][0], window[1], row["span"][1], window[3])
        row["contacts"] = _switch_contacts(boxes, outer)
    _, component = connected_components(coo_matrix(
        (np.ones(sum(len(edge[0]) for edge in grid.edges)),
         (np.concatenate([edge[0] for edge in grid.edges]), np.concatenate([edge[1] for edge in grid.edges]))),
        shape=(grid.count, grid.count)), directed=False)
    vss_components = set(component[pins])
    for row, node in zip(rows, sources):
        joined = 0
        for box in row["contacts"]:
            pixels = grid.nodes_in("metal1", box)
            if len(pixels) and component[pixels[0]] in vss_components:
                grid.link(pixels, np.full(len(pixels), node), 1.0 / values["cont"] / len(pixels))
                joined += 1
        if not joined:
            raise ValueError(f"slice {row['position']}: no source contact on the vss net")
        row["source_contacts"] = joined
    for row, node, voltage in zip(rows, sources, grid.solve(pins, [[(np.array([node]), 1.0)] for node in sources])):
        row["source"] = voltage[node]

    # bottom plate to the drain contacts, in the slice's own window; the plate's current enters
    # evenly over the MIM, so its resistance is the dissipated power over the current squared
    for row in rows:
        outer = (row["span"][0], window[1], row["span"][1], window[3])
        grid = Grid(boxes, outer, FINE, {"metal1", "metal2", "metal3", "metal4", "metal5"}, values)
        grid.sheets()
        grid.cuts()
        plate = grid.nodes_in("metal5", row["mim"])
        edges = grid.edges
        a = np.concatenate([edge[0] for edge in edges])
        b = np.concatenate([edge[1] for edge in edges])
        _, component = connected_components(coo_matrix((np.ones(len(a)), (a, b)), shape=(grid.count, grid.count)),
                                            directed=False)
        drain = grid.new_node()
        joined = 0
        for box in row["contacts"]:
            pixels = grid.nodes_in("metal1", box)
            if len(pixels) and component[pixels[0]] == component[plate[0]]:
                grid.link(pixels, np.full(len(pixels), drain), 1.0 / values["cont"] / len(pixels))
                joined += 1
        if not joined:
            raise ValueError(f"slice {row['position']}: its plate reaches no drain contact")
        (voltage,) = grid.solve(np.array([drain]), [[(plate, 1.0 / len(plate))]])
        row["bottom"] = float(voltage[plate].mean())
        row["drain_contacts"] = joined
        row["total"] = row["top"] + row["bottom"] + row["source"]
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds", default="build/gds/cap_bank.gds")
    parser.add_argument("--variant", choices=sorted(RESISTANCE), default=None)
    args = parser.parse_args()
    variant = args.variant or corner_variant()
    print(f"# {variant} sheet and via resistances; ohm, the switch channel excluded")
    print("position bit   top  bottom  source   total  drain/source contacts")
    for row in slices(args.gds, variant):
        print(f"{row['position']:8d} {row['bit']:3d} {row['top']:5.2f} {row['bottom']:7.2f} {row['source']:7.2f} "
              f"{row['total']:7.2f}  {row['drain_contacts']}/{row['source_contacts']}")


if __name__ == "__main__":
    sys.exit(main())
