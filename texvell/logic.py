"""The tuner logic's self-checking Icarus benches: the search over drawn corners, and reset and modes."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = "rtl/tuner.sv"
RAMPS_TABLE = "tests/cases/logic/ramps_tt.svh"
INCLUDES = ("rtl", "tests/cases/logic", "tests/logic")
SWEEP = ("tuner_tb", "tests/logic/tuner_tb.sv")
MODES = ("tuner_modes_tb", "tests/logic/tuner_modes_tb.sv")

CLOCKS_MHZ = (24, 40, 60)

FIGURE = re.compile(r"^(logic_[a-z0-9_]+) = (-?[0-9]+(?:\.[0-9]+)?)$")
DETAIL = re.compile(r"^(miss|wrong|note): \S")

# Figures of one clock's sweep, and how the clocks combine
SWEEP_FIGURES = {
    "logic_cases": sum,
    "logic_misses": sum,
    "logic_worst_excess_pct": max,
    "logic_search_us_max": max,
    "logic_errors": sum,
    "logic_trial_errors": sum,
    "logic_trials_max": max,
    "logic_end_cases": sum,
    "logic_end_misses": sum,
}
PER_CLOCK = ("logic_misses", "logic_worst_excess_pct", "logic_search_us_max")

MODE_FIGURES = (
    "logic_unknown_outputs",
    "logic_reset_wrong_bits",
    "logic_auto_cases",
    "logic_auto_high_at_once",
    "logic_auto_high_after",
    "logic_auto_restart_failures",
    "logic_reset_cases",
    "logic_reset_search_high_bits",
    "logic_reset_restart_failures",
    "logic_stop_cases",
    "logic_stop_done_high",
    "logic_stop_high_outputs",
    "logic_stop_restart_failures",
    "logic_stuck_cases",
    "logic_stuck_failures",
    "logic_stuck_us_max",
    "logic_mode_failures",
)


class LogicError(Exception):
    """A bench did not compile, failed to run, or printed what the runner cannot read."""


def parse(text, expected, source="bench"):
    """The figures and detail lines of one bench run.

    Every line must be a figure or a detail line, every expected figure must
    appear exactly once, and no other figure may appear.
    """
    figures = {}
    details = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        match = FIGURE.match(line)
        if match:
            name, value = match.groups()
            if name in figures:
                raise LogicError(f"{source}, line {number}: {name} printed twice")
            if name not in expected:
                raise LogicError(f"{source}, line {number}: unexpected figure {name}")
            figures[name] = float(value)
        elif DETAIL.match(line):
            details.append(line)
        else:
            raise LogicError(f"{source}, line {number}: unparsed line: {line}")
    missing = [name for name in expected if name not in figures]
    if missing:
        raise LogicError(f"{source}: missing {', '.join(missing)}")
    return figures, details


def combine(sweeps):
    """The whole sweep's figures from each clock's, in SWEEP_FIGURES' order."""
    if not sweeps:
        raise LogicError("no sweep to combine")
    return {name: rule(run[name] for run in sweeps.values()) for name, rule in SWEEP_FIGURES.items()} | {
        f"{name}_{clock}mhz": run[name] for clock, run in sweeps.items() for name in PER_CLOCK}


def format_figure(name, value):
    if "_pct" in name:
        return f"{name} = {value:.3f}"
    if "_us" in name:
        return f"{name} = {value:.2f}"
    return f"{name} = {value:.0f}"


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        path = Path(folder)
        path.mkdir(parents=True, exist_ok=True)
        return path
    build = ROOT / "build"
    build.mkdir(exist_ok=True)
    return Path(tempfile.mkdtemp(prefix="logic_", dir=build))


def command(args, log):
    """Run one tool from the project's root; its output, or LogicError on a failure.

    The benches bound every wait in simulated time, so no run needs a wall-clock limit.
    """
    try:
        result = subprocess.run(args, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise LogicError(f"{args[0]} not found on PATH")
    output = result.stdout + result.stderr
    log.write_text(" ".join(args) + "\n" + output)
    if result.returncode != 0:
        raise LogicError(f"{' '.join(args)} exited with {result.returncode}, see {log}")
    return output


def compile_bench(bench, folder, ramps, settle):
    top, source = bench
    target = folder / f"{top}.vvp"
    args = ["iverilog", "-g2012"]
    for include in INCLUDES:
        args += ["-I", include]
    args += ["-P", f"{top}.RAMPS={ramps}", "-P", f"{top}.SETTLE={settle}",
             "-s", top, "-o", str(target), source, RTL]
    output = command(args, folder / f"{top}_compile.log")
    if output.strip():
        sys.stderr.write(output)
    return target


def simulate(program, plusargs, log, expected):
    output = command(["vvp", "-n", str(program)] + plusargs, log)
    return parse(output, expected, log.name)


def bench(ramps, settle, cases, end_cases, seed, jobs):
    for path in (RTL, RAMPS_TABLE):
        if not (ROOT / path).is_file():
            raise LogicError(f"{path}: no such file")
    folder = run_folder()
    sweep = compile_bench(SWEEP, folder, ramps, settle)
    modes = compile_bench(MODES, folder, ramps, settle)

    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        sweeps = {clock: pool.submit(simulate, sweep,
                                     [f"+seed={seed}", f"+clock_mhz={clock}", f"+cases={cases}",
                                      f"+end_cases={end_cases}"],
                                     folder / f"sweep_{clock}mhz.log", SWEEP_FIGURES)
                  for clock in CLOCKS_MHZ}
        mode_run = pool.submit(simulate, modes, [f"+seed={seed}"], folder / "modes.log", MODE_FIGURES)
        results = {clock: job.result() for clock, job in sweeps.items()}
        mode_figures, mode_details = mode_run.result()

    for _, details in results.values():
        for line in details:
            print(line)
    for line in mode_details:
        print(line)
    figures = combine({clock: figures for clock, (figures, _) in results.items()}) | mode_figures
    for name, value in figures.items():
        print(format_figure(name, value))
    print(f"logic: {ramps} ramps a direction, seed {seed}, benches ran {time.monotonic() - started:.0f} s in {folder}",
          file=sys.stderr)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m texvell.logic",
                                     description="Run the tuner logic's Icarus benches and print their figures.")
    parser.add_argument("--ramps", type=int, default=32, help="counted ramps of each direction")
    parser.add_argument("--settle", type=int, default=128, help="settling cycles of a trial")
    parser.add_argument("--cases", type=int, default=500, help="drawn cases at each clock")
    parser.add_argument("--end-cases", type=int, default=2,
                        help="cases at each clock with the target beyond code 0's corner, and as many beyond code 15's")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--jobs", type=int, choices=[1, 2], default=2)
    args = parser.parse_args(argv)
    if args.ramps not in (8, 16, 32, 64):
        parser.error("ramps is a power of two from 8 to 64")
    if args.cases < 1 or args.end_cases < 0:
        parser.error("at least one case at each clock")
    try:
        return bench(args.ramps, args.settle, args.cases, args.end_cases, args.seed, args.jobs)
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
