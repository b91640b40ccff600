#!/usr/bin/env python3
"""Plots and tables of the datasheet, from the runs of make model, make model-tuning and signoff run signoff/texvell.toml.

Writes doc/datasheet/: the plots, the tables that doc/datasheet.rst includes, and runs.txt, which names the runs read.
"""

import csv
import json
import tomllib
from datetime import datetime, timezone
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from texvell import measure, model  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:green"}
MODEL_RUN = ROOT / "build/run/model/sim/spec/model_codes"
TUNING_RUN = ROOT / "build/run/model_tuning/sim/spec/model_tuning"
SIGNOFF_RUN = ROOT / "build/signoff/texvell"
PLOTS = ROOT / "doc/datasheet"
LIMITS = ROOT / "signoff/texvell.limits.toml"
CONFIGURATION = ROOT / "signoff/texvell.toml"


def stamp(record):
    """The first line of a record under doc/runs, which names the run."""
    path = ROOT / "doc/runs" / record
    if not path.is_file():
        sys.exit(f"datasheet_plots: {path} is missing; run the make target that writes it")
    return path.read_text().splitlines()[0].lstrip("# ").replace("written by ", "")


def short(stamp_line):
    """'make model of DATE UTC' from a record's first line, for a caption."""
    words = stamp_line.split(" from ")[0]
    return words.replace(" on ", " of ")


def need(path):
    if not path.exists():
        sys.exit(f"datasheet_plots: {path} is missing")
    return path


def figure(caption, columns=1):
    size = (6.4, 4.2) if columns == 1 else (8.0, 3.8)
    fig, axes = plt.subplots(1, columns, figsize=size, dpi=100)
    fig.text(0.01, 0.01, caption, fontsize=6, color="dimgray")
    return fig, axes


def decorate(axes, xlabel, ylabel, title=None, which="both"):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    if title:
        axes.set_title(title, fontsize=10)
    axes.grid(True, which=which, lw=0.3)


def save(fig, axes, name):
    axes.legend(fontsize=8)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(PLOTS / name)
    plt.close(fig)


def response(model_stamp):
    fig, axes = figure(f"Transistors (extracted conveyor), solid; model, dashed. {short(model_stamp)}")
    freq = np.logspace(4, 9, 401)
    for corner in CORNERS:
        for code in (0, 8, 15):
            folder = need(MODEL_RUN / corner / f"code{code:02d}")
            table = measure.read_table(folder / "filter_ac.txt", ("frequency", "vdb(out)"))
            label = corner if code == 8 else None
            axes.semilogx(table["frequency"], table["vdb(out)"], color=COLOURS[corner], lw=1, label=label)
            loop = model.load(folder / "model.json")
            axes.semilogx(freq, model.magnitude_db(loop, freq), color=COLOURS[corner], lw=1, ls="--")
    axes.set_xlim(1e5, 1e9)
    axes.set_ylim(-60, 5)
    decorate(axes, "frequency (Hz)", "gain (dB)", "Magnitude response at codes 0, 8 and 15")
    save(fig, axes, "response.png")


def bandpass(signoff):
    fig, axes = figure(f"Transistors (extracted conveyor), BPP - BPN against IN. {signoff}")
    for corner in CORNERS:
        for code in (0, 8, 15):
            table = measure.read_table(need(SIGNOFF_RUN / "spec/bandpass" / corner / f"bandpass_code{code:02d}.txt"),
                                       ("frequency", "bandpass_db"))
            axes.semilogx(table["frequency"], table["bandpass_db"], color=COLOURS[corner], lw=0.9,
                          label=corner if code == 0 else None)
    axes.set_ylim(-40, 0)
    decorate(axes, "frequency (Hz)", "gain (dB)", "Band-pass response at codes 0, 8 and 15")
    save(fig, axes, "bandpass.png")


def tuning(tuning_stamp):
    codes = np.arange(16)
    lines, unfitted = {}, []
    for corner in CORNERS:
        transistors, predicted = [], []
        for code in codes:
            folder = need(TUNING_RUN / corner / f"code{code:02d}")
            table = measure.read_table(folder / "filter_ac.txt", ("frequency", "vdb(out)"))
            transistors.append(measure.corner_frequency(table["frequency"], table["vdb(out)"]) / 1e6)
            # A code whose fit missed leaves no model, and a gap in its line
            if (folder / "model.json").exists():
                predicted.append(model.corner_and_peaking(model.load(folder / "model.json"))[0] / 1e6)
            else:
                predicted.append(np.nan)
                unfitted.append(f"{corner} code {code}")
        lines[corner] = transistors, predicted
    gaps = f" No model at {', '.join(unfitted)}, whose fit missed." if unfitted else ""
    fig, axes = figure(f"Transistors (extracted conveyor), dots; model, lines. {short(tuning_stamp)}.{gaps}")
    for corner, (transistors, predicted) in lines.items():
        axes.plot(codes, predicted, color=COLOURS[corner], lw=1, label=corner)
        axes.plot(codes, transistors, "o", color=COLOURS[corner], ms=3)
    axes.axhline(6, color="gray", lw=0.5, ls=":")
    axes.axhline(15, color="gray", lw=0.5, ls=":")
    decorate(axes, "tuning code", "-3 dB corner (MHz)", "Corner against code", which="major")
    save(fig, axes, "tuning.png")


def noise(model_stamp):
    fig, axes = figure(f"Model, lines, {short(model_stamp)}; transistors from .noise of the sign-off run, dots")
    for corner in CORNERS:
        loop = model.load(MODEL_RUN / corner / "code08" / "model.json")
        freq, density, _ = model.input_noise(loop)
        axes.loglog(freq, density * 1e9, color=COLOURS[corner], lw=1, label=corner)
        table = measure.read_table(need(SIGNOFF_RUN / "spec/noise" / corner / "noise.txt"),
                                   ("frequency", "inoise_spectrum"))
        axes.loglog(table["frequency"][::8], table["inoise_spectrum"][::8] * 1e9, "o", color=COLOURS[corner], ms=3)
    decorate(axes, "frequency (Hz)", "input-referred noise (nV/sqrt(Hz))", "Input-referred noise density at code 8")
    save(fig, axes, "noise.png")


def distortion(model_stamp):
    fig, (left, right) = figure(f"Model, lines, {short(model_stamp)}; transistors from the sign-off distortion bench, dots",
                                columns=2)
    amplitudes = np.linspace(0.05, 0.35, 31)
    frequencies = np.logspace(5, np.log10(5e6), 25)
    for corner in CORNERS:
        loop = model.load(MODEL_RUN / corner / "code08" / "model.json")
        by_amplitude = [_thd(loop, amplitude, 1e6) for amplitude in amplitudes]
        left.plot(2 * amplitudes, by_amplitude, color=COLOURS[corner], lw=1, label=corner)
        by_frequency = [_thd(loop, 0.25, f) for f in frequencies]
        right.semilogx(frequencies, by_frequency, color=COLOURS[corner], lw=1, label=corner)
        log = need(SIGNOFF_RUN / "spec/distortion" / corner / "post.log").read_text()
        value = float(log.split("thd_dbc =")[1].split()[0])
        left.plot([0.5], [value], "o", color=COLOURS[corner], ms=4)
        right.plot([1e6], [value], "o", color=COLOURS[corner], ms=4)
    decorate(left, "input (Vpp) at 1 MHz", "THD (dBc)", "THD at code 8")
    decorate(right, "frequency (Hz) at 0.5 Vpp", "THD (dBc)")
    save(fig, right, "thd.png")


def _thd(loop, amplitude, f):
    try:
        return model.thd_dbc(loop, amplitude, f)
    except model.ModelError:
        # Beyond a fitted transfer curve the model has no answer, so the line stops there
        return np.nan


def characteristics(signoff):
    """Least, typical and greatest of every row over the corners, as an RST table."""
    limits = tomllib.loads(LIMITS.read_text())
    limits["spec"] += tomllib.loads(CONFIGURATION.read_text()).get("spec", [])
    values = {}
    with need(SIGNOFF_RUN / "spec/values.csv").open() as handle:
        for entry in csv.DictReader(handle):
            corner = entry["where"].split(",")[0].strip()
            values.setdefault(entry["row"], {}).setdefault(corner, []).append(float(entry["value"]))

    lines = [f".. Typed out by scripts/datasheet_plots.py from {signoff}.", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 40 14 10 10 10 8", "",
             "   * - Row", "     - Limit", "     - Least", "     - Typical", "     - Greatest", "     - Unit"]
    for row in limits["spec"]:
        by_corner = values.get(row["name"])
        if not by_corner:
            sys.exit(f"datasheet_plots: row {row['name']} has no value in the sign-off run")
        every = [value for corner in by_corner.values() for value in corner]
        typical = by_corner.get("tt")
        limit = ", ".join(part for part in (f"at least {row['min']:g}" if "min" in row else "",
                                           f"at most {row['max']:g}" if "max" in row else "") if part)
        about = row["about"]
        if row.get("stretch") and "stretch" not in about:
            about += " (stretch)"
        lines += [f"   * - {about}", f"     - {limit}", f"     - {min(every):.4g}",
                  f"     - {_span(typical)}",
                  f"     - {max(every):.4g}", f"     - {row.get('unit', '')}"]
    (PLOTS / "characteristics.rst").write_text("\n".join(lines) + "\n")


def _span(values):
    """One value, or the least and greatest of several (every code, or mean -+ 3 sigma)."""
    if not values:
        return ""
    if len(values) == 1:
        return f"{values[0]:.4g}"
    return f"{min(values):.4g} to {max(values):.4g}"


def tuning_table(signoff):
    """The sweep's corner at every code and corner, in MHz, as an RST table."""
    corners = {}
    for corner in CORNERS:
        log = need(SIGNOFF_RUN / "spec/sweep" / corner / "post.log").read_text()
        figures = dict(line.split(" = ") for line in log.splitlines() if line.startswith("f3db_code"))
        corners[corner] = [float(figures[f"f3db_code{code}_mhz"]) for code in range(16)]
    lines = [f".. Typed out by scripts/datasheet_plots.py from the sweep bench of {signoff}.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Code"] + [f"     - {corner}" for corner in CORNERS]
    for code in range(16):
        lines.append(f"   * - {code}")
        lines += [f"     - {corners[corner][code]:.2f}" for corner in CORNERS]
    (PLOTS / "tuning_table.rst").write_text("\n".join(lines) + "\n")


def model_table(model_stamp):
    """The model's parameters at code 8 and its corner against the transistors', as an RST table."""
    rows = [("R_Y (kohm)", "r_y_kohm"), ("gamma", "gamma"), ("beta at DC", "beta_low"),
            ("beta's lowest pole (MHz)", "beta_pole_mhz"), ("R_X (Mohm)", "r_x_mohm"),
            ("C_Y (fF)", "c_y_ff"), ("C_YREF (fF)", "c_yref_ff"), ("C_X (fF)", "c_x_ff"),
            ("C_XZ (fF)", "c_xz_ff"), ("alpha at DC", "alpha_low"), ("alpha's lowest pole (MHz)", "alpha_pole_mhz"),
            ("R_Z (kohm)", "r_z_kohm"), ("L_Z (nH)", "l_z_nh"),
            ("current follower noise at 1 MHz (nV/sqrt(Hz))", "e_cf_nv"),
            ("voltage follower noise at 1 MHz (nV/sqrt(Hz))", "e_vf_nv"),
            ("YREF noise at 1 MHz (pA/sqrt(Hz))", "i_yref_pa"),
            ("bias currents' share of the X noise at 1 MHz (%)", "bias_share_x_pct")]
    predictions = [("model's corner (MHz)", "model_corner_mhz"), ("transistors' corner (MHz)", "transistor_corner_mhz"),
                   ("corner error (%)", "corner_error_pct"), ("model's peaking (dB)", "model_peaking_db"),
                   ("model's noise, 10 kHz to 10 MHz (uVrms)", "model_noise_uvrms"),
                   ("model's THD, 0.5 Vpp at 1 MHz (dBc)", "model_thd_dbc")]
    figures = {}
    for corner in CORNERS:
        log = need(MODEL_RUN / corner / "command.log").read_text()
        figures[corner] = {name.replace("_code08", ""): float(value) for name, value in
                           (line.split(" = ") for line in log.splitlines() if "_code08" in line and " = " in line)}
    lines = [f".. Typed out by scripts/datasheet_plots.py from {model_stamp}.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Code 8"] + [f"     - {corner}" for corner in CORNERS]
    for label, name in rows + predictions:
        if any(name not in figures[corner] for corner in CORNERS):
            sys.exit(f"datasheet_plots: {name} is missing from the model run")
        lines.append(f"   * - {label}")
        lines += [f"     - {figures[corner][name]:.4g}" for corner in CORNERS]
    (PLOTS / "model_table.rst").write_text("\n".join(lines) + "\n")


def signoff_stamp():
    report = need(SIGNOFF_RUN / "report.json")
    data = json.loads(report.read_text())
    if "verdict" not in data:
        sys.exit(f"datasheet_plots: {report} holds no verdict")
    when = datetime.fromtimestamp(report.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M")
    return f"signoff run signoff/texvell.toml of {when} UTC, {data['verdict']}"


def main():
    PLOTS.mkdir(parents=True, exist_ok=True)
    model_stamp = stamp("model.txt")
    tuning_stamp = stamp("model_tuning.txt")
    signoff = signoff_stamp()
    response(model_stamp)
    tuning(tuning_stamp)
    noise(model_stamp)
    distortion(model_stamp)
    characteristics(signoff)
    model_table(model_stamp)
    tuning_table(signoff)
    bandpass(signoff)
    (PLOTS / "runs.txt").write_text(
        "Written by scripts/datasheet_plots.py from these runs:\n"
        f"- response.png, noise.png, thd.png: {model_stamp}\n"
        f"- tuning.png: {tuning_stamp}\n"
        f"- transistor points of noise.png and thd.png, bandpass.png, characteristics.rst and tuning_table.rst: "
        f"{signoff}\n"
        f"- model_table.rst: {model_stamp}\n")
    print((PLOTS / "runs.txt").read_text(), end="")


if __name__ == "__main__":
    main()
