"""Layout of the first integrator: OTA, switched-capacitor CMFB, switches and capacitor array."""
import argparse
import itertools
import pathlib
import re

import gdstk

from devices import WIDTH, cut_array, fit, kit_cell, label, mos, rect, snap, stack, via, wire, zroute

ROOT = pathlib.Path(__file__).resolve().parent.parent


# schematic sizes

def read_subcircuits(*names):
    """Transistor and capacitor lines of the named schematics: {subckt: {instance: (nodes, model, params)}}."""
    found = {}
    for name in names:
        text = (ROOT / "circuits" / f"{name}.spice").read_text()
        text = re.sub(r"\n\+", " ", text)
        current = None
        for line in text.splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                current = found.setdefault(words[1], {})
                continue
            if words[0].lower() == ".ends":
                current = None
                continue
            if current is None or not words[0].upper().startswith("X"):
                continue
            params = dict(word.lower().split("=", 1) for word in words if "=" in word)
            positional = [word for word in words[1:] if "=" not in word]
            current[words[0].upper()] = (positional[:-1], positional[-1], params)
    return found


def ports(name):
    """Port order of a schematic's subcircuit."""
    text = (ROOT / "circuits" / f"{name}.spice").read_text()
    line = next(line for line in text.splitlines() if line.lower().startswith(f".subckt {name}"))
    return line.split()[2:]


def microns(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([un]?)", text.strip().lower())
    return float(match.group(1)) * {"u": 1.0, "n": 1e-3, "": 1e6}[match.group(2)]


def mos_size(element):
    _, _, params = element
    return microns(params["w"]), microns(params["l"]), int(params.get("ng", "1"))


# transmission gate

class Tgate:
    """nMOS below, pMOS above, each column one Metal1 strip from bottom to top; even columns are A, odd ones B.

    The gap between the two devices grows until the strips can take the given number of track heights.
    """

    def __init__(self, name, sizes, tracks=7):
        n_size, p_size = mos_size(sizes["XMN"]), mos_size(sizes["XMP"])
        if n_size[2] != p_size[2]:
            raise ValueError(f"{name} needs the same number of fingers in its nMOS and pMOS")
        if n_size[2] > 2:
            raise ValueError(f"{name} with more than two fingers needs a strap for B")
        self.n = mos("n", *n_size, gate="bottom")
        self.p = mos("p", *p_size, gate="top")
        n, p = self.n, self.p
        self.cell = gdstk.Cell(name)
        middle = len(n.columns) // 2
        self.shift = snap(n.columns[middle] - p.columns[middle])
        # the pMOS well must stay 0.62 um from the nMOS active area
        gap = 1.24
        while True:
            self.p_y = snap(n.height + gap)
            self.top = self.p_y + p.height
            self.strap_y = snap(n.height + 0.62)
            if len(self.rows()) >= tracks:
                break
            gap += 0.8
        self.cell.add(gdstk.Reference(n.cell), gdstk.Reference(p.cell, (self.shift, self.p_y)))
        for (nx0, _, nx1, _), (px0, _, px1, _) in zip(n.strips, p.strips):
            rect(self.cell, "M1", min(nx0, px0 + self.shift), 0, max(nx1, px1 + self.shift), self.top)

        # A strap
        a_columns = n.columns[0::2]
        for x in a_columns:
            via(self.cell, x, self.strap_y, "M1", "M2")
        rect(self.cell, "M2", a_columns[0] - 0.2, self.strap_y - 0.15, a_columns[-1] + 0.2, self.strap_y + 0.15)

        self.stub_x = snap((n.gate_x[0] + n.gate_x[1]) / 2)
        self.stub_x_p = snap((p.gate_x[0] + p.gate_x[1]) / 2 + self.shift)
        self.left = min(n.active[0], p.active[0] + self.shift)
        self.right = max(n.active[2], p.active[2] + self.shift)

    def column_x(self, index, y):
        """x of a column's Metal1 at height y."""
        if y < self.n.height + 0.5:
            return self.n.columns[index]
        return self.p.columns[index] + self.shift

    def rows(self):
        """Heights where a track can take a via from a column, clear of the A strap."""
        found = []
        y = 0.45
        while y <= self.top - 0.45:
            if abs(y - self.strap_y) >= 0.6:
                found.append(snap(y))
            y += 0.8
        return found


class Bank:
    """A row of transmission gates with shared taps, phase buses above and below, and Metal3 tracks.

    switches: (instance, A net, B net, EN net, ENB net) from left to right. Each net gets a Metal3
    track over the devices, running to the bank's left or right end when exits names that side.
    """

    TRACK = 0.4
    BUS = 0.4
    BUS_PITCH = 0.8

    def __init__(self, name, gate, switches, exits):
        self.name, self.gate, self.switches = name, gate, switches
        self.cell = gdstk.Cell(name)
        pitch = snap(gate.right - gate.left + 0.7)
        self.pitch = pitch
        count = len(switches)
        self.x0 = gate.left - 0.6
        self.x1 = (count - 1) * pitch + gate.right + 0.6
        for index in range(count):
            self.cell.add(gdstk.Reference(gate.cell, (index * pitch, 0)))
        self._wells()
        self._buses()
        self._tracks(exits)

    def _wells(self):
        gate, cell = self.gate, self.cell
        x0, x1 = self.x0, self.x1
        # substrate tap
        rect(cell, "Activ", x0, -1.0, x1, -0.7)
        rect(cell, "pSD", x0 - 0.03, -1.03, x1 + 0.03, -0.67)
        rect(cell, "M1", x0, -0.98, x1, -0.72)
        count = int((x1 - x0 - 0.3) // 0.34)
        cut_array(cell, "Cont", (x0 + x1) / 2, -0.85, count, 1)
        # well tap
        top = gate.top
        rect(cell, "Activ", x0, top + 0.7, x1, top + 1.0)
        rect(cell, "M1", x0, top + 0.72, x1, top + 0.98)
        cut_array(cell, "Cont", (x0 + x1) / 2, top + 0.85, count, 1)
        rect(cell, "NWell", x0 - 0.62, gate.p_y - 0.62, x1 + 0.62, top + 1.62)
        rect(cell, "ThickGateOx", x0 - 0.62, -1.3, x1 + 0.62, top + 1.62)
        self.vss = -0.85
        self.vdd = top + 0.85

    def _buses(self):
        gate, cell = self.gate, self.cell
        lower = list(dict.fromkeys(switch[3] for switch in self.switches))
        upper = list(dict.fromkeys(switch[4] for switch in self.switches))
        self.buses = {}
        for index, net in enumerate(lower):
            self.buses[net] = snap(-1.6 - index * self.BUS_PITCH)
        for index, net in enumerate(upper):
            self.buses[net] = snap(gate.top + 1.6 + index * self.BUS_PITCH)
        for net, y in self.buses.items():
            rect(cell, "M3", self.x0, y - self.BUS / 2, self.x1, y + self.BUS / 2)
        for index, (_, _, _, en, enb) in enumerate(self.switches):
            x = index * self.pitch + gate.stub_x
            via(cell, x, gate.n.gate_y, "M1", "M2")
            wire(cell, "M2", [(x, gate.n.gate_y), (x, self.buses[en])], 0.3)
            via(cell, x, self.buses[en], "M2", "M3")
            x = index * self.pitch + gate.stub_x_p
            y = gate.p_y + gate.p.gate_y
            via(cell, x, y, "M1", "M2")
            wire(cell, "M2", [(x, y), (x, self.buses[enb])], 0.3)
            via(cell, x, self.buses[enb], "M2", "M3")
        self.bus_bottom = min(self.buses.values()) - self.BUS / 2
        self.bus_top = max(self.buses.values()) + self.BUS / 2

    def _tracks(self, exits):
        gate, cell = self.gate, self.cell
        pins = {}
        for index, (_, a, b, _, _) in enumerate(self.switches):
            pins.setdefault(a, []).append((index, 0))
            pins.setdefault(b, []).append((index, 1))
        spans = {}
        for net, places in pins.items():
            xs = [index * self.pitch + gate.n.columns[column] for index, column in places]
            low, high = min(xs) - 0.3, max(xs) + 0.3
            if exits.get(net) == "left":
                low = self.x0
            if exits.get(net) == "right":
                high = self.x1
            spans[net] = (low, high)
        rows = gate.rows()
        taken = [[] for _ in rows]
        self.tracks = {}
        for net in sorted(spans, key=lambda net: spans[net]):
            low, high = spans[net]
            for row, used in enumerate(taken):
                if all(high + 0.4 < a or low - 0.4 > b for a, b in used):
                    used.append((low, high))
                    self.tracks[net] = rows[row]
                    break
            else:
                raise ValueError(f"bank {self.name} has no free track for {net}")
        for net, (low, high) in spans.items():
            y = self.tracks[net]
            rect(cell, "M3", low, y - self.TRACK / 2, high, y + self.TRACK / 2)
            for index, column in pins[net]:
                # A may land on either outer column; take the one nearest the track's middle
                choices = [column] if column == 1 else list(range(0, len(gate.n.columns), 2))
                x = min((index * self.pitch + gate.column_x(c, y) for c in choices), key=lambda x: abs(x - (low + high) / 2))
                via(cell, x, y, "M1", "M3")
        self.spans = spans


# capacitor array

class CapArray:
    """Cs1 and Cint1 units in one common-centroid array inside a ring of shorted dummy units.

    Each side has its Cs unit in the middle column with its two Cint units on either side, the
    positive side in the upper row and the negative side in the lower one. Top plates leave in
    TopMetal1 and bottom plates in Metal4 along the channels between the rows.
    """

    GAP = 1.8            # between unit MIMs in a row, leaving 0.6 um between Metal5 plates
    TM1_CLEAR = 1.49     # TopMetal1 line to a MIM edge, the top plate being inset 0.15 um
    TIE = 2.0            # Metal5 reach beyond the MIM for a dummy's TopVia1

    def __init__(self, name, elements, upper, lower):
        self.cell = gdstk.Cell(name)
        sizes = {(microns(params["w"]), microns(params["l"])) for _, _, params in
                 (elements[instance] for instance in upper + lower)}
        if len(sizes) != 1:
            raise ValueError("the array needs units of one size")
        self.size = size = sizes.pop()[0]
        unit = kit_cell("cmim", w=f"{size:g}u", l=f"{size:g}u")
        columns = len(upper) + 2

        # channels: one TopMetal1 line in each outer one, two in the middle
        lane = 1.64 + 2 * self.TM1_CLEAR
        x = [index * (size + self.GAP) for index in range(columns)]
        y = [0.0]
        for gap in (lane, lane + 2 * 1.64, lane):
            y.append(y[-1] + size + gap)
        self.x, self.y = x, [snap(value) for value in y]
        self.ports = {}
        for row in range(4):
            for column in range(columns):
                self.cell.add(gdstk.Reference(unit, (x[column], self.y[row])))
        self._dummies(columns)
        middle = len(upper) // 2
        self._row(elements, upper, row=2, middle=middle)
        self._row(elements, lower, row=1, middle=middle)

    def _tie(self, column, row, side):
        """Short a dummy unit's plates through a TopVia1 beside the MIM."""
        size, x0, y0 = self.size, self.x[column], self.y[row]
        centre = {"left": (x0 - 1.3, y0 + size / 2), "right": (x0 + size + 1.3, y0 + size / 2),
                  "down": (x0 + size / 2, y0 - 1.3), "up": (x0 + size / 2, y0 + size + 1.3)}[side]
        cx, cy = centre
        if side in ("left", "right"):
            edge = x0 if side == "left" else x0 + size
            outer = edge - self.TIE if side == "left" else edge + self.TIE
            rect(self.cell, "M5", edge, cy - 1.0, outer, cy + 1.0)
            rect(self.cell, "TM1", edge + (1 if side == "left" else -1), cy - 0.82, cx + (0.63 if side == "right" else -0.63), cy + 0.82)
        else:
            edge = y0 if side == "down" else y0 + size
            outer = edge - self.TIE if side == "down" else edge + self.TIE
            rect(self.cell, "M5", cx - 1.0, edge, cx + 1.0, outer)
            rect(self.cell, "TM1", cx - 0.82, edge + (1 if side == "down" else -1), cx + 0.82, cy + (0.63 if side == "up" else -0.63))
        cut_array(self.cell, "TopVia1", cx, cy)

    def _dummies(self, columns):
        size, cell = self.size, self.cell
        last = columns - 1
        self.dummy_ties = []
        for column in range(columns):
            self._tie(column, 3, "up")
            self._tie(column, 0, "down")
            self.dummy_ties.append((self.x[column] + size / 2, self.y[3] + size + self.TIE))
        for row in (1, 2):
            self._tie(0, row, "left")
            self._tie(last, row, "right")
        # bridges join every dummy into one ring
        for row in (0, 3):
            y0 = self.y[row]
            for column in range(last):
                rect(cell, "M5", self.x[column] + size, y0 + size / 2 - 2, self.x[column + 1], y0 + size / 2 + 2)
        for column in (0, last):
            xm = self.x[column] + size / 2
            rect(cell, "M5", xm - 2, self.y[2] + size, xm + 2, self.y[3])
            rect(cell, "M5", xm - 2, self.y[0] + size, xm + 2, self.y[1])
            rect(cell, "M5", xm - 2, self.y[1] + size, xm + 2, self.y[2])

    def _row(self, elements, instances, row, middle):
        """One row of active units; row 2 sends its lines up and right, row 1 down and right."""
        size, cell = self.size, self.cell
        upper = row == 2
        y0 = self.y[row]
        edge = y0 + size if upper else y0
        outward = 1 if upper else -1
        # summing (or top) line and output (bottom) line in the outer channel
        top_line = (edge + outward * self.TM1_CLEAR, edge + outward * (self.TM1_CLEAR + 1.64))
        bottom_line = (edge + outward * 0.9, edge + outward * 1.9)
        # Cs lines in the middle channel, the upper row's nearer its own units
        inner = y0 if upper else y0 + size
        cs_top = (inner - outward * self.TM1_CLEAR, inner - outward * (self.TM1_CLEAR + 1.64))
        cs_bottom = (inner - outward * 1.0, inner - outward * 2.0)
        right = self.x[-1] + size + self.TIE + 0.5
        left = self.x[0] - self.TIE - 0.5
        for index, instance in enumerate(instances):
            (top, bottom), _, _ = elements[instance]
            x0 = self.x[index + 1]
            if index == middle:
                # top plate to a line running right, bottom plate to one running left
                self._top_stub(x0 + size - 4.0, x0 + size - 1.0, inner, cs_top)
                self._line(top, "TM1", x0 + size - 4.0, right, cs_top)
                self._bottom_tab(x0 + 1.0, x0 + 4.0, inner, cs_bottom)
                self._line(bottom, "M4", left, x0 + 4.0, cs_bottom)
            else:
                self._top_stub(x0 + size / 2 + 1.0, x0 + size / 2 + 4.0, edge, top_line)
                self._line(top, "TM1", self.x[1] + size / 2 + 1.0, right, top_line)
                self._bottom_tab(x0 + 1.0, x0 + 4.0, edge, bottom_line)
                self._line(bottom, "M4", self.x[1] + 1.0, right, bottom_line)

    def _top_stub(self, x0, x1, edge, line):
        far = max(line, key=lambda v: abs(v - edge))
        rect(self.cell, "TM1", x0, edge - (1.0 if far > edge else -1.0), x1, far)

    def _bottom_tab(self, x0, x1, edge, line):
        far = max(line, key=lambda v: abs(v - edge))
        rect(self.cell, "M5", x0, edge, x1, far)
        low, high = sorted(line)
        via(self.cell, (x0 + x1) / 2, (low + high) / 2, "M4", "M5", columns=fit(x1 - x0, "Via4"), rows=fit(high - low, "Via4"))

    def _line(self, net, layer, x0, x1, line):
        low, high = sorted(line)
        rect(self.cell, layer, x0, low, x1, high)
        end = x0 if x0 < self.x[0] else x1
        self.ports.setdefault(net, (end, (low + high) / 2, layer))


def small_cap(cell, size, x0, y0):
    """A MIM unit with its lower-left MIM corner at (x0, y0) and its top plate brought out to the right.

    Returns the Metal4 landing points of the bottom plate (under its lower edge) and of the top plate.
    """
    cell.add(gdstk.Reference(kit_cell("cmim", w=f"{size:g}u", l=f"{size:g}u"), (x0, y0)))
    bottom = (snap(x0 + 0.5), snap(y0 - 0.3))
    via(cell, *bottom, "M4", "M5")
    top = (snap(x0 + size + 1.45), snap(y0 + size / 2))
    via(cell, *top, "M4", "TM1")
    rect(cell, "TM1", x0 + size - 1.0, top[1] - 0.82, top[0], top[1] + 0.82)
    return bottom, top


class CmfbBlock:
    """The CMFB's switches in one bank, each set capacitor below the four switches that serve it,
    and the two sensing capacitors right of the bank on the tracks that leave it."""

    def __init__(self, gate, elements, ports, exits):
        self.cell = gdstk.Cell("cmfb_switches")
        caps = {name: element for name, element in elements.items() if element[1] == "cap_cmim"}
        switches = {name: element for name, element in elements.items() if element[1] != "cap_cmim"}
        local = {name: element for name, element in caps.items() if not set(element[0]) & set(ports)}
        sensing = {name: element for name, element in caps.items() if name not in local}
        order = []
        for name in sorted(local):
            (top, bottom), _, _ = local[name]
            for net in (bottom, top):
                order += [switch for switch in sorted(switches) if net in switches[switch][0][:2] and switch not in order]
        order += [switch for switch in sorted(switches) if switch not in order]
        rows = [(switch, *switches[switch][0][:4]) for switch in order]
        self.bank = bank = Bank("cmfb_bank", gate, rows, exits)
        self.cell.add(gdstk.Reference(bank.cell))
        self.busy = []

        # set capacitors under their switches
        base = bank.bus_bottom - 2.5
        for name in sorted(local):
            (top, bottom), _, params = local[name]
            size = microns(params["w"])
            low, high = bank.spans[bottom]
            x_bottom = snap(low + 0.5)
            bottom_point, top_point = small_cap(self.cell, size, x_bottom - 0.5, base - size)
            self._drop(x_bottom, bank.tracks[bottom], [bottom_point])
            low, high = bank.spans[top]
            x_top = snap(min(max(top_point[0], low + 0.5), high - 0.5))
            jog = base + 1.2
            self._drop(x_top, bank.tracks[top], [(x_top, jog), (top_point[0], jog), top_point])

        # sensing capacitors on the tracks that leave the bank on the right
        x = bank.x1 + 1.5
        for name in sorted(sensing):
            (top, bottom), _, params = sensing[name]
            size = microns(params["w"])
            bottom_point, top_point = small_cap(self.cell, size, x + 0.5, base - size)
            self._drop(bottom_point[0], bank.tracks[bottom], [bottom_point])
            self._drop(top_point[0], bank.tracks[top], [top_point])
            x = top_point[0] + 0.82 + 1.64 + 0.5
        self.right = snap(x)

        for net, y in bank.buses.items():
            rect(self.cell, "M3", bank.x1 - 0.2, y - 0.2, self.right, y + 0.2)

        self.ports = {}
        for net, side in exits.items():
            y = bank.tracks[net]
            if side == "right":
                rect(self.cell, "M3", bank.x1 - 0.2, y - 0.2, self.right, y + 0.2)
                self.ports[net] = (self.right, y, "M3")
            else:
                self.ports[net] = (bank.x0, y, "M3")

    def _drop(self, x, y, points):
        """Metal4 from a track down to a capacitor landing."""
        wire(self.cell, "M4", [(x, y)] + points, 0.4)
        via(self.cell, x, y, "M3", "M4")
        self.busy += [x] + [point[0] for point in points]


# OTA

SUPPLIES = ("VDD", "VSS")


class Unit:
    """One placed PCell: a device's share of fingers, or a dummy with every terminal on the rail."""

    def __init__(self, device, mos, drain, gate, source):
        self.device, self.mos = device, mos
        self.drain, self.gate, self.source = drain, gate, source
        self.x = 0.0

    def column_nets(self):
        return [self.source if index % 2 == 0 else self.drain for index in range(len(self.mos.columns))]


class Row:
    """Units side by side with their gate bars up, a tap strip below and Metal2 tracks.

    Source and drain tracks run over the devices, gate tracks above them. A net reaches other
    rows through a Metal3 column, so every track spans its pins and that column.
    """

    SPACE = 0.5

    def __init__(self, kind, units, tap):
        self.kind, self.units, self.tap = kind, units, tap
        x = 0.0
        for unit in units:
            unit.x = snap(x)
            x += unit.mos.active[2] + self.SPACE
        width = x - self.SPACE
        for unit in units:
            unit.x = snap(unit.x - width / 2)
        self.left, self.right = -width / 2, width / 2
        self.height = max(unit.mos.height for unit in units)
        self.gate_nets = list(dict.fromkeys(unit.gate for unit in units if unit.device))
        self.gate_pitch = 0.8
        self.y = 0.0

    def pins(self):
        """Source and drain pins {net: [(x, height)]}, those on a supply left out."""
        found = {}
        for unit in self.units:
            if not unit.device:
                continue
            for column, net in zip(unit.mos.columns, unit.column_nets()):
                if net in SUPPLIES:
                    continue
                found.setdefault(net, []).append((unit.x + column, unit.mos.height))
        return found

    def gate_pins(self):
        found = {}
        for unit in self.units:
            if unit.device:
                found.setdefault(unit.gate, []).append(unit.x + (unit.mos.gate_x[0] + unit.mos.gate_x[1]) / 2)
        return found

    def gate_track_y(self, index):
        return self.height + 1.0 + index * self.gate_pitch

    @property
    def top(self):
        return self.gate_track_y(len(self.gate_nets) - 1) + 0.2 if self.gate_nets else self.height + 0.62

    bottom = -0.8


class Ota:
    """Folded-cascode OTA in five rows: pMOS sources, pMOS cascodes, input pair, nMOS cascodes, sinks.

    Each row is interdigitated around its centre, with the devices of one finger count in the middle
    between dummies and the single-finger bias devices outside them. The input pair sits in its own
    well, tied to TAIL, as two halves of each device in ABBA order.
    """

    def __init__(self, elements, exits):
        self.cell = gdstk.Cell("ota")
        devices = {name: element for name, element in elements.items() if element[1].startswith("sg13_hv_")}
        pair = [name for name, element in devices.items() if element[1].endswith("pmos") and element[0][3] not in SUPPLIES]
        tail_net = devices[pair[0]][0][3]
        tail = [name for name, element in devices.items() if element[0][0] == tail_net and name not in pair]
        tail_gate = devices[tail[0]][0][1]
        rows = []
        p_top = [n for n, e in devices.items() if e[1].endswith("pmos") and n not in pair and e[0][1] == tail_gate]
        p_cascode = [n for n, e in devices.items() if e[1].endswith("pmos") and n not in pair and n not in p_top]
        n_cascode = [n for n, e in devices.items() if e[1].endswith("nmos") and e[0][2] != "VSS"]
        n_bottom = [n for n, e in devices.items() if e[1].endswith("nmos") and e[0][2] == "VSS"]
        rows.append(self._row("p", p_top, devices, "VDD"))
        rows.append(self._row("p", p_cascode, devices, "VDD"))
        rows.append(self._pair_row(pair, devices, tail_net))
        rows.append(self._row("n", n_cascode, devices, "VSS"))
        rows.append(self._row("n", n_bottom, devices, "VSS"))
        self.rows = rows
        self._stack()
        for row in rows:
            self._draw_row(row)
        self._wire(exits)
        self._wells()
        for net, (x, y, layer) in self.ports.items():
            label(self.cell, layer, net, x, y)

    # row contents

    def _mos(self, kind, element, fingers):
        width, length, count = mos_size(element)
        return mos(kind, snap(width / count) * fingers, length, fingers)

    def _row(self, kind, names, devices, rail):
        main = [name for name in sorted(names) if mos_size(devices[name])[2] > 1]
        extras = [name for name in sorted(names) if name not in main]
        shares = {}
        for name in main:
            count = mos_size(devices[name])[2]
            unit = 2 if count % 4 == 0 else 1
            shares[name] = [unit] * (count // unit)
        left = []
        taken = {name: 0 for name in main}
        while any(taken[name] < len(shares[name]) // 2 for name in main):
            for name in main:
                if taken[name] < len(shares[name]) // 2:
                    left.append(name)
                    taken[name] += 1
        centre = [name for name in main if len(shares[name]) % 2]
        order = left + centre + left[::-1]

        def unit_of(name):
            drain, gate, source, _ = devices[name][0]
            return Unit(name, self._mos(kind, devices[name], shares[name][0]), drain, gate, source)

        units = [unit_of(name) for name in order]
        dummy = units[0].mos
        units = [Unit(None, dummy, rail, rail, rail)] + units + [Unit(None, dummy, rail, rail, rail)]
        for index, name in enumerate(extras):
            drain, gate, source, _ = devices[name][0]
            extra = Unit(name, self._mos(kind, devices[name], mos_size(devices[name])[2]), drain, gate, source)
            if index % 2:
                units.append(extra)
            else:
                units.insert(0, extra)
        return Row(kind, units, rail)

    def _pair_row(self, pair, devices, tail_net):
        halves = {}
        for name in pair:
            count = mos_size(devices[name])[2]
            if count % 2:
                raise ValueError(f"{name} needs an even finger count to be split in two halves")
            halves[name] = count // 2
        first, second = sorted(pair)
        units = []
        for name in (first, second, second, first):
            drain, gate, source, _ = devices[name][0]
            units.append(Unit(name, self._mos("p", devices[name], halves[name]), drain, gate, source))
        dummy = units[0].mos
        units = [Unit(None, dummy, tail_net, tail_net, tail_net)] + units + [Unit(None, dummy, tail_net, tail_net, tail_net)]
        row = Row("p", units, tail_net)
        # The two input tracks run side by side to the cell's edge, so they are spread apart to keep
        # the coupling between the summing nodes down.
        row.gate_pitch = 2.0
        return row

    # placement

    def _stack(self):
        rows = self.rows
        rows[0].y = 0.0
        for above, below in zip(rows, rows[1:]):
            y = above.y + above.bottom - 0.6 - below.top
            if above.kind == "p" and below.kind == "p" and above.tap != below.tap:
                y = min(y, above.y + above.bottom - 0.62 - 1.8 - below.height - 0.62)
            if above.kind == "p" and below.kind == "n":
                y = min(y, above.y + above.bottom - 0.62 - 0.62 - below.height)
            below.y = snap(y)

    def _draw_row(self, row):
        cell, y0 = self.cell, row.y
        for unit in row.units:
            mos, x = unit.mos, unit.x
            cell.add(gdstk.Reference(mos.cell, (x, y0)))
            nets = unit.column_nets()
            for (sx0, _, sx1, _), net in zip(mos.strips, nets):
                if net == row.tap:
                    rect(cell, "M1", x + sx0, y0 - 0.6, x + sx1, y0 + 0.1)
            if not unit.device:
                bar = y0 + mos.gate_y
                rect(cell, "M1", x + mos.strips[0][0], bar - 0.13, x + mos.strips[-1][2], bar + 0.13)
                for sx0, _, sx1, _ in mos.strips:
                    rect(cell, "M1", x + sx0, y0 + mos.height - 0.1, x + sx1, bar)
        # tap strip
        x0, x1 = row.left - 0.3, row.right + 0.3
        rect(cell, "Activ", x0, y0 - 0.8, x1, y0 - 0.5)
        rect(cell, "M1", x0, y0 - 0.78, x1, y0 - 0.52)
        cut_array(cell, "Cont", (x0 + x1) / 2, y0 - 0.65, int((x1 - x0 - 0.3) // 0.34), 1)
        if row.kind == "n":
            rect(cell, "pSD", x0 - 0.03, y0 - 0.83, x1 + 0.03, y0 - 0.47)
        else:
            rect(cell, "pSD", row.left - 0.18, y0 - 0.4, row.right + 0.18, y0 + row.height + 0.4)

    def _wells(self):
        cell = self.cell
        low = min(row.y + row.bottom for row in self.rows) - 1.0
        high = max(row.y + row.top for row in self.rows) + 1.0
        left = min(row.left for row in self.rows) - 1.5
        right = max(row.right for row in self.rows) + 1.5
        rect(cell, "ThickGateOx", left, low, right, high)
        groups = {}
        for row in self.rows:
            if row.kind == "p":
                groups.setdefault(row.tap, []).append(row)
        for rows in groups.values():
            rect(cell, "NWell", min(r.left for r in rows) - 0.92, min(r.y for r in rows) - 1.42,
                 max(r.right for r in rows) + 0.92, max(r.y + r.height for r in rows) + 0.62)

    # wiring

    def _wire(self, exits):
        cell, rows = self.cell, self.rows
        left_edge = min(row.left for row in rows) - 1.5
        right_edge = max(row.right for row in rows) + 1.5
        self.edges = (left_edge, right_edge)

        # one entry for every track: (row, "sd" or "gate", net)
        tracks = []
        for index, row in enumerate(rows):
            tracks += [(index, "sd", net) for net in row.pins()]
            tracks += [(index, "gate", net) for net in row.gate_nets]
        places = {}
        for index, kind, net in tracks:
            places.setdefault(net, []).append((index, kind))

        def partner(net):
            twin = net[:-1] + {"P": "N", "N": "P"}.get(net[-1], "")
            return twin if twin != net and twin in places else None

        # Metal3 columns for nets on more than one track, placed near their pins; the two halves of
        # a differential node keep a spare column between them
        columns = {}

        def free(net, x):
            twin = columns.get(partner(net))
            return all(abs(x - other) >= 1.0 for other in columns.values()) and (twin is None or abs(x - twin) >= 2.0)

        for net in sorted(places, key=lambda net: (-len({i for i, _ in places[net]}), net)):
            if len(places[net]) < 2:
                continue
            centres = []
            for index, kind in places[net]:
                row = rows[index]
                xs = [x for x, _ in row.pins()[net]] if kind == "sd" else row.gate_pins()[net]
                centres.append(sum(xs) / len(xs))
            wanted = sum(centres) / len(centres)
            tries = (wanted + sign * step for step in itertools.count(0, 0.25) for sign in (1, -1))
            columns[net] = snap(next(x for x in tries if free(net, x)))

        # source and drain tracks
        self.ports = {}
        heights = {}
        for index, row in enumerate(rows):
            pins = row.pins()
            spans = {}
            for net, found in pins.items():
                xs = [x for x, _ in found] + ([columns[net]] if net in columns else [])
                low, high = min(xs) - 0.3, max(xs) + 0.3
                side = exits.get(net)
                if side and side[1] == index and side[2] == "sd":
                    low, high = (left_edge, high) if side[0] == "left" else (low, right_edge)
                spans[net] = (low, high)
            rows_y = []
            y = 0.4
            while y <= row.height - 0.35:
                rows_y.append(snap(y))
                y += 0.8
            used = {y: [] for y in rows_y}
            placed = {}
            order = sorted(pins, key=lambda net: (min(h for _, h in pins[net]), spans[net][0]))
            for net in order:
                limit = min(h for _, h in pins[net]) - 0.35
                low, high = spans[net]
                for y in rows_y:
                    near = partner(net) in placed and abs(placed[partner(net)] - y) < 1.0
                    if y <= limit and not near and all(high + 0.5 < a or low - 0.5 > b for a, b in used[y]):
                        used[y].append((low, high))
                        placed[net] = y
                        break
                else:
                    raise ValueError(f"OTA row {index} has no track left for {net}")
                yy = row.y + y
                rect(cell, "M2", low, yy - 0.2, high, yy + 0.2)
                for x, _ in pins[net]:
                    via(cell, x, yy, "M1", "M2")
                if net in columns:
                    via(cell, columns[net], yy, "M2", "M3")
                    heights.setdefault(net, []).append(yy)
                if exits.get(net, (None, None, None))[1:] == (index, "sd"):
                    self.ports[net] = (low if exits[net][0] == "left" else high, yy, "M2")

            # gate tracks
            gate_pins = row.gate_pins()
            for k, net in enumerate(row.gate_nets):
                yy = row.y + row.gate_track_y(k)
                xs = gate_pins[net] + ([columns[net]] if net in columns else [])
                low, high = min(xs) - 0.3, max(xs) + 0.3
                side = exits.get(net)
                if side and side[1] == index and side[2] == "gate":
                    low, high = (left_edge, high) if side[0] == "left" else (low, right_edge)
                    self.ports[net] = (low if side[0] == "left" else high, yy, "M2")
                rect(cell, "M2", low, yy - 0.2, high, yy + 0.2)
                for unit in row.units:
                    if unit.device and unit.gate == net:
                        x = unit.x + (unit.mos.gate_x[0] + unit.mos.gate_x[1]) / 2
                        wire(cell, "M1", [(x, row.y + unit.mos.gate_y), (x, yy)], 0.26)
                        via(cell, x, yy, "M1", "M2")
                if net in columns:
                    via(cell, columns[net], yy, "M2", "M3")
                    heights.setdefault(net, []).append(yy)

        for net, x in columns.items():
            ys = heights[net]
            rect(cell, "M3", x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)

        # supply rails on the right, each tap strip of a supply row reaching its rail
        rail_x = snap(right_edge + 1.0)
        rails = {}
        for row in rows:
            if row.tap in SUPPLIES:
                y = row.y - 0.65
                rect(cell, "M1", row.right + 0.3, y - 0.13, rail_x + 0.3, y + 0.13)
                via(cell, rail_x, y, "M1", "M3", rows=1, columns=2)
                rails.setdefault(row.tap, []).append(y)
        top = max(row.y + row.top for row in rows) + 1.0
        bottom = min(row.y + row.bottom for row in rows) - 1.0
        for net, ys in rails.items():
            low, high = (min(ys), top) if net == "VDD" else (bottom, max(ys))
            rect(cell, "M3", rail_x - 0.5, low, rail_x + 0.5, high)
            self.ports[net] = (rail_x, high if net == "VDD" else low, "M3")


# first integrator

OTA_EXITS = {"INP": ("left", 2, "gate"), "INN": ("left", 2, "gate"), "OUTP": ("left", 3, "sd"), "OUTN": ("left", 3, "sd"),
             "CMC": ("left", 4, "gate"), "CMREF": ("left", 4, "sd"), "IBIAS": ("right", 4, "gate")}


def place(parent, child, x, y):
    parent.add(gdstk.Reference(child, (snap(x), snap(y))))


class Integrator:
    """integrator1 with the OTA on the right, the capacitor array on the left between the left-plate
    switches and the right-plate switches, and the CMFB under the right-plate switches.

    Two vertical channels carry the wiring between the blocks: channel A between the array and the
    right-plate switches, channel B between those switches and the OTA.
    """

    PITCH = 1.2

    def __init__(self):
        circuits = read_subcircuits("tgate", "cmfb", "ota", "integrator1")
        self.elements = elements = circuits["integrator1"]
        self.cell = cell = gdstk.Cell("integrator1")
        gate = Tgate("tgate", circuits["tgate"])

        # the OTA sets the origin
        ota_nodes = elements["XOTA"][0]
        self.ota_net = dict(zip(ports("ota"), ota_nodes))
        self.ota = Ota(circuits["ota"], OTA_EXITS)
        place(cell, self.ota.cell, 0, 0)
        ota_port = {self.ota_net[name]: point for name, point in self.ota.ports.items()}

        # switch banks
        switches = {name: element for name, element in elements.items() if element[1] == "tgate"}

        def row(name):
            a, b, en, enb = switches[name][0][:4]
            return (name, a, b, en, enb)

        left = {"LEFTP", "LEFTN"}
        right = {"RIGHTP", "RIGHTN"}
        summing = set(self.ota_net[name] for name in ("INP", "INN"))
        left_p = [n for n in switches if "LEFTP" in switches[n][0][:2]]
        left_n = [n for n in switches if "LEFTN" in switches[n][0][:2]]

        def other(name, plate):
            return [net for net in switches[name][0][:2] if net != plate][0]

        order_l = sorted(left_p, key=lambda n: (other(n, "LEFTP"), n)) + \
            sorted(left_n, key=lambda n: (other(n, "LEFTN"), n), reverse=True)
        exits_l = {net: "left" for n in order_l for net in switches[n][0][:2] if net not in left}
        exits_l.update({net: "right" for net in left})
        self.bank_l = Bank("switches_left", gate, [row(n) for n in order_l], exits_l)

        order_r = sorted([n for n in switches if set(switches[n][0][:2]) & right],
                         key=lambda n: (bool(set(switches[n][0][:2]) & summing), n))
        exits_r = {net: "left" for n in order_r for net in switches[n][0][:2] if net not in summing}
        exits_r.update({net: "right" for net in summing})
        self.bank_r = Bank("switches_right", gate, [row(n) for n in order_r], exits_r)
        self.vcmi = [net for net in exits_r if net not in right and net not in summing]

        cmfb_nodes = elements["XCMFB"][0]
        self.cmfb_net = dict(zip(ports("cmfb"), cmfb_nodes))
        cmfb_exits = {"OUTP": "right", "OUTN": "right", "CMC": "right", "CMREF": "right", "VCM": "left"}
        models = {element[1] for element in circuits["cmfb"].values() if element[1] != "cap_cmim"}
        if len(models) != 1:
            raise ValueError("the CMFB's switches need to be one cell")
        model = models.pop()
        cmfb_gate = gate if model == "tgate" else Tgate(model, read_subcircuits(model)[model])
        self.cmfb = CmfbBlock(cmfb_gate, circuits["cmfb"], list(self.cmfb_net), cmfb_exits)

        # capacitor array: Cs in the middle of each row, Cint either side
        caps = {name: element for name, element in elements.items() if element[1] == "cap_cmim"}
        upper = self._array_row(caps, "RIGHTP")
        lower = self._array_row(caps, "RIGHTN")
        self.array = CapArray("capacitors", caps, upper, lower)

        self._place(ota_port)
        self._wire(ota_port)
        self._supplies()
        self._labels()

    def _array_row(self, caps, plate):
        """Cs units of one side between its Cint units."""
        summing = {self.ota_net["INP"], self.ota_net["INN"]}
        joined = [net for element in self.elements.values() if element[1] == "tgate" and plate in element[0][:2]
                  for net in element[0][:2] if net in summing]
        sampling = sorted(name for name, element in caps.items() if element[0][0] == plate)
        integrating = sorted(name for name, element in caps.items() if element[0][0] == joined[0])
        half = len(integrating) // 2
        return integrating[:half] + sampling + integrating[half:]

    def _place(self, ota_port):
        cell, ota, bank_r, bank_l, array, cmfb = self.cell, self.ota, self.bank_r, self.bank_l, self.array, self.cmfb
        sump, sumn = self.ota_net["INN"], self.ota_net["INP"]
        outp, outn = self.ota_net["OUTP"], self.ota_net["OUTN"]

        # channel B, right of the right-plate switches
        ota_left = ota.edges[0]
        width_b = 1.0 + 4 * self.PITCH + 2 * 1.0 + 1.0
        right_end = snap(ota_left - width_b)
        self.x_r = snap(right_end - bank_r.x1)
        self.y_r = snap(ota_port[sump][1] - bank_r.tracks[sump])
        place(cell, bank_r.cell, self.x_r, self.y_r)
        x = right_end + 1.0
        self.column = {}
        for net in (sump, sumn, outp, outn):
            self.column[net] = snap(x)
            x += self.PITCH
        for net in (self.ota_net["CMC"], self.ota_net["CMREF"]):
            self.column[net] = snap(x)
            x += 1.0

        # channel A, left of the right-plate switches: supplies, phases, then the right plates
        x = self.x_r + bank_r.x0 - 1.0
        for net in ("VSS", "VDD"):
            self.column[("right", net)] = snap(x)
            x -= self.PITCH
        self.phases = list(bank_r.buses)
        self.x_c = snap(right_end - cmfb.right)
        busy = [self.x_c + other for other in cmfb.busy]
        for net in self.phases:
            while any(abs(x - other) < 0.9 for other in busy):
                x -= 0.2
            self.column[("phase", net)] = snap(x)
            x -= self.PITCH
        x -= 0.5
        for net in ("RIGHTP", "RIGHTN"):
            self.column[net] = snap(x)
            x -= 2.0
        port_x, port_y, _ = array.ports["RIGHTP"]
        self.x_a = snap(x - 1.0 - port_x)
        self.y_a = snap(self.y_r + bank_r.tracks["RIGHTP"] - port_y)
        place(cell, array.cell, self.x_a, self.y_a)
        box = array.cell.bounding_box()
        array_bottom = self.y_a + box[0][1]

        # CMFB under the right-plate switches, its tracks leaving into channel B
        bank_r_bottom = self.y_r + bank_r.bus_bottom
        self.y_c = snap(min(array_bottom, bank_r_bottom) - 3.0 - cmfb.bank.bus_top)
        place(cell, cmfb.cell, self.x_c, self.y_c)

        # left-plate switches, LEFTP level with the array's line
        port_x, port_y, _ = array.ports["LEFTP"]
        self.x_l = snap(self.x_a + port_x - 3.5 - bank_l.x1)
        self.y_l = snap(self.y_a + port_y - bank_l.tracks["LEFTP"])
        place(cell, bank_l.cell, self.x_l, self.y_l)

    def _wire(self, ota_port):
        cell, bank_r, bank_l, array, cmfb = self.cell, self.bank_r, self.bank_l, self.array, self.cmfb
        sump, sumn = self.ota_net["INN"], self.ota_net["INP"]
        outp, outn = self.ota_net["OUTP"], self.ota_net["OUTN"]
        ota_left = self.ota.edges[0]
        right_end = self.x_r + bank_r.x1

        def array_port(net):
            x, y, layer = array.ports[net]
            return (self.x_a + x, self.y_a + y, layer)

        def cmfb_port(role):
            x, y, layer = cmfb.ports[role]
            return (self.x_c + x, self.y_c + y, layer)

        # summing nodes: the positive one runs straight from its switches into the OTA
        y_sump = self.y_r + bank_r.tracks[sump]
        x_ota, y_ota, _ = ota_port[sump]
        wire(cell, "M3", [(right_end, y_sump), (x_ota, y_ota)], 0.4)
        stack(cell, x_ota, y_ota, "M3", "M2")
        zroute(cell, array_port(sump), (self.column[sump], y_sump, "M3"), self.column[sump], "TM1", "M5", "M3")
        y_sumn = self.y_r + bank_r.tracks[sumn]
        x_ota, y_ota, _ = ota_port[sumn]
        zroute(cell, array_port(sumn), (x_ota, y_ota, "M2"), self.column[sumn], "TM1", "M5", "M3")
        zroute(cell, (right_end, y_sumn, "M3"), (self.column[sumn], y_sumn, "M5"), self.column[sumn], "M3", "M5", "M5")
        self._reach(self.column[sumn], "M5", [array_port(sumn)[1], y_ota, y_sumn])

        # outputs: array, OTA and CMFB on one Metal5 column each
        for net, role in ((outp, "OUTP"), (outn, "OUTN")):
            x = self.column[net]
            start = array_port(net)
            wire(cell, "M4", [start[:2], (x, start[1])], 0.4)
            stack(cell, x, start[1], "M4", "M5")
            x_ota, y_ota, _ = ota_port[net]
            wire(cell, "M3", [(x, y_ota), (x_ota, y_ota)], 0.4)
            stack(cell, x, y_ota, "M5", "M3")
            stack(cell, x_ota, y_ota, "M3", "M2")
            x_c, y_c, _ = cmfb_port(role)
            wire(cell, "M3", [(x_c, y_c), (x, y_c)], 0.4)
            stack(cell, x, y_c, "M3", "M5")
            self._reach(x, "M5", [start[1], y_ota, y_c])

        # common-mode control and reference
        for role in ("CMC", "CMREF"):
            net = self.ota_net[role]
            zroute(cell, cmfb_port(role), ota_port[net], self.column[net], "M3", "M4", "M3")

        # right plates
        for net in ("RIGHTP", "RIGHTN"):
            end = (self.x_r + bank_r.x0, self.y_r + bank_r.tracks[net], "M3")
            zroute(cell, array_port(net), end, self.column[net], "TM1", "M4", "M3")

        # left plates, LEFTN turning first
        right_l = self.x_l + bank_l.x1
        for offset, net in ((1.0, "LEFTN"), (2.2, "LEFTP")):
            start = (right_l, self.y_l + bank_l.tracks[net], "M3")
            zroute(cell, start, array_port(net), snap(right_l + offset), "M3", "M4", "M4")

        # phases shared by the right-plate switches and the CMFB
        low = self.x_c + cmfb.bank.x0 + 1.0
        high = self.x_c + cmfb.right - 1.0
        for net in self.phases:
            x = self.column[("phase", net)]
            if not low < x < high or any(abs(x - (self.x_c + other)) < 0.8 for other in cmfb.busy):
                raise ValueError(f"phase {net} can't drop onto the CMFB bus at x = {x:.2f}")
            y_top = self.y_r + bank_r.buses[net]
            y_bottom = self.y_c + cmfb.bank.buses[self.cmfb_net_of(net)]
            wire(cell, "M3", [(self.x_r + bank_r.x0, y_top), (x, y_top)], 0.4)
            stack(cell, x, y_top, "M3", "M5")
            wire(cell, "M5", [(x, y_top), (x, y_bottom)], 0.6)
            stack(cell, x, y_bottom, "M5", "M3")

    def cmfb_net_of(self, net):
        return {outer: inner for inner, outer in self.cmfb_net.items()}[net]

    def _reach(self, x, layer, ys):
        wire(self.cell, layer, [(x, min(ys)), (x, max(ys))], WIDTH[layer])

    def _supplies(self):
        cell, ota, bank_r, bank_l, cmfb, array = self.cell, self.ota, self.bank_r, self.bank_l, self.cmfb, self.array
        (_, bottom), (_, top) = cell.bounding_box()
        y_top, y_bottom = snap(top + 1.5), snap(bottom - 1.5)
        lines = {("VSS", "top"): y_top + 0.5, ("VDD", "top"): y_top + 2.5,
                 ("VSS", "bottom"): y_bottom - 0.5, ("VDD", "bottom"): y_bottom - 2.5}
        self.lines = lines

        # OTA rails
        for net, side in (("VDD", "top"), ("VSS", "bottom")):
            x, y, _ = ota.ports[net]
            y_line = lines[(net, side)]
            rect(cell, "M3", x - 0.5, min(y, y_line), x + 0.5, max(y, y_line))
            via(cell, x, y_line, "M3", "M4", columns=2, rows=2)

        # switch banks and CMFB: tap strips out to Metal5 columns, then to the nearest pair of lines
        def tie(bank, x0, y0, columns, side):
            for net, x in columns.items():
                y_tap = y0 + {"VSS": bank.vss, "VDD": bank.vdd}[net]
                rect(cell, "M1", x - 0.3, y_tap - 0.13, x0 + bank.x0 + 0.5, y_tap + 0.13)
                via(cell, x, y_tap, "M1", "M5")
                y_line = lines[(net, side)]
                rect(cell, "M5", x - 0.3, min(y_tap, y_line), x + 0.3, max(y_tap, y_line))
                via(cell, x, y_line, "M4", "M5")

        tie(bank_r, self.x_r, self.y_r, {net: self.column[("right", net)] for net in ("VSS", "VDD")}, "top")
        edge = self.x_c + cmfb.bank.x0
        tie(cmfb.bank, self.x_c, self.y_c, {"VSS": snap(edge - 2.0), "VDD": snap(edge - 3.2)}, "bottom")
        edge = self.x_l + bank_l.x0
        tie(bank_l, self.x_l, self.y_l, {"VSS": snap(edge - 1.5), "VDD": snap(edge - 2.7)}, "bottom")

        # dummy capacitors
        for x, y in array.dummy_ties:
            x, y = self.x_a + x, self.y_a + y
            y_line = lines[("VSS", "top")]
            rect(cell, "M5", x - 1.0, y, x + 1.0, y_line + 0.5)
            via(cell, x, y_line, "M4", "M5", columns=3, rows=2)

        # lines round everything, joined at both ends
        (left, _), (right, _) = cell.bounding_box()
        left, right = snap(left - 4.0), snap(right + 4.0)
        for (net, _), y in lines.items():
            rect(cell, "M4", left, y - 0.5, right, y + 0.5)
        for x, net in ((left + 0.5, "VDD"), (left + 2.5, "VSS"), (right - 0.5, "VDD"), (right - 2.5, "VSS")):
            low, high = lines[(net, "bottom")], lines[(net, "top")]
            rect(cell, "M5", x - 0.5, low - 0.5, x + 0.5, high + 0.5)
            for y in (low, high):
                via(cell, x, y, "M4", "M5", columns=2, rows=2)

    def _labels(self):
        cell, bank_l, bank_r, cmfb = self.cell, self.bank_l, self.bank_r, self.cmfb
        wanted = ports("integrator1")
        placed = set()

        def put(layer, net, x, y):
            if net in wanted and net not in placed:
                label(cell, layer, net, x, y)
                placed.add(net)

        for net, y in bank_l.tracks.items():
            put("M3", net, self.x_l + bank_l.x0 + 0.15, self.y_l + y)
        for net, y in bank_l.buses.items():
            put("M3", net, self.x_l + bank_l.x0 + 0.15, self.y_l + y)
        for inner, y in cmfb.bank.buses.items():
            put("M3", self.cmfb_net[inner], self.x_c + cmfb.bank.x0 + 0.15, self.y_c + y)
        x, y, layer = cmfb.ports["VCM"]
        put(layer, self.cmfb_net["VCM"], self.x_c + x + 0.15, self.y_c + y)
        for net in self.vcmi:
            put("M3", net, self.x_r + bank_r.x0 + 0.15, self.y_r + bank_r.tracks[net])
        for role in ("OUTP", "OUTN"):
            net = self.ota_net[role]
            x, y, _ = self.ota.ports[role]
            put("M3", net, x - 0.3, y)
        x, y, _ = self.ota.ports["IBIAS"]
        put("M2", self.ota_net["IBIAS"], x - 0.15, y)
        for net in ("VDD", "VSS"):
            put("M4", net, 0.0, self.lines[(net, "top")])

        # ports that no device uses still need a labelled piece of metal
        x = self.x_l + bank_l.x0 + 0.5
        y = self.y_l + bank_l.bus_bottom - 1.5
        for net in wanted:
            if net not in placed:
                rect(cell, "M3", x - 0.5, y - 0.2, x + 0.5, y + 0.2)
                put("M3", net, x, y)
                y -= 0.8


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build/layout/integrator1.gds"))
    args = parser.parse_args()
    design = Integrator()
    library = gdstk.Library("ocadelta", unit=1e-6, precision=1e-9)
    library.add(design.cell, *design.cell.dependencies(True))
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    (low_x, low_y), (high_x, high_y) = design.cell.bounding_box()
    print(f"{out}: integrator1 {high_x - low_x:.1f} x {high_y - low_y:.1f} um")


if __name__ == "__main__":
    main()
