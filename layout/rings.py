#!/usr/bin/env python3
"""Requires every isolation ring and its nBuLay on VDD, and every isolated p-well's tap on its NMOS source.

signoff's LVS cannot see the rings (Magic takes a ring and its nBuLay for a net with no device),
so this connectivity check covers them. Usage: rings.py GDS [--cell NAME] [--well DEVICE=LABEL ...].
Exits 1 on a miss and 2 when the check cannot run.
"""
import argparse
import sys

import klayout.db as db

from rules import CheckError, Nets, load, place

SUPPLY = "VDD"

# Isolated NMOS and the port label on its source
WELLS = {"M1": "YREF", "M2": "Y", "M5": "X", "M6": "Z"}


def shown(names):
    return ", ".join(name or "unlabelled" for name in sorted(set(names))) or "none"


def isolated_wells(layers):
    """Yields each closed n-well ring with the hole it encloses, where the hole touches nBuLay."""
    for polygon in layers["NWell"].merged().each():
        for index in range(polygon.holes()):
            hole = db.Region(db.Polygon(list(polygon.each_point_hole(index)))) - layers["NWell"]
            if not (hole & layers["nBuLay"]).is_empty():
                yield db.Region(polygon), hole


def check_well(ring, hole, expected, nets, dbu):
    """Returns the device found in this well (or None) and the misses."""
    layers = nets.layers
    where = place(hole.bbox(), dbu)
    if not (hole - layers["nBuLay"]).is_empty():
        return None, [f"p-well at {where} lies only partly over nBuLay"]

    # Which device: the one port label among its N+ nets
    labels = set(nets.names("nsd", hole))
    sources = sorted(labels & set(expected.values()))
    if len(sources) != 1:
        return None, [f"cannot classify the p-well at {where}: its N+ nets are {shown(labels)}"]
    source = sources[0]
    device = next(name for name, label in expected.items() if label == source)

    misses = []
    ring_nets = nets.names("NWell", ring)
    buried_nets = nets.names("nBuLay", layers["nBuLay"].interacting(hole))
    tap_nets = nets.names("ptap", hole)
    if ring_nets != [SUPPLY]:
        misses.append(f"{device} ring at {place(ring.bbox(), dbu)} is on {shown(ring_nets)}, not {SUPPLY}")
    if buried_nets != [SUPPLY]:
        misses.append(f"{device} nBuLay is on {shown(buried_nets)}, not {SUPPLY}")
    if not tap_nets:
        misses.append(f"{device} p-well at {where} has no p-tap")
    elif tap_nets != [source]:
        misses.append(f"{device} p-tap is on {shown(tap_nets)}, not its source {source}")

    print(f"rings: {device} p-well at {where}: ring {shown(ring_nets)}, nBuLay {shown(buried_nets)}, "
          f"p-tap {shown(tap_nets)}, source {source}")
    return device, misses


def check(layout, top, expected):
    nets = Nets(layout, top)
    layers = nets.layers
    wells = list(isolated_wells(layers))
    misses = []
    found = []
    for ring, hole in wells:
        device, well_misses = check_well(ring, hole, expected, nets, layout.dbu)
        misses += well_misses
        if device:
            found.append(device)

    # Every table entry exactly once
    for device, label in expected.items():
        count = found.count(device)
        if count != 1:
            misses.append(f"{count} isolated p-wells found for {device} (source {label}), expected 1")

    # nBuLay that neither isolates a p-well nor lies wholly under an n-well
    holes = db.Region()
    for ring, hole in wells:
        holes += hole
    stray = layers["nBuLay"].merged().not_interacting(holes).not_inside(layers["NWell"])
    for buried in stray.each():
        misses.append(f"nBuLay at {place(buried.bbox(), layout.dbu)} has no closed n-well ring around a p-well")
    return found, misses


def parse_wells(pairs):
    wells = {}
    for pair in pairs:
        device, separator, label = pair.partition("=")
        if not separator or not device or not label:
            raise CheckError(f"--well takes DEVICE=LABEL, got '{pair}'")
        wells[device] = label
    return wells


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Isolation rings on VDD and isolated p-wells on their sources")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--well", action="append", default=[], metavar="DEVICE=LABEL",
                        help="expected isolated NMOS and its source label (replaces the built-in table)")
    options = parser.parse_args(arguments)

    try:
        expected = parse_wells(options.well) if options.well else dict(WELLS)
        layout, top = load(options.gds, options.cell)
        found, misses = check(layout, top, expected)
    except CheckError as error:
        print(f"rings: cannot check: {error}")
        return 2

    for line in misses:
        print(f"rings: miss: {line}")
    verdict = "FAIL" if misses else "pass"
    table = ", ".join(f"{device} on {label}" for device, label in expected.items())
    print(f"rings: {verdict} in {top.name}, {len(found)} isolated p-wells checked against {table}, "
          f"{len(misses)} misses")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
