"""Split the offsets' mismatch variance by device group, by simulation.

Each MOS device's threshold is moved by plus and minus its own mismatch
sigma (the kit's delvto sigma, A / sqrt(W L)) in turn, and then its current
factor (factuo, B / sqrt(W L)), and the deck's operating point is solved
again. Half the change of OUT - IN and of BPP - BPN between the two moves is
that device's share, one sigma, to first order. The difference of the two
moves cancels a shift common to both: with plus moves alone, every device
of the tuner's blocks read the same 0.19 mV on BPP - BPN at ss_cold.
Shares add in power, so a group's sigma is the root of the sum of its squares,
and the sum over every device is the linear estimate of the whole spread,
which a fixed-seed mismatch run checks.

Usage: python3 scripts/offset_split.py RUN_FOLDER [--jobs N]
RUN_FOLDER is one run of the offset bench at a corner with no mismatch
(signoff sim ... offset --samples 0 --schematic), holding run.sp and
cells.spice. Writes split/ inside it and prints the table.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

# The kit's mismatch parameters (sg13g2_moshv_mismatch.lib), per sqrt(um2)
DELVTO = {"nmos": 0.007, "pmos": 0.0045}
FACTUO = {"nmos": 0.005, "pmos": 0.004}

GROUPS = [
    ("translinear M1 to M4", r"\.xcv[12]\.xc\.xm[1-4]$"),
    ("signal mirrors", r"\.xcv[12]\.xc\.xm[pn][abcd][ab]$"),
    ("IB1 copies", r"\.xcv[12]\.xc\.xm[bscpq]1[ab]$"),
    ("IB2 copies", r"\.xcv[12]\.xc\.xm[bscpq]2[ab]$"),
    ("voltage follower M5 to M8", r"\.xcv[12]\.xc\.xm[5-8]$"),
    ("band-pass followers", r"^xf\.xlp\.xbp[pn]\."),
    ("DAC", r"^xf\.xlp\.xdac\."),
    ("bias block", r"^xf\.xlp\.xbias\."),
    ("damper", r"^xf\.xlp\.xd\."),
    ("tuner's analog blocks", r"^xf\.xt\."),
]


def subckts(text):
    """Each subcircuit's body lines, by lower-case name."""
    found, name = {}, None
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            name, found[words[1].lower()] = words[1].lower(), []
        elif head == ".ends":
            name = None
        elif name is not None and not head.startswith("*"):
            found[name].append(words)
    return found


def devices(cells, path, body, out):
    """Every hv MOS under an instance, as (path, kind, W um, L um)."""
    for words in body:
        if not words[0].lower().startswith("x"):
            continue
        plain = [word for word in words[1:] if "=" not in word]
        model = plain[-1].lower()
        here = f"{path}.{words[0].lower()}" if path else words[0].lower()
        match = re.fullmatch(r"sg13_hv_(nmos|pmos)", model)
        if match:
            values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            width, length = (float(values[key].rstrip("u")) for key in ("w", "l"))
            out.append((here, match.group(1), width, length))
        elif model in cells:
            devices(cells, here, cells[model], out)
    return out


def group_of(path):
    for name, pattern in GROUPS:
        if re.search(pattern, path):
            return name
    raise SystemExit(f"offset_split: device {path} falls in no group")


def deck(head, moves):
    """The bench's circuit with a control block that solves the operating point for each move."""
    lines = ["set num_threads=1", "op", "let lp = v(out) - v(in)", "let bp = v(bpp) - v(bpn)",
             'echo "base $&lp $&bp"']
    for number, (device, parameter, value, rest) in enumerate(moves):
        lines += [f"alter @{device}[{parameter}]={value:.6g}", "op",
                  "let lp = v(out) - v(in)", "let bp = v(bpp) - v(bpn)",
                  f'echo "move {number} $&lp $&bp"', f"alter @{device}[{parameter}]={rest:g}"]
    return head + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n"


def run(folder, job):
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    open(os.path.join(folder, "run.log"), "w").write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"offset_split: ngspice failed in {folder}")
    figures = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if words[:1] == ["base"]:
            figures["base"] = (float(words[1]), float(words[2]))
        elif words[:1] == ["move"]:
            figures[int(words[1])] = (float(words[2]), float(words[3]))
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()

    text = open(os.path.join(args.folder, "run.sp")).read()
    cells = subckts(open(os.path.join(args.folder, "cells.spice")).read() + "\n" + text)
    top = [line.split() for line in text.splitlines() if line.lower().startswith("xf ")]
    if len(top) != 1:
        raise SystemExit("offset_split: the deck holds no single instance XF of the filter's top")
    found = devices(cells, "", top, [])

    moves = []
    for path, kind, width, length in found:
        model = f"n.{path}.nsg13_hv_{kind}"
        area = width * length
        for sign in (1, -1):
            moves.append((model, "delvto", sign * DELVTO[kind] / math.sqrt(area), 0.0, path))
        for sign in (1, -1):
            moves.append((model, "factuo", 1.0 + sign * FACTUO[kind] / math.sqrt(area), 1.0, path))

    head = text[:text.index(".control")]
    split = os.path.join(args.folder, "split")
    shutil.rmtree(split, ignore_errors=True)
    chunks = [list(range(job, len(moves), args.jobs)) for job in range(args.jobs)]
    folders = []
    for job, chunk in enumerate(chunks):
        folder = os.path.join(split, f"job{job}")
        os.makedirs(folder)
        for name in (".spiceinit",):
            source = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", name)
            shutil.copy(source, folder)
        shutil.copy(os.path.join(args.folder, "cells.spice"), folder)
        open(os.path.join(folder, "deck.sp"), "w").write(
            deck(head, [moves[number][:4] for number in chunk]))
        folders.append(folder)

    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(run, folders, range(args.jobs)))

    bases = {result["base"] for result in results}
    if len(bases) != 1:
        raise SystemExit(f"offset_split: the jobs' operating points differ: {sorted(bases)}")
    base = bases.pop()
    shares = {}
    for chunk, result in zip(chunks, results):
        for local, number in enumerate(chunk):
            if local not in result:
                raise SystemExit(f"offset_split: no figure for move {number} ({moves[number][4]})")
            shares[number] = tuple((after - before) * 1e3 for after, before in zip(result[local], base))

    total = {}
    rows = []
    for number in range(0, len(moves), 2):
        model, parameter, value, rest, path = moves[number]
        lp, bp = ((plus - minus) / 2 for plus, minus in zip(shares[number], shares[number + 1]))
        group = group_of(path)
        entry = total.setdefault(group, [0.0, 0.0, 0])
        entry[0] += lp * lp
        entry[1] += bp * bp
        entry[2] += parameter == "delvto"
        rows.append((max(abs(lp), abs(bp)), path, parameter, lp, bp))

    all_lp = sum(entry[0] for entry in total.values())
    all_bp = sum(entry[1] for entry in total.values())
    print(f"# offset_split of {os.path.abspath(args.folder)}: {len(found)} devices, "
          f"threshold and current factor each moved by plus and minus one sigma in turn")
    print(f"# operating point with no mismatch: OUT - IN {base[0] * 1e3:.3f} mV, BPP - BPN {base[1] * 1e3:.3f} mV")
    print(f"{'group':28s} {'devices':>7s} {'LP sigma mV':>11s} {'LP share %':>10s} {'BP sigma mV':>11s} {'BP share %':>10s}")
    for name, _ in GROUPS:
        if name in total:
            lp, bp, count = total[name]
            print(f"{name:28s} {count:7d} {math.sqrt(lp):11.3f} {100 * lp / all_lp:10.1f} "
                  f"{math.sqrt(bp):11.3f} {100 * bp / all_bp:10.1f}")
    print(f"{'all, linear estimate':28s} {len(found):7d} {math.sqrt(all_lp):11.3f} {100.0:10.1f} "
          f"{math.sqrt(all_bp):11.3f} {100.0:10.1f}")
    print("# the 15 largest single shares, mV at one sigma")
    for _, path, parameter, lp, bp in sorted(rows, reverse=True)[:15]:
        print(f"{path:36s} {parameter:7s} LP {lp:+8.3f} BP {bp:+8.3f}")


if __name__ == "__main__":
    sys.exit(main())
