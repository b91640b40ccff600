#!/usr/bin/env python3
"""Measures LU.b (counting only substrate ties on VSS) and the wide-metal spacing on a GDS.

Usage: rules.py GDS [--cell NAME]. Exits 1 on a violation and 2 when the check cannot run.
"""
import argparse
import sys

import klayout.db as db

# Kit layers, as in the kit's sg13g2.lyp
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "PWell.block": (46, 21),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

GROUND = "VSS"
LATCHUP_DISTANCE = 20.0

# Wide-metal spacing: rule, layer, width above, parallel run above, minimum space
WIDE_SPACING = [
    ("M1.e", "Metal1", 0.30, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.60),
]
for number in range(2, 6):
    WIDE_SPACING.append((f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24))
    WIDE_SPACING.append((f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.60))
WIDE_SPACING.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))


class CheckError(Exception):
    pass


def load(path, cell_name=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise CheckError(f"cannot read {path}: {error}")
    if cell_name:
        top = layout.cell(cell_name)
        if top is None:
            raise CheckError(f"{path} has no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise CheckError(f"{path} has {len(tops)} top cells, name one with --cell")
        top = tops[0]
    if top.bbox().empty():
        raise CheckError(f"cell {top.name} in {path} is empty")
    return layout, top


def layer_index(layout, name):
    layer, datatype = LAYERS[name]
    return layout.layer(layer, datatype)


def region(layout, top, name):
    return db.Region(top.begin_shapes_rec(layer_index(layout, name))).merged()


def place(box, dbu):
    box = box.to_dtype(dbu)
    return f"({box.left:.3f}, {box.bottom:.3f})-({box.right:.3f}, {box.top:.3f}) um"


DRAWN = ("Activ", "GatPoly", "pSD", "nSD.block", "NWell", "nBuLay", "PWell.block",
         "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")


def derive(drawn):
    """Diffusion and well layers, following the kit's LVS derivations."""
    nplus = drawn["Activ"] - drawn["pSD"] - drawn["nSD.block"] - drawn["GatPoly"]
    pplus = (drawn["Activ"] & drawn["pSD"]) - drawn["GatPoly"]
    return {
        "ntap": nplus & drawn["NWell"],
        "nsd": nplus - drawn["NWell"],
        "ptap": pplus - drawn["NWell"] - drawn["PWell.block"],
        "isolated_pwell": (drawn["NWell"].holes() - drawn["NWell"]) & drawn["nBuLay"],
    }


class Nets:
    """Flat net extraction over wells, taps, contacts and Metal1 to Metal3, named by labels.

    The substrate and the channels are no conductors here, so a tap joins a net only
    through its own contacts and metal. Geometry is taken from plain flat regions
    (layers), because a boolean between a flat region and the extractor's own layers
    came out empty with klayout 0.30.
    """

    def __init__(self, layout, top):
        self.extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        own = {name: self.extractor.make_layer(layer_index(layout, name), name) for name in DRAWN}
        for name, derived in derive(own).items():
            self.extractor.register(derived, name)
            own[name] = derived
        self.own = own

        # Conductors
        for name in ("NWell", "nBuLay", "ntap", "nsd", "ptap", "isolated_pwell",
                     "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3"):
            self.extractor.connect(own[name])
        for lower, upper in (("nBuLay", "NWell"), ("NWell", "ntap"), ("isolated_pwell", "ptap"),
                             ("nsd", "ptap"), ("ntap", "Cont"), ("nsd", "Cont"), ("ptap", "Cont"),
                             ("Cont", "Metal1"), ("Metal1", "Via1"), ("Via1", "Metal2"),
                             ("Metal2", "Via2"), ("Via2", "Metal3")):
            self.extractor.connect(own[lower], own[upper])

        # Labels on the metal text and pin layers
        for metal in ("Metal1", "Metal2", "Metal3"):
            for kind in ("text", "pin"):
                name = f"{metal}.{kind}"
                labels = self.extractor.make_text_layer(layer_index(layout, name), name)
                self.extractor.connect(own[metal], labels)

        self.extractor.extract_netlist()
        circuit = self.extractor.netlist().circuit_by_name(top.name)
        self.nets = list(circuit.each_net()) if circuit is not None else []

        drawn = {name: region(layout, top, name) for name in DRAWN}
        self.layers = {**drawn, **derive(drawn)}

    def shapes(self, net, layer):
        return self.extractor.shapes_of_net(net, self.own[layer], True)

    def names(self, layer, probe):
        """Names of the nets with shapes on layer that overlap probe ('' for an unlabelled net)."""
        return [net.name for net in self.nets if not (self.shapes(net, layer) & probe).is_empty()]

    def labelled(self, name, layer):
        """Shapes on layer of every net labelled exactly name."""
        found = db.Region()
        for net in self.nets:
            if net.name == name:
                found += self.shapes(net, layer)
        return found.merged()


def check_latchup(layout, nets):
    dbu = layout.dbu
    layers = nets.layers

    # N+ outside any n-well, and P+ substrate taps on VSS
    nplus = layers["Activ"] - layers["pSD"] - layers["nSD.block"] - layers["NWell"] - layers["PWell.block"]
    ties = nets.labelled(GROUND, "ptap") - layers["nBuLay"]

    # Circle drawn inside the true radius, so a borderline area is flagged rather than missed
    radius = round(LATCHUP_DISTANCE / dbu)
    circle = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), 256)
    outside = nplus - ties.minkowski_sum(circle)

    violations = []
    for piece in outside.each():
        violations.append(f"LU.b: N+ active at {place(piece.bbox(), dbu)} lies more than "
                          f"{LATCHUP_DISTANCE:g} um from a substrate tie on {GROUND}")
    summary = f"LU.b {nplus.count()} N+ areas, {ties.count()} substrate ties on {GROUND}"
    return violations, summary


def check_wide_spacing(layout, top):
    dbu = layout.dbu
    violations = []
    checked = set()
    for rule, name, width, run, space in WIDE_SPACING:
        metal = region(layout, top, name)
        if metal.is_empty():
            continue
        checked.add(name)

        # Opening by half the width keeps only the parts wider than width
        half = round(width / dbu / 2)
        wide = metal.sized(-half).sized(half)

        # No shielding, because the wide part's own metal would hide every neighbour
        pairs = wide.separation_check(metal, round(space / dbu), False, db.Metrics.Projection,
                                      None, round(run / dbu) + 1, None, False)
        for pair in pairs.each():
            violations.append(f"{rule}: {name} space {pair.distance() * dbu:.3f} um < {space:g} um beside a "
                              f"line wider than {width:g} um over a run above {run:g} um at "
                              f"{place(pair.bbox(), dbu)}")
    return violations, f"wide-metal spacing on {', '.join(sorted(checked)) or 'no metal'}"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Own measurement of LU.b and the wide-metal spacing")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    options = parser.parse_args(arguments)

    try:
        layout, top = load(options.gds, options.cell)
        latchup, latchup_summary = check_latchup(layout, Nets(layout, top))
        spacing, spacing_summary = check_wide_spacing(layout, top)
    except CheckError as error:
        print(f"rules: cannot check: {error}")
        return 2

    violations = latchup + spacing
    for line in violations:
        print(line)
    verdict = "FAIL" if violations else "pass"
    print(f"rules: {verdict} in {top.name}, {len(violations)} violations "
          f"({latchup_summary}; {spacing_summary})")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
