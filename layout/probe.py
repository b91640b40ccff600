# Probe cell: one hv NMOS in an isolated p-well and one hv PMOS in its own n-well
# Run with: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/probe.py

import os

import klayout.db as db

ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0)
PSD, NWELL, NBULAY, THICKOX = (14, 0), (31, 0), (32, 0), (44, 0)
METAL1_TEXT = (8, 25)

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("probe")


def box(layer, x0, y0, x1, y1):
    top.shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))


def label(text, x, y):
    top.shapes(layout.layer(*METAL1_TEXT)).insert(db.DText(text, x, y))


def place(name, x, y, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


def contacts(x0, y0, x1, y1):
    """A column or row of contacts in a tap, with its Metal1."""
    size, pitch = 0.16, 0.34
    columns = max(1, int((x1 - x0 - 0.14 + 0.18) / pitch))
    rows = max(1, int((y1 - y0 - 0.14 + 0.18) / pitch))
    left = (x0 + x1 - (columns * pitch - 0.18)) / 2
    bottom = (y0 + y1 - (rows * pitch - 0.18)) / 2
    for i in range(columns):
        for j in range(rows):
            box(CONT, left + i * pitch, bottom + j * pitch, left + i * pitch + size, bottom + j * pitch + size)
    box(METAL1, left - 0.05, bottom - 0.05, left + columns * pitch - 0.13, bottom + rows * pitch - 0.13)


def via1(x, y):
    box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)


# Isolated NMOS, active 1.13 by 2 um at the origin, p-tap 0.5 um to its right
place("nmosHV", 0, 0, w="2u", l="0.45u", ng=1)
box(ACTIV, 1.63, 0, 1.99, 2)
box(PSD, 1.60, -0.03, 2.02, 2.03)
contacts(1.63, 0, 1.99, 2)
hole = (-0.7, -0.7, 2.69, 2.7)
box(THICKOX, hole[0] + 0.2, hole[1] + 0.2, hole[2] - 0.2, hole[3] - 0.2)
ring = db.DBox(hole[0] - 1.05, hole[1] - 1.05, hole[2] + 1.05, hole[3] + 1.05)
well_ring = db.Region(ring.to_itype(layout.dbu)) - db.Region(db.DBox(*hole).to_itype(layout.dbu))
top.shapes(layout.layer(*NWELL)).insert(well_ring)
top.shapes(layout.layer(*NBULAY)).insert(db.Region(ring.enlarged(-0.4, -0.4).to_itype(layout.dbu)))
tap_ring = db.Region(ring.enlarged(-0.24, -0.24).to_itype(layout.dbu)) - db.Region(db.DBox(*hole).enlarged(0.24, 0.24).to_itype(layout.dbu))
top.shapes(layout.layer(*ACTIV)).insert(tap_ring)
contacts(ring.left + 0.24, hole[1] - 0.24, hole[0] - 0.24, hole[3] + 0.24)
contacts(hole[2] + 0.24, hole[1] - 0.24, ring.right - 0.24, hole[3] + 0.24)

# NMOS wiring: drain down, gate up, source and tap joined on Metal2 below
box(METAL1, 0.9, -3.0, 1.06, 0)
label("D1", 0.98, -2.9)
box(METAL1, 0.07, -4.3, 0.23, 0)
box(METAL1, 1.73, -4.3, 1.89, 0.5)
via1(0.15, -4.0)
via1(1.81, -4.0)
box(METAL2, 0.0, -4.15, 1.96, -3.85)
label("S1", 0.15, -4.2)
box(GATPOLY, 0.34, 2.0, 0.79, 2.55)
box(CONT, 0.485, 2.31, 0.645, 2.47)
box(METAL1, 0.485, 2.26, 0.645, 5.0)
label("G1", 0.565, 4.9)
box(METAL1, ring.left + 0.3, hole[3], ring.left + 0.7, 5.0)
label("VDD", ring.left + 0.5, 4.9)

# PMOS in an n-well on its source, n-tap 0.5 um to its right
x = 7.0
place("pmosHV", x, 0, w="2u", l="0.4u", ng=1)
box(ACTIV, x + 1.58, 0, x + 1.94, 2)
contacts(x + 1.58, 0, x + 1.94, 2)
box(NWELL, x - 0.7, -0.7, x + 2.64, 2.7)
box(THICKOX, x - 0.5, -0.5, x + 2.44, 2.5)
box(METAL1, x + 0.85, -3.0, x + 1.01, 0)
label("D2", x + 0.93, -2.9)
box(METAL1, x + 0.07, -4.3, x + 0.23, 0)
box(METAL1, x + 1.68, -4.3, x + 1.84, 0.5)
via1(x + 0.15, -4.0)
via1(x + 1.76, -4.0)
box(METAL2, x, -4.15, x + 1.91, -3.85)
label("S2", x + 0.15, -4.2)
box(GATPOLY, x + 0.34, 2.0, x + 0.74, 2.55)
box(CONT, x + 0.46, 2.31, x + 0.62, 2.47)
box(METAL1, x + 0.46, 2.26, x + 0.62, 5.0)
label("G2", x + 0.54, 4.9)

# Substrate tie
box(ACTIV, -6.0, 0, -5.0, 0.36)
box(PSD, -6.03, -0.03, -4.97, 0.39)
contacts(-6.0, 0, -5.0, 0.36)
label("VSS", -5.5, 0.18)

os.makedirs("build/layout_work", exist_ok=True)
layout.write("build/layout_work/probe.gds")
