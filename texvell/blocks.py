"""Block runs of one conveyor and of the filter, written from the decks in benches/model."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
LOWPASS = ROOT / "spice" / "lowpass.spice"
TOP = ROOT / "spice" / "texvell.spice"

# The top's ports as manual mode holds them, for its load deck
MANUAL = {"vss": "0", "vdd": "vdd", "vddl": "vddl", "auto": "0", "code0": "0", "code1": "0", "code2": "0",
          "code3": "0", "tune": "0", "ramp": "0", "done": "0", "d0": "0", "d1": "0", "d2": "0", "d3": "0"}
# Loop nets whose load the model takes from the top, over the model's band
LOADED = ("x1", "x2")
LOAD_BAND = (1e4, 1e9)
LOAD_POINTS = 10

INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
CAPACITOR = re.compile(r"^(X\w+)\s+(\S+)\s+(\S+)\s+(cap_cmim|cparasitic)\s+(.*?)\s*(;.*)?$", re.IGNORECASE)

# One ngspice run may take this long before it counts as hung
RUN_SECONDS = 900


class BlockError(Exception):
    """A block run failed or left no usable output."""


class Corner:
    """The corner of one sign-off run, from signoff's environment."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP")
                   if not environ.get(name)]
        if missing:
            raise BlockError(f"{', '.join(missing)} not set; run through signoff")
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.name = environ.get("SIGNOFF_CORNER", "")
        self.temp = float(environ["SIGNOFF_TEMP"])
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BlockError(f"{path}: no such file")
        self.cells = {match.group(1).lower() for line in self.netlist.read_text().splitlines()
                      if (match := SUBCKT.match(line.strip()))}


def write_deck(corner, template, code, folder):
    """Copy a deck into the run folder on the corner's header and cells, at a tuning code.

    Includes of cells that the netlist holds are dropped, other includes are
    made absolute, and the code is set last, which ngspice takes over the
    fixtures' own value.
    """
    template = Path(template)
    lines = template.read_text().splitlines()
    if not lines:
        raise BlockError(f"{template}: empty deck")

    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line.strip())
        if match:
            path = (template.parent / match.group(1)).resolve()
            if path.parent == ROOT / "spice" and path.stem.lower() in corner.cells:
                continue
            if not path.is_file():
                raise BlockError(f"{template}: included {path} does not exist")
            line = f".include {path}"
        elif line.strip().lower() == ".control":
            body.append(f".param code={code}")
        body.append(line)
    if not any(line.strip().lower() == ".control" for line in lines):
        raise BlockError(f"{template}: no .control section")

    deck = [lines[0], f".include {corner.header}", f".include {corner.netlist}"] + body
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{template.stem}.sp"
    target.write_text("\n".join(deck) + "\n")
    return target


def capacitor_deck(corner, lowpass=LOWPASS):
    """A deck that reads, at this corner, every kit capacitor of the filter's netlist."""
    instances = []
    for line in Path(lowpass).read_text().splitlines():
        match = CAPACITOR.match(line.strip())
        if match:
            name, plus, minus, model, parameters = match.group(1, 2, 3, 4, 5)
            instances.append((name, plus, minus, model, parameters))
    if not instances:
        raise BlockError(f"{lowpass}: no kit capacitors found")

    deck = ["* The filter's capacitors at this corner, typed out by texvell/blocks.py",
            f".include {corner.header}"]
    for name, _, _, model, parameters in instances:
        deck.append(f"V{name} n{name} 0 dc 0 ac 1")
        deck.append(f"{name} n{name} 0 {model} {parameters}")
    deck += [".control", "set num_threads=1", "ac lin 1 1meg 1meg"]
    for name, *_ in instances:
        deck.append(f"let c_{name.lower()} = -imag(i(V{name}))/(2*pi*1meg)")
        deck.append(f"echo capacitor {name} = $&c_{name.lower()}")
    deck += [".endc", ".end"]
    target = corner.folder / "capacitors.sp"
    target.write_text("\n".join(deck) + "\n")
    return target, [(name, plus, minus) for name, plus, minus, *_ in instances]


def run(deck):
    """Run one deck in its folder and return its log; any ngspice error fails."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    try:
        # Line-buffered and merged, so notes on stderr keep their place beside the deck's echoes
        result = subprocess.run(["stdbuf", "-oL", "-eL", "ngspice", "-b", deck.name], cwd=deck.parent,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=RUN_SECONDS)
    except FileNotFoundError:
        raise BlockError("stdbuf or ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise BlockError(f"{deck}: ngspice ran past {RUN_SECONDS} s") from None
    text = result.stdout
    log.write_text(text)
    if result.returncode != 0:
        raise BlockError(f"{deck}: ngspice exited with {result.returncode}, see {log}")
    errors = [line.strip() for line in text.splitlines() if re.match(r"\s*(Error|error)\b", line)]
    if errors:
        raise BlockError(f"{deck}: {errors[0]}")
    if "rejected" in text:
        raise BlockError(f"{deck}: operating point rejected, see {log}")
    return text


def _manual_instance(words):
    """One instance line of the top or the low-pass, renamed apart from the low-pass's own
    (its element letter kept first) and with its ports held as manual mode holds them."""
    return " ".join([f"{words[0][0]}T{words[0][1:]}"] + [MANUAL.get(word.lower(), word) for word in words[1:]])


def top_load_deck(corner, top=TOP, lowpass=LOWPASS):
    """A deck that reads, at this corner, the admittance that the top adds on X1 and X2.

    It is the top's netlist in manual mode without its low-pass instance, with
    the low-pass's damper, whose diodes are off at the operating point: C_T,
    the tuner's analog blocks and the top's wire loads. X1 and X2 sit at VDD/2,
    each driven in turn while the other is held, and the admittance into each
    is written over the model's band. It is not a plain capacitance: C_T
    follows X2 through the idle hold, some hundreds of kohm.
    """
    body = []
    inside = False
    for line in Path(top).read_text().splitlines():
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = True
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or words[-1].lower() == "lowpass":
            continue
        body.append(_manual_instance(words))
    dampers = [line.split(";")[0].split() for line in Path(lowpass).read_text().splitlines()
               if line.split() and line.split()[-1].lower() == "damper"]
    body += [_manual_instance(words) for words in dampers]
    if not body:
        raise BlockError(f"{top}: nothing but the low-pass in the top")

    deck = ["* The top's load on X1 and X2 at this corner, typed out by texvell/blocks.py",
            f".include {corner.header}", f".include {corner.netlist}"]
    for cell in ("tref", "tune_switch", "comparator", "level_up", "level_down", "code_select", "tuner_analog",
                 "damper"):
        if cell not in corner.cells:
            deck.append(f".include {ROOT / 'spice' / (cell + '.spice')}")
    deck += ["VDD vdd 0 {vdd}", "VDDL vddl 0 {vddl}",
             "VX1 x1 0 dc {vdd/2} ac 1", "VX2 x2 0 dc {vdd/2} ac 0"] + body
    deck += [".option rshunt=1e12", ".control", "set num_threads=1", "set wr_singlescale",
             f"ac dec {LOAD_POINTS} {LOAD_BAND[0]:g} {LOAD_BAND[1]:g}",
             "let y_x1 = -i(VX1)", "wrdata top_load_x1.txt y_x1",
             "alter @VX1[acmag] = 0", "alter @VX2[acmag] = 1",
             f"ac dec {LOAD_POINTS} {LOAD_BAND[0]:g} {LOAD_BAND[1]:g}",
             "let y_x2 = -i(VX2)", "wrdata top_load_x2.txt y_x2", ".endc", ".end"]
    target = corner.folder / "top_load.sp"
    target.write_text("\n".join(deck) + "\n")
    return target


def top_loads(corner):
    """The admittance that the top adds on each loaded loop net, as net to (frequencies, admittances)."""
    deck = top_load_deck(corner)
    run(deck)
    found = {}
    for net in LOADED:
        path = deck.parent / f"top_load_{net}.txt"
        try:
            table = np.loadtxt(path, ndmin=2)
        except (OSError, ValueError) as error:
            raise BlockError(f"{path}: {error}") from None
        if table.shape[1] < 3 or table.shape[0] < 2:
            raise BlockError(f"{path}: no admittance table")
        freq, admittance = table[:, 0], table[:, 1] + 1j * table[:, 2]
        capacitance = admittance.imag / (2 * np.pi * freq)
        if not np.all(np.isfinite(admittance)) or not np.all((capacitance > 0) & (capacitance < 1e-10)):
            raise BlockError(f"{path}: the load on {net} is not a small capacitance")
        found[net] = (freq, admittance)
    return found


def capacitors(corner):
    """Each kit capacitor of the filter at this corner, as its instance name to (net, farads)."""
    deck, instances = capacitor_deck(corner)
    text = run(deck)
    values = {}
    for name, value in re.findall(r"^capacitor (\S+) = (\S+)\s*$", text, re.MULTILINE):
        values[name] = float(value)
    found = {}
    for name, plus, minus in instances:
        if name not in values:
            raise BlockError(f"{deck}: no value for capacitor {name}")
        if minus.upper() != "VSS":
            raise BlockError(f"{deck}: {name} is not grounded")
        found[name] = (plus.lower(), values[name])
    return found
