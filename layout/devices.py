"""Kit devices, vias and wires for the gdstk layouts (IHP SG13G2)."""
import os
import pathlib
import sys

import gdstk

KIT = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "M1": (8, 0), "Via1": (19, 0), "M2": (10, 0), "Via2": (29, 0), "M3": (30, 0), "Via3": (49, 0),
    "M4": (50, 0), "Via4": (66, 0), "M5": (67, 0), "TopVia1": (125, 0), "TM1": (126, 0), "MIM": (36, 0),
}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1"]
CUTS = {"M1": "Via1", "M2": "Via2", "M3": "Via3", "M4": "Via4", "M5": "TopVia1"}

# cut size, cut space, enclosure below, enclosure above
CUT_RULES = {"Cont": (0.16, 0.18, 0.07, 0.05), "Via1": (0.19, 0.22, 0.05, 0.05), "Via2": (0.19, 0.22, 0.05, 0.05),
             "Via3": (0.19, 0.22, 0.05, 0.05), "Via4": (0.19, 0.22, 0.05, 0.05), "TopVia1": (0.42, 0.42, 0.1, 0.42)}
# A lone via pad must meet the metal's minimum area (0.144 um2 from Metal2 up).
MIN_PAD = {"M1": 0.3, "M2": 0.4, "M3": 0.4, "M4": 0.4, "M5": 0.4, "TM1": 1.64}

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    number, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))


def wire(cell, layer, points, width):
    """Manhattan path as rectangles, square ends reaching half a width past each point."""
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        rect(cell, layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def label(cell, layer, text, x, y):
    number, _ = LAYER[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=25))


def cut_array(cell, cut, x, y, columns=1, rows=1):
    """Cuts centred on (x, y); returns the half extents of the array."""
    size, space, _, _ = CUT_RULES[cut]
    pitch = size + space
    half_x = (columns * size + (columns - 1) * space) / 2
    half_y = (rows * size + (rows - 1) * space) / 2
    for column in range(columns):
        for row in range(rows):
            x0 = x - half_x + column * pitch
            y0 = y - half_y + row * pitch
            rect(cell, cut, x0, y0, x0 + size, y0 + size)
    return half_x, half_y


def fit(length, cut):
    """How many cuts fit along a length of metal."""
    size, space, below, above = CUT_RULES[cut]
    return max(1, int((length - 2 * max(below, above) + space) // (size + space)))


def via(cell, x, y, bottom, top, columns=1, rows=1):
    """Via stack from metal bottom to metal top, centred on (x, y), with a pad on every metal.
    Arrays apply to Via1 to Via4; a TopVia1 is always single."""
    for index in range(METALS.index(bottom), METALS.index(top)):
        lower, upper = METALS[index], METALS[index + 1]
        cut = CUTS[lower]
        _, _, below, above = CUT_RULES[cut]
        count = (1, 1) if cut == "TopVia1" else (columns, rows)
        half_x, half_y = cut_array(cell, cut, x, y, *count)
        pad(cell, lower, x, y, half_x + below, half_y + below)
        pad(cell, upper, x, y, half_x + above, half_y + above)


def pad(cell, layer, x, y, half_x, half_y):
    half_x = max(half_x, MIN_PAD[layer] / 2)
    half_y = max(half_y, MIN_PAD[layer] / 2)
    rect(cell, layer, x - half_x, y - half_y, x + half_x, y + half_y)


# kit PCells

_kit = db.Layout()
_kit.dbu = 0.001
_cells = {}


def kit_cell(name, **params):
    """One of the kit's SG13_dev PCells as a gdstk cell, without its pin shapes and text."""
    key = (name, tuple(sorted(params.items())))
    if key in _cells:
        return _cells[key]
    given = {k: str(v) for k, v in params.items()}
    source = _kit.create_cell(name, "SG13_dev", given)
    if source is None:
        raise RuntimeError(f"the kit has no PCell {name} {given}")
    tag = "_".join(f"{k}{v}" for k, v in sorted(given.items())).replace(".", "p").replace("-", "m")
    cell = gdstk.Cell(f"{name}_{tag}")
    for index in _kit.layer_indexes():
        info = _kit.get_info(index)
        if info.datatype == 2 or (info.layer, info.datatype) == (63, 0):
            continue
        for polygon in db.Region(source.begin_shapes_rec(index)).merged().each():
            points = [(p.x * _kit.dbu, p.y * _kit.dbu) for p in polygon.to_simple_polygon().each_point()]
            cell.add(gdstk.Polygon(points, layer=info.layer, datatype=info.datatype))
    _cells[key] = cell
    return cell


def shapes(cell, layer):
    """Bounding boxes of a cell's own polygons on one layer, sorted by x."""
    number, datatype = LAYER[layer]
    boxes = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (number, datatype)]
    return sorted(((a[0], a[1], b[0], b[1]) for a, b in boxes), key=lambda box: (box[0], box[1]))


_transistors = {}


def mos(kind, width, length, fingers, gate="top"):
    """A Mos of these sizes, drawn once."""
    key = (kind, snap(width), snap(length), fingers, gate)
    if key not in _transistors:
        _transistors[key] = Mos(*key)
    return _transistors[key]


class Mos:
    """One kit transistor (nmosHV or pmosHV) with its fingers joined by a poly strap and a Metal1 gate bar.

    The strap sits above the active area (gate="top") or below it (gate="bottom"). Columns are the
    source and drain strips of the PCell, first a source, then alternately drain and source.
    """

    def __init__(self, kind, width, length, fingers, gate="top"):
        device = kit_cell("nmosHV" if kind == "n" else "pmosHV", w=f"{width:g}u", l=f"{length:g}u", ng=fingers)
        self.strips = shapes(device, "M1")
        self.gates = shapes(device, "GatPoly")
        self.active = shapes(device, "Activ")[0]
        height = self.active[3]
        name = f"{device.name}_g{gate[0]}"
        self.cell = gdstk.Cell(name)
        self.cell.add(gdstk.Reference(device))

        first, last = self.gates[0][0], self.gates[-1][2]
        if gate == "top":
            bar_y0 = height + 0.18
            bar_y1 = bar_y0 + 0.30
        else:
            bar_y1 = -0.18
            bar_y0 = bar_y1 - 0.30
        rect(self.cell, "GatPoly", first, bar_y0, last, bar_y1)
        contact_y = (bar_y0 + bar_y1) / 2
        for x0, _, x1, _ in self.gates:
            cut_array(self.cell, "Cont", (x0 + x1) / 2, contact_y)
        centres = [(x0 + x1) / 2 for x0, _, x1, _ in self.gates]
        rect(self.cell, "M1", centres[0] - 0.13, contact_y - 0.13, centres[-1] + 0.13, contact_y + 0.13)
        self.gate_y = contact_y
        self.gate_x = (centres[0], centres[-1])
        self.columns = [(x0 + x1) / 2 for x0, _, x1, _ in self.strips]
        self.height = height


WIDTH = {"M1": 0.26, "M2": 0.4, "M3": 0.4, "M4": 0.4, "M5": 0.6, "TM1": 1.64}


def stack(cell, x, y, first, second):
    if first != second:
        low, high = sorted((first, second), key=METALS.index)
        via(cell, x, y, low, high)


def zroute(cell, start, end, jog, across, along, back=None):
    """start and end are (x, y, metal). Runs across on one metal to x = jog, along on another to the
    end's height, and back across to the end, with via stacks at the corners."""
    back = back or across
    (x0, y0, first), (x1, y1, last) = start, end
    stack(cell, x0, y0, first, across)
    if 0 < abs(y1 - y0) < 0.6 and back == across:
        # too close for two via stacks: jog on the same metal
        wire(cell, across, [(x0, y0), (jog, y0), (jog, y1), (x1, y1)], WIDTH[across])
        stack(cell, x1, y1, back, last)
        return
    wire(cell, across, [(x0, y0), (jog, y0)], WIDTH[across])
    if abs(y1 - y0) > 1e-6:
        stack(cell, jog, y0, across, along)
        wire(cell, along, [(jog, y0), (jog, y1)], WIDTH[along])
        stack(cell, jog, y1, along, back)
    else:
        stack(cell, jog, y0, across, back)
    wire(cell, back, [(jog, y1), (x1, y1)], WIDTH[back])
    stack(cell, x1, y1, back, last)
