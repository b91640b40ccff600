# cvcii drawn in three bands of device rows, with its wells, taps, straight wiring and port labels
# Run with `make layout`, or klayout -zz -r layout/cvcii.py [-rd gds=PATH] [-rd wells=PATH]

import os

import klayout.db as db

GDS_PATH = globals().get("gds", "build/gds/cvcii.gds")
WELLS_PATH = globals().get("wells", "spice/cvcii_wells.spice")

ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2, VIA2, METAL3 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
PSD, NWELL, NBULAY, THICKOX = (14, 0), (31, 0), (32, 0), (44, 0)
METAL2_TEXT, METAL3_TEXT = (10, 25), (30, 25)

TRACK_PITCH = 0.9
TRUNK_PITCH = 1.2
UNIT_GAP = 0.5
GROUP_GAP = 2.0
RING = 1.05
WELL_MARGIN_X, WELL_MARGIN_Y = 0.7, 0.8
TAP = 0.6
EDGE = 1.6
RAIL = 1.0

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("cvcii")


# Drawing

def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    top.shapes(layout.layer(*layer)).insert(db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))


def region(layer, shapes):
    top.shapes(layout.layer(*layer)).insert(shapes)


def label(layer, text, x, y):
    top.shapes(layout.layer(*layer)).insert(db.DText(text, snap(x), snap(y)))


def contacts(x0, y0, x1, y1):
    """Contacts along a tap's active, with Metal1 over them."""
    pitch = 0.34
    columns = max(1, int((x1 - x0 + 0.04) / pitch))
    rows = max(1, int((y1 - y0 + 0.04) / pitch))
    left = (x0 + x1 - (columns * pitch - 0.18)) / 2
    bottom = (y0 + y1 - (rows * pitch - 0.18)) / 2
    for i in range(columns):
        for j in range(rows):
            box(CONT, left + i * pitch, bottom + j * pitch, left + i * pitch + 0.16, bottom + j * pitch + 0.16)
    box(METAL1, left - 0.05, bottom - 0.05, left + columns * pitch - 0.13, bottom + rows * pitch - 0.13)


def ptap(x0, y0, x1, y1, inset=0.0):
    """A p-tap; inset keeps its contacts clear of the taps that it joins at its ends."""
    box(ACTIV, x0, y0, x1, y1)
    box(PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    box(METAL1, x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05)
    if x1 - x0 > y1 - y0:
        contacts(x0 + inset, y0, x1 - inset, y1)
    else:
        contacts(x0, y0 + inset, x1, y1 - inset)


def ntap(x0, y0, x1, y1):
    box(ACTIV, x0, y0, x1, y1)
    contacts(x0, y0, x1, y1)


def via1(x, y):
    box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)


def via2(x, y):
    box(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


# Schematic

def read_devices(path):
    devices = {}
    for line in open(path):
        words = line.split(";")[0].split()
        if words and words[0].startswith("XM"):
            values = dict(word.split("=") for word in words[6:])
            devices[words[0][1:]] = dict(zip(("d", "g", "s", "b"), words[1:5]), w=float(values["w"][:-1]))
    return devices


DEVICES = read_devices("spice/cvcii.spice")


# Devices

class Unit:
    """One PCell, with the nets of its fingers' gates and of its diffusions from left to right.
    A dummy finger takes its gate contact below the active, into the row's source and drain channel."""

    def __init__(self, kind, width, length, gates, diffusions, dummies=()):
        self.kind, self.width, self.length = kind, width, length
        self.gates, self.diffusions, self.dummies = gates, diffusions, set(dummies)
        self.pitch = length + 0.38
        self.span = len(gates) * self.pitch + 0.3
        self.x = 0.0

    def diffusion_x(self, j):
        return self.x + 0.15 + j * self.pitch

    def gate_x(self, j):
        return self.x + 0.34 + j * self.pitch + self.length / 2

    def land(self, below, above):
        for j, net in enumerate(self.diffusions):
            below.land(net, self.diffusion_x(j), 0.1)
        for j, net in enumerate(self.gates):
            if j in self.dummies:
                below.land(net, self.gate_x(j), -0.3)
            else:
                above.land(net, self.gate_x(j), self.width + 0.3)

    def draw(self, y):
        name = "nmosHV" if self.kind == "n" else "pmosHV"
        params = {"w": f"{self.width * len(self.gates):g}u", "l": f"{self.length:g}u", "ng": str(len(self.gates))}
        cell = layout.create_cell(name, "SG13_dev", params)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(self.x), snap(y))))
        for j in range(len(self.gates)):
            left, centre = self.x + 0.34 + j * self.pitch, self.gate_x(j)
            bottom = y - 0.53 if j in self.dummies else y + self.width
            cut = y - 0.46 if j in self.dummies else y + self.width + 0.3
            box(GATPOLY, left, bottom, left + self.length, bottom + 0.53)
            box(CONT, centre - 0.08, cut, centre + 0.08, cut + 0.16)
            box(METAL1, centre - 0.08, cut - 0.05, centre + 0.08, cut + 0.21)


def device_unit(kind, name, width, length, fingers):
    device = DEVICES[name]
    diffusions = [device["s"] if j % 2 == 0 else device["d"] for j in range(fingers + 1)]
    return Unit(kind, width, length, [device["g"]] * fingers, diffusions)


def group(kind, pattern, names, width, length, fingers, rail):
    """A common-centroid group, a letter a unit; D is a dummy wholly on the rail."""
    units = []
    for letter in pattern.split():
        if letter == "D":
            units.append(Unit(kind, width, length, [rail] * fingers, [rail] * (fingers + 1), range(fingers)))
        else:
            units.append(device_unit(kind, names[letter], width, length, fingers))
    return units


class SplitUnit:
    """A unit whose active breaks before its last dummy, which stands UNIT_GAP away on an active of its own."""

    def __init__(self, unit, dummy):
        self.parts = (unit, dummy)
        self.kind, self.width = unit.kind, unit.width
        self.span = unit.span + UNIT_GAP + dummy.span

    @property
    def x(self):
        return self.parts[0].x

    @x.setter
    def x(self, value):
        unit, dummy = self.parts
        unit.x = value
        dummy.x = value + unit.span + UNIT_GAP

    def land(self, below, above):
        for part in self.parts:
            part.land(below, above)

    def draw(self, y):
        unit, dummy = self.parts
        for part in self.parts:
            part.draw(y)
        if self.kind == "p":
            box(PSD, unit.x + unit.span, y - 0.4, dummy.x, y + self.width + 0.4)


def class_ab_unit(kind, name, width, length):
    """The device's fingers on one active with a dummy at each end, wholly on the source.
    Where the finger count is odd (M7, M8) the active ends in a drain, so it breaks there and the
    last dummy stands apart. Magic gives a dummy whose source and drain are one net that net's whole
    Metal1 area and perimeter as a source junction, which is harmless only on the body's net."""
    device = DEVICES[name]
    source = device["s"]
    fingers = round(device["w"] / width)
    inner = [source if j % 2 else device["d"] for j in range(1, fingers + 2)]
    if fingers % 2 == 0:
        return Unit(kind, width, length, [source] + [device["g"]] * fingers + [source], [source] + inner + [source], (0, fingers + 1))
    unit = Unit(kind, width, length, [source] + [device["g"]] * fingers, [source] + inner, (0,))
    return SplitUnit(unit, Unit(kind, width, length, [source], [source, source], (0,)))


# Wiring: a channel of Metal2 tracks beside each row, Metal1 stubs down or up into it,
# and a Metal3 trunk a net wherever it meets more than one channel, rail or strap

class Channel:
    def __init__(self, direction, clearance):
        self.direction, self.clearance = direction, clearance
        self.landings = []
        self.extents = {}
        self.level = {}
        self.edge = 0.0

    def holds(self, net):
        return net in self.extents

    def land(self, net, x, start):
        """A stub at x from start (above the row's foot) to the net's track."""
        self.landings.append((net, x, start))
        self.reach(net, x)

    def reach(self, net, x):
        low, high = self.extents.get(net, (x, x))
        self.extents[net] = (min(low, x), max(high, x))

    def pack(self):
        """Nets whose tracks do not overlap share a level."""
        ends = []
        for net, (low, high) in sorted(self.extents.items(), key=lambda item: item[1][0]):
            level = next((n for n, end in enumerate(ends) if low > end + 0.6), len(ends))
            if level == len(ends):
                ends.append(high)
            else:
                ends[level] = high
            self.level[net] = level
        self.tracks = len(ends)

    @property
    def height(self):
        return self.clearance + (self.tracks - 1) * TRACK_PITCH + 0.15

    def track_y(self, net):
        step = self.clearance + self.level[net] * TRACK_PITCH
        return self.edge - step if self.direction == "down" else self.edge + step

    def join(self, net, x):
        via2(x, self.track_y(net))
        return self.track_y(net)

    def draw(self, foot):
        last = {}
        for net, x, start in sorted(self.landings, key=lambda landing: landing[1]):
            y = self.track_y(net)
            box(METAL1, x - 0.08, foot + start, x + 0.08, y)
            # Neighbours on one net closer than the Via1 spacing share the first one's via.
            if net in last and x - last[net] < 0.45:
                box(METAL1, last[net], y - 0.145, x + 0.08, y + 0.145)
            else:
                via1(x, y)
                last[net] = x
        for net, (low, high) in self.extents.items():
            y = self.track_y(net)
            box(METAL2, low - 0.15, y - 0.15, high + 0.15, y + 0.15)


class Rail:
    def __init__(self, net):
        self.net, self.y = net, 0.0

    def holds(self, net):
        return net == self.net

    def join(self, net, x):
        via2(x, self.y)
        return self.y


class Strap(Rail):
    """The n-tap row at the foot of the top n-well, reached from a trunk through its own Metal2 pad."""

    def join(self, net, x):
        via1(x, self.y)
        box(METAL2, x - 0.2, self.y - 0.2, x + 0.2, self.y + 0.2)
        return super().join(net, x)


# The bottom and top bands

class Row:
    def __init__(self, kind, groups, clearance=1.0):
        self.kind = kind
        self.units, x = [], 0.0
        for members in groups:
            for unit in members:
                unit.x = x
                x += unit.span + UNIT_GAP
                self.units.append(unit)
            x += GROUP_GAP - UNIT_GAP
        self.span = x - GROUP_GAP
        self.height = max(unit.width for unit in self.units)
        self.below = Channel("down", clearance)
        self.above = Channel("up", clearance)
        self.y = 0.0

    def shift(self, dx):
        for unit in self.units:
            unit.x += dx

    def land(self):
        for unit in self.units:
            unit.land(self.below, self.above)

    def stack(self, y):
        """Puts the row's lowest track at y; returns the top of its gate channel."""
        self.y = y + self.below.height
        self.below.edge = self.y
        self.above.edge = self.y + self.height
        return self.above.edge + self.above.height

    def draw(self):
        for unit in self.units:
            unit.draw(self.y)
        first, last = self.units[0].x, self.units[-1].x + self.units[-1].span
        if self.kind == "n":
            box(THICKOX, first - 0.3, self.y - 0.65, last + 0.3, self.y + self.height + 0.65)
        else:
            box(THICKOX, first - 0.65, self.y - 0.65, last + 0.65, self.y + self.height + 0.65)
            box(PSD, first - 0.2, self.y - 0.4, last + 0.2, self.y + self.height + 0.4)
        self.below.draw(self.y)
        self.above.draw(self.y)


N_DRIVERS = [
    group("n", "D A B C C B A D", {"A": "MB1A", "B": "MS1A", "C": "MC1A"}, 4, 2, 1, "VSS"),
    group("n", "D A B B A D", {"A": "MNAA", "B": "MNCA"}, 1, 0.45, 1, "VSS"),
    group("n", "D A B B A D", {"A": "MNBA", "B": "MNDA"}, 1, 0.45, 1, "VSS"),
    group("n", "D A A B A A C C A A B A A D", {"A": "MB2A", "B": "MS2A", "C": "MC2A"}, 8, 2, 1, "VSS"),
]
N_CASCODES = [
    group("n", "D A B C C B A D", {"A": "MB1B", "B": "MS1B", "C": "MC1B"}, 8, 0.45, 2, "VSS"),
    group("n", "D A B B A D", {"A": "MNAB", "B": "MNCB"}, 3, 0.45, 1, "VSS"),
    group("n", "D A B B A D", {"A": "MNBB", "B": "MNDB"}, 3, 0.45, 1, "VSS"),
    group("n", "D A A B A A C C A A B A A D", {"A": "MB2B", "B": "MS2B", "C": "MC2B"}, 16, 0.45, 2, "VSS"),
]
P_CASCODES = [
    group("p", "D A B B A D", {"A": "MP1B", "B": "MQ1B"}, 8, 0.4, 4, "VDD"),
    group("p", "D A B B A D", {"A": "MPAB", "B": "MPCB"}, 6, 0.4, 1, "VDD"),
    group("p", "D A B B A D", {"A": "MPBB", "B": "MPDB"}, 6, 0.4, 1, "VDD"),
    group("p", "D A B B A D", {"A": "MP2B", "B": "MQ2B"}, 8, 0.4, 8, "VDD"),
]
P_DRIVERS = [
    group("p", "D A B B A D", {"A": "MP1A", "B": "MQ1A"}, 8, 2, 1, "VDD"),
    group("p", "D A B B A D", {"A": "MPAA", "B": "MPCA"}, 2, 0.4, 1, "VDD"),
    group("p", "D A B B A D", {"A": "MPBA", "B": "MPDA"}, 2, 0.4, 1, "VDD"),
    group("p", "D A B B A D", {"A": "MP2A", "B": "MQ2A"}, 8, 2, 2, "VDD"),
]


# The middle band: each class-AB device in its own well

class Well:
    """An isolated p-well (kind n) in an n-well ring on VDD, or an n-well (kind p), with a tap on the device's source."""

    def __init__(self, name, unit, tap_side):
        self.name, self.unit, self.tap_side = name, unit, tap_side
        self.source = DEVICES[name]["s"]
        self.ring = RING if unit.kind == "n" else 0.0
        self.span = unit.span + UNIT_GAP + 0.36 + 2 * WELL_MARGIN_X + 2 * self.ring
        self.x = 0.0

    def place(self, x):
        self.x = x
        inside = x + self.ring + WELL_MARGIN_X
        if self.tap_side == "left":
            self.tap_x = inside
            self.unit.x = inside + 0.36 + UNIT_GAP
        else:
            self.unit.x = inside
            self.tap_x = inside + self.unit.span + UNIT_GAP

    def hole(self, y):
        """The isolated p-well inside the ring, or the n-well."""
        return self.x + self.ring, y - WELL_MARGIN_Y, self.x + self.span - self.ring, y + self.unit.width + WELL_MARGIN_Y

    def ring_sides(self):
        return self.x + RING / 2, self.x + self.span - RING / 2

    def land(self, below, above):
        self.unit.land(below, above)
        below.land(self.source, self.tap_x + 0.18, 0.5)
        if self.unit.kind == "n":
            for x in self.ring_sides():
                above.land("VDD", x, self.unit.width)

    def draw(self, y, below, above):
        self.unit.draw(y)
        left, bottom, right, top_edge = self.hole(y)
        box(THICKOX, left + 0.2, bottom + 0.2, right - 0.2, top_edge - 0.2)
        tap = (self.tap_x, y, self.tap_x + 0.36, y + self.unit.width)
        if self.unit.kind == "p":
            box(NWELL, left, bottom, right, top_edge)
            ntap(*tap)
            return

        ptap(*tap)
        hole = db.DBox(left, bottom, right, top_edge)
        outside = hole.enlarged(RING, RING)
        region(NWELL, db.Region(outside.to_itype(layout.dbu)) - db.Region(hole.to_itype(layout.dbu)))
        region(ACTIV, db.Region(outside.enlarged(-0.24, -0.24).to_itype(layout.dbu)) - db.Region(hole.enlarged(0.24, 0.24).to_itype(layout.dbu)))
        region(NBULAY, db.Region(outside.enlarged(-0.4, -0.4).to_itype(layout.dbu)))
        for x in self.ring_sides():
            contacts(x - 0.13, bottom - 0.6, x + 0.13, top_edge + 0.6)

        # The stubs cross the ring's top and bottom, which still need a contact every few um (LU.d).
        for edge_y, channel in ((bottom - RING / 2, below), (top_edge + RING / 2, above)):
            crossings = [x for _, x, _ in channel.landings]
            x = left + 4.0
            while x < right - 3.0:
                if all(abs(x - other) > 0.36 for other in crossings):
                    box(CONT, x - 0.08, edge_y - 0.08, x + 0.08, edge_y + 0.08)
                    box(METAL1, x - 0.08, edge_y - 0.3, x + 0.08, edge_y + 0.3)
                    x += 4.0
                else:
                    x += 0.05

    def junction(self, y):
        left, bottom, right, top_edge = self.hole(y)
        number = self.name[1:]
        if self.unit.kind == "n":
            return f"XISO{number} {self.source} VDD VSS isolbox w={top_edge - bottom + 2 * RING:.2f}u l={right - left + 2 * RING:.2f}u"
        return f"XWN{number} {self.source} {self.source} VSS isolbox w={top_edge - bottom:.2f}u l={right - left:.2f}u"


# Pairs mirror about an axis, each tap on its pair's outer side
WELLS = [
    Well("M3", class_ab_unit("p", "M3", 8, 0.4), "left"),
    Well("M1", class_ab_unit("n", "M1", 8, 0.9), "left"),
    Well("M2", class_ab_unit("n", "M2", 8.5, 0.9), "right"),
    Well("M4", class_ab_unit("p", "M4", 8, 0.4), "right"),
    Well("M7", class_ab_unit("p", "M7", 4, 0.6), "left"),
    Well("M5", class_ab_unit("n", "M5", 4, 0.9), "left"),
    Well("M6", class_ab_unit("n", "M6", 4, 0.9), "right"),
    Well("M8", class_ab_unit("p", "M8", 4, 0.6), "right"),
]


def well_gap(first, second):
    """Isolated wells apart by NBL.c, any other pair by NW.b1 and NBL.d, with some margin."""
    return 2.6 if first.unit.kind == second.unit.kind == "n" else 2.0


# Horizontal plan

rows = [Row("n", N_DRIVERS), Row("n", N_CASCODES), Row("p", P_CASCODES), Row("p", P_DRIVERS)]
middle_span = sum(well.span for well in WELLS) + sum(well_gap(a, b) for a, b in zip(WELLS, WELLS[1:]))
inner = max([row.span for row in rows] + [middle_span]) + 2.0
WIDTH = snap(inner + 2 * EDGE)

for row in rows:
    row.shift(EDGE + 1.0 + (inner - row.span) / 2)
x = EDGE + 1.0 + (inner - middle_span) / 2
for well, after in zip(WELLS, WELLS[1:] + [None]):
    well.place(x)
    x += well.span + (well_gap(well, after) if after else 0)

# The middle channels clear the rings
middle_below, middle_above = Channel("down", 2.3), Channel("up", 2.3)
for row in rows:
    row.land()
for well in WELLS:
    well.land(middle_below, middle_above)

# Y and YREF enter on the left, X and Z leave on the right
for net in ("Y", "YREF"):
    middle_below.reach(net, 0.3)
for net in ("X", "Z"):
    middle_below.reach(net, WIDTH - 0.3)

# Trunks, one Metal3 column a net, near the middle of its stubs
vss_rail, strap, vdd_rail = Rail("VSS"), Strap("VDD"), Rail("VDD")
levels = [vss_rail, rows[0].below, rows[0].above, rows[1].below, rows[1].above, middle_below, middle_above,
          strap, rows[2].below, rows[2].above, rows[3].below, rows[3].above, vdd_rail]
BOTTOM_PORTS = ("IB1", "IB2")


def reach(net):
    found = [index for index, level in enumerate(levels) if level.holds(net)]
    if net in BOTTOM_PORTS:
        found.append(0)
    return min(found), max(found)


def column(wanted, low, high):
    for step in range(int(WIDTH / TRUNK_PITCH)):
        for x in (wanted + step * TRUNK_PITCH, wanted - step * TRUNK_PITCH):
            if EDGE < x < WIDTH - EDGE and all(abs(x - other) > TRUNK_PITCH - 0.01 or high < other_low or low > other_high
                                               for other, other_low, other_high in trunks.values()):
                return snap(x)
    raise RuntimeError("no free column")


trunks = {}
nets = {net for level in levels if isinstance(level, Channel) for net in level.extents} | {"VDD", "VSS"}
for net in sorted(nets, key=lambda net: (reach(net)[0] - reach(net)[1], net)):
    low, high = reach(net)
    if low == high:
        continue
    xs = sorted(x for level in levels if isinstance(level, Channel) for other, x, _ in level.landings if other == net)
    trunks[net] = (column(xs[len(xs) // 2], low, high), low, high)
    for level in levels[low:high + 1]:
        if isinstance(level, Channel) and level.holds(net):
            level.reach(net, trunks[net][0])

for level in levels:
    if isinstance(level, Channel):
        level.pack()

# Vertical plan, from the VSS rail up
vss_rail.y = RAIL / 2
y = rows[0].stack(RAIL + 0.6) + TRACK_PITCH
y = rows[1].stack(y) + 0.8
tap_rows = [y]
y += TAP + 0.8
middle_y = y + middle_below.height
middle_below.edge = middle_y
middle_above.edge = middle_y + max(well.unit.width for well in WELLS)
y = middle_above.edge + middle_above.height + 0.8
tap_rows.append(y)
nwell_bottom = y + TAP + 0.9
strap.y = nwell_bottom + 0.5 + TAP / 2
y = rows[2].stack(strap.y + TAP / 2 + 0.8) + TRACK_PITCH
vdd_rail.y = rows[3].stack(y) + 0.8 + TAP / 2
nwell_top = vdd_rail.y + TAP / 2 + 0.5
HEIGHT = snap(nwell_top + 0.9 + RAIL)

# Substrate ring and tap rows, on VSS
ptap(0.1, 0.1, WIDTH - 0.1, 0.7)
ptap(0.1, HEIGHT - 0.7, WIDTH - 0.1, HEIGHT - 0.1)
ptap(0.1, 0.1, 0.7, HEIGHT - 0.1, inset=1.0)
ptap(WIDTH - 0.7, 0.1, WIDTH - 0.1, HEIGHT - 0.1, inset=1.0)
for tap_y in tap_rows:
    ptap(0.1, tap_y, WIDTH - 0.1, tap_y + TAP, inset=1.0)

# Top n-well on VDD, tied along its foot and its top
box(NWELL, EDGE - 0.4, nwell_bottom, WIDTH - EDGE + 0.4, nwell_top)
for tap_y in (strap.y, vdd_rail.y):
    ntap(EDGE, tap_y - TAP / 2, WIDTH - EDGE, tap_y + TAP / 2)

# Rails, VSS over the ring's foot and VDD over the top n-tap row
box(METAL2, 0, 0, WIDTH, RAIL)
box(METAL2, 0, vdd_rail.y - 0.35, WIDTH, HEIGHT)
x = 0.5
while x < WIDTH - 0.5:
    via1(x, vss_rail.y)
    if EDGE < x < WIDTH - EDGE:
        via1(x, vdd_rail.y)
    x += 1.0
label(METAL2_TEXT, "VSS", 1.0, vss_rail.y)
label(METAL2_TEXT, "VDD", 1.0, HEIGHT - 0.5)

# Devices, wells and channels
for row in rows:
    row.draw()
for well in WELLS:
    well.draw(middle_y, middle_below, middle_above)
middle_below.draw(middle_y)
middle_above.draw(middle_y)

# Trunks, with IB1 and IB2 carried down to the cell's foot
for net, (x, low, high) in trunks.items():
    ys = [level.join(net, x) for level in levels[low:high + 1] if level.holds(net)]
    if net in BOTTOM_PORTS:
        ys.append(0.15)
        label(METAL3_TEXT, net, x, 0.3)
    box(METAL3, x - 0.15, min(ys) - 0.145, x + 0.15, max(ys) + 0.145)

for net, x in (("Y", 0.4), ("YREF", 0.4), ("X", WIDTH - 0.4), ("Z", WIDTH - 0.4)):
    label(METAL2_TEXT, net, x, middle_below.track_y(net))

os.makedirs(os.path.dirname(GDS_PATH) or ".", exist_ok=True)
layout.write(GDS_PATH)

# Well junctions from the drawn outlines
named = sorted(WELLS, key=lambda well: well.name)
lines = [
    "* cvcii_wells: written by layout/cvcii.py from the drawn wells of cvcii, do not edit",
    "* Substrate junctions of the conveyor's wells, which Magic does not extract",
    "",
    ".subckt cvcii_wells Y YREF X Z VDD VSS",
    "",
    "* Isolated p-wells of M1, M2, M5, M6, ring on VDD",
    "* w and l are the outside of the ring, the drawn p-well plus 2.1 um, as the kit's isolbox takes them.",
    *[well.junction(middle_y) for well in named if well.unit.kind == "n"],
    "",
    "* N-wells of M3, M4, M7, M8 on their sources",
    "* The kit has no plain n-well diode. An isolbox with its p-well tied to its",
    "* n-well leaves only the n-well to substrate diode, which stands in, sized on the drawn n-well.",
    *[well.junction(middle_y) for well in named if well.unit.kind == "p"],
    "",
    ".ends cvcii_wells",
    "",
]
with open(WELLS_PATH, "w") as output:
    output.write("\n".join(lines))
print(f"cvcii: {WIDTH:.1f} x {HEIGHT:.1f} um, written to {GDS_PATH} and {WELLS_PATH}")
