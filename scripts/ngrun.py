#!/usr/bin/env python3
"""Run a plain ngspice deck at one corner of the locked limits, outside signoff.

Used by the block runs of the Makefile (headroom, conveyor, dac). The deck's
own .include and .lib paths are resolved from the deck's folder, and the kit's
corner libraries, temperature and supply are put in front, as signoff does.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "texvell.limits.toml"

# Corners that the specification's ranges allow but CI does not run
CROSSINGS = {
    "ff_hot_low": {"process": "ff", "vdd": 3.0, "temp": 85, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    "fs_passive": {"process": "ff", "vdd": 3.3, "temp": 27, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    "sf_passive": {"process": "ss", "vdd": 3.3, "temp": 27, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
}

PASSIVE = {"typ": "typ", "bcs": "bcs", "wcs": "wcs"}
DIODE = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff", "sf": "dio_tt", "fs": "dio_tt"}


def corners():
    with open(LIMITS, "rb") as handle:
        locked = tomllib.load(handle)
    table = {c["name"]: c for c in locked["corner"]}
    table.update({name: dict(c, name=name) for name, c in CROSSINGS.items()})
    return table


def header(corner, mismatch, seed):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    process = corner["process"]
    suffix = "_mismatch" if mismatch else ""
    lines = [
        f"* {corner['name']}: {process}, {corner['vdd']} V, {corner['temp']} C",
        f".lib {kit}/cornerMOShv.lib mos_{process}{suffix}",
        f".lib {kit}/cornerRES.lib res_{PASSIVE[corner.get('res', 'typ')]}",
        f".lib {kit}/cornerCAP.lib cap_{PASSIVE[corner.get('cap', 'typ')]}",
        f".lib {kit}/cornerDIO.lib {DIODE[process]}",
        f".option seed={seed}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def spiceinit():
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        lines.append(f"osdi {osdi / name}")
    return "\n".join(lines) + "\n"


def resolve(deck):
    text = deck.read_text()
    title, _, body = text.partition("\n")

    def absolute(match):
        path = (deck.parent / match.group(2)).resolve()
        return f"{match.group(1)}{path}"

    body = re.sub(r"^(\.include\s+)(\S+)", absolute, body, flags=re.MULTILINE | re.IGNORECASE)
    return title, body


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck", type=Path)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=Path, help="run folder (default build/run/DECK/CORNER)")
    parser.add_argument("--mismatch", action="store_true")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE, added as .param")
    args = parser.parse_args()

    table = corners()
    if args.corner not in table:
        sys.exit(f"ngrun: no corner {args.corner}; known: {', '.join(table)}")
    if shutil.which("ngspice") is None:
        sys.exit("ngrun: ngspice is not on PATH")

    deck = args.deck.resolve()
    out = args.out or ROOT / "build" / "run" / deck.stem / args.corner
    out.mkdir(parents=True, exist_ok=True)
    (out / ".spiceinit").write_text(spiceinit())

    title, body = resolve(deck)
    # Overrides go last, since ngspice keeps the last definition of a .param
    params = "".join(f".param {p}\n" for p in args.param)
    body = re.sub(r"^\.end\s*$", lambda _: params + ".end", body, flags=re.MULTILINE | re.IGNORECASE)
    (out / "run.sp").write_text(title + "\n" + header(table[args.corner], args.mismatch, args.seed) + body)

    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, capture_output=True, text=True)
    (out / "run.log").write_text(run.stdout + run.stderr)
    sys.stdout.write(run.stdout)
    errors = [line for line in (run.stdout + run.stderr).splitlines()
              if re.search(r"\berror\b|timestep too small|singular matrix", line, re.IGNORECASE)]
    if run.returncode != 0 or errors:
        sys.stderr.write("\n".join(errors) + "\n")
        sys.exit(f"ngrun: {deck.name} failed at {args.corner}; log in {out / 'run.log'}")


if __name__ == "__main__":
    main()
