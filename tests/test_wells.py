"""The well junctions in spice/cvcii_wells.spice against the drawn conveyor."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Prints the p-well hole of every isolation ring, the NWell shapes that have a hole
MEASURE = """
import klayout.db as db
layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
wells = db.Region(top.begin_shapes_rec(layout.layer(31, 0))).merged()
for polygon in wells.each():
    for n in range(polygon.holes()):
        hole = db.Polygon(list(polygon.each_point_hole(n))).bbox()
        print("hole", hole.width() * layout.dbu, hole.height() * layout.dbu)
"""


def klayout(*arguments, cwd=ROOT):
    environment = dict(os.environ)
    environment["KLAYOUT_PATH"] = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/klayout")
    result = subprocess.run(["klayout", "-zz", *arguments], cwd=cwd, env=environment,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr + result.stdout
    return result.stdout


def test_largest_isolated_well_matches_its_isolbox(tmp_path):
    gds = tmp_path / "cvcii.gds"
    wells = tmp_path / "cvcii_wells.spice"
    klayout("-rd", f"gds={gds}", "-rd", f"wells={wells}", "-r", "layout/cvcii.py")
    committed = (ROOT / "spice/cvcii_wells.spice").read_text()
    assert wells.read_text() == committed, "spice/cvcii_wells.spice is stale, run make layout"

    script = tmp_path / "measure.py"
    script.write_text(MEASURE)
    holes = [tuple(float(word) for word in line.split()[1:])
             for line in klayout("-rd", f"gds={gds}", "-r", str(script)).splitlines() if line.startswith("hole")]
    assert len(holes) == 4, holes
    width, height = max(holes, key=lambda hole: hole[0] * hole[1])

    # The largest isolbox in the netlist is the largest drawn well; it takes the outside of its 1.05 um ring
    isolated = [line for line in committed.splitlines() if line.startswith("XISO")]
    assert len(isolated) == 4, isolated

    def inside(line):
        sizes = dict(re.findall(r"\b([wl])=([0-9.]+)u", line))
        return float(sizes["l"]) - 2.1, float(sizes["w"]) - 2.1

    line = max(isolated, key=lambda line: inside(line)[0] * inside(line)[1])
    assert abs(inside(line)[0] - width) < 0.01, (line, width)
    assert abs(inside(line)[1] - height) < 0.01, (line, height)
    assert line.split()[2:4] == ["VDD", "VSS"] and line.split()[1] in ("Y", "YREF", "X", "Z")
