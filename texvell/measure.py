"""Figures from the ngspice output of the Texvell benches."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

BENCHES = {
    "sweep": {
        "files": "sweep_code{code:02d}.txt",
        "codes": 16,
        "scale": "frequency",
        "signal": "vdb(out)",
        "ref": 100e3,
        "cover_low": 6e6,
        "cover_high": 15e6,
    },
    "bandpass": {
        "files": "bandpass_code{code:02d}.txt",
        "y2_files": "y2_code{code:02d}.txt",
        "codes": (0, 8, 15),
        "scale": "frequency",
        "lowpass": "vdb(out)",
        "signal": "bandpass_db",
        "ref": 100e3,
        "y2_magnitude": "y2_ohm",
        "y2_phase": "y2_deg",
        "y2_above": 5.0,
    },
    "noise": {
        "file": "noise.txt",
        "scale": "frequency",
        "signal": "inoise_spectrum",
        "f_low": 10e3,
        "f_high": 10e6,
    },
    "distortion": {
        "file": "distortion.txt",
        "scale": "time",
        "signal": "v(out)",
        "fundamental": 1e6,
        "amplitude": 0.25,
        "periods": 4,
        "harmonics": 9,
    },
    "two_tone": {
        "file": "two_tone.txt",
        "scale": "time",
        "signal": "v(out)",
        "f_pass": 1e6,
        "f_stop": 100e6,
        "amplitude": 0.1,
        "window": 2e-6,
    },
    "step": {
        "file": "step.txt",
        "scale": "time",
        "signal": "v(out)",
        "t_step": 1e-6,
        "step": 0.1,
    },
    "offset": {
        "file": "offset.txt",
        "scale": "time",
        "signal": "v(out)",
        "reference": "v(in)",
        "bandpass": ("v(bpp)", "v(bpn)"),
        "window": 200e-9,
    },
    "tuning": {
        "ac_files": "tuning_ac_code*.txt",
        "ramp_files": "tuning_ramps_code*.txt",
        "scale": "frequency",
        "signal": "vdb(out)",
        "time": "time",
        "sel": "v(sel)",
        "supply": "v(vddl)",
        "ref": 100e3,
        "start": 2.02e-6,
        "ramps": 2,
        "targets": Path(__file__).resolve().parent.parent / "rtl" / "tuner_targets.svh",
    },
}

FINITE_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")

# Fewest points that make a level worth averaging
MIN_POINTS = 3


class MeasureError(Exception):
    """A measurement did not find what it needs in the data."""


# Reading wrdata files

def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _cell(path, number, token):
    if not FINITE_NUMBER.fullmatch(token):
        if token.lower().lstrip("+-") in ("nan", "inf", "infinity"):
            raise MeasureError(f"{path}: line {number} holds NaN or inf ('{token}')")
        raise MeasureError(f"{path}: line {number}: non-numeric value '{token}'")
    value = float(token)
    if not math.isfinite(value):
        raise MeasureError(f"{path}: line {number} holds NaN or inf ('{token}')")
    return value


def read_table(path, columns=()):
    """Read one ngspice wrdata file into a dict of column name to array.

    The first column is the scale (frequency or time) and must rise strictly.
    Every name in columns must be present.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    header_line, names = lines[0]
    if any(_is_number(token) for token in names):
        raise MeasureError(f"{path}: line {header_line} is not a header of vector names")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated vector name in the header")

    rows = []
    for number, tokens in lines[1:]:
        if len(tokens) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(tokens)} values for {len(names)} columns")
        rows.append([_cell(path, number, token) for token in tokens])
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least 2 are needed")

    data = np.array(rows)
    falls = np.flatnonzero(np.diff(data[:, 0]) <= 0)
    if falls.size:
        number = lines[falls[0] + 2][0]
        raise MeasureError(f"{path}: {names[0]} does not rise strictly at line {number}")

    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (columns are {', '.join(names)})")

    return {name: data[:, index].copy() for index, name in enumerate(names)}


# Input checks

def _series(scale, values, label):
    scale = np.asarray(scale, dtype=float)
    values = np.asarray(values, dtype=float)
    if scale.ndim != 1 or scale.shape != values.shape:
        raise MeasureError(f"{label} and values differ in shape, {scale.shape} against {values.shape}")
    if scale.size < 2:
        raise MeasureError(f"{scale.size} points, at least 2 are needed")
    if not (np.all(np.isfinite(scale)) and np.all(np.isfinite(values))):
        raise MeasureError("data hold NaN or inf")
    if np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{label} does not rise strictly")
    return scale, values


def _frequency_series(freq, values):
    freq, values = _series(freq, values, "frequency")
    if freq[0] <= 0:
        raise MeasureError("frequencies must be positive")
    return freq, values


def _corners(corners):
    corners = np.asarray(corners, dtype=float).ravel()
    if not np.all(np.isfinite(corners)) or np.any(corners <= 0):
        raise MeasureError("every corner must be a positive number")
    return corners


def _check_amplitude(amplitude, expected, tolerance, label):
    if expected <= 0:
        raise MeasureError("expected amplitude must be positive")
    if not abs(amplitude - expected) <= tolerance * expected:
        raise MeasureError(
            f"{label} amplitude is {amplitude:.4g} V, expected {expected:.4g} V within {tolerance * 100:.3g}%"
        )


def _mean(time, values):
    """Time-weighted mean, so that dense time steps do not weigh more."""
    span = time[-1] - time[0]
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(time)) / span)


# Frequency response

def gain_at(freq, gain_db, f):
    """Gain at f, interpolated linearly in log10(f)."""
    freq, gain_db = _frequency_series(freq, gain_db)
    if not freq[0] <= f <= freq[-1]:
        raise MeasureError(f"{f:g} Hz is outside the data, {freq[0]:g} to {freq[-1]:g} Hz")
    return float(np.interp(np.log10(f), np.log10(freq), gain_db))


def corner_frequency(freq, gain_db, ref=100e3):
    """First frequency above ref where the gain is 3 dB below the gain at ref."""
    freq, gain_db = _frequency_series(freq, gain_db)
    reference = gain_at(freq, gain_db, ref)
    target = reference - 3.0

    below = np.flatnonzero((freq > ref) & (gain_db <= target))
    if not below.size:
        raise MeasureError(f"gain never falls 3 dB below its {ref:g} Hz value of {reference:.3f} dB")
    index = below[0]

    f_high, g_high = freq[index], gain_db[index]
    if freq[index - 1] > ref:
        f_low, g_low = freq[index - 1], gain_db[index - 1]
    else:
        f_low, g_low = ref, reference
    fraction = (g_low - target) / (g_low - g_high)
    return float(10 ** (math.log10(f_low) + fraction * (math.log10(f_high) - math.log10(f_low))))


def peaking_db(freq, gain_db, ref=100e3):
    """Largest gain at or above ref, less the gain at ref."""
    freq, gain_db = _frequency_series(freq, gain_db)
    reference = gain_at(freq, gain_db, ref)
    peak = max(reference, float(np.max(gain_db[freq >= ref])))
    return peak - reference


def peak(freq, gain_db):
    """Frequency and gain of the largest peak, from a parabola in log10(f) through its three points."""
    freq, gain_db = _frequency_series(freq, gain_db)
    index = int(np.argmax(gain_db))
    if index in (0, freq.size - 1):
        raise MeasureError(f"the largest gain lies at the end of the data, {freq[index]:g} Hz")
    x = np.log10(freq[index - 1:index + 2])
    a, b, c = np.polyfit(x - x[1], gain_db[index - 1:index + 2], 2)
    if a >= 0:
        raise MeasureError(f"no peak at {freq[index]:g} Hz")
    offset = -b / (2 * a)
    return float(10 ** (x[1] + offset)), float(c - b * b / (4 * a))


def phase_crossing(freq, phase_deg, above, level=-45.0):
    """First frequency above `above` where the phase falls to `level`, interpolated in log10(f)."""
    freq, phase_deg = _frequency_series(freq, phase_deg)
    if not freq[0] <= above < freq[-1]:
        raise MeasureError(f"{above:g} Hz is outside the data, {freq[0]:g} to {freq[-1]:g} Hz")
    start = np.flatnonzero(freq >= above)[0]
    if phase_deg[start] <= level:
        raise MeasureError(f"phase is already {phase_deg[start]:.1f} degrees at {freq[start]:g} Hz")
    below = np.flatnonzero(phase_deg[start:] <= level)
    if not below.size:
        raise MeasureError(f"phase never falls to {level:g} degrees above {above:g} Hz")
    index = start + below[0]
    x0, x1 = math.log10(freq[index - 1]), math.log10(freq[index])
    fraction = (phase_deg[index - 1] - level) / (phase_deg[index - 1] - phase_deg[index])
    return float(10 ** (x0 + fraction * (x1 - x0)))


# Tuning

def min_step_pct(corners):
    """Smallest relative rise of the corner from one code to the next."""
    corners = _corners(corners)
    if corners.size < 2:
        raise MeasureError(f"{corners.size} codes, at least 2 are needed")
    return float(np.min(corners[1:] / corners[:-1] - 1.0) * 100.0)


def coverage_gap_pct(corners, low=6e6, high=15e6):
    """Largest distance from a frequency in [low, high] to the nearest corner, relative to that corner.

    Each code's distance is linear in f on either side of its corner, so the
    worst point is low, high, or where the rising distance from a corner a meets
    the falling distance to the next corner b, at f = 2ab / (a + b).
    """
    corners = _corners(corners)
    if corners.size < 1:
        raise MeasureError("no corners")
    if not 0 < low < high:
        raise MeasureError(f"bad coverage range {low:g} to {high:g} Hz")

    ordered = np.unique(corners)
    crossings = 2 * ordered[:-1] * ordered[1:] / (ordered[:-1] + ordered[1:])
    candidates = np.concatenate(([low, high], crossings[(crossings > low) & (crossings < high)]))
    distance = np.abs(candidates[:, None] - ordered[None, :]) / ordered[None, :]
    return float(np.max(np.min(distance, axis=1)) * 100.0)


# Tones

def _whole_periods(time, t_start, t_stop, period):
    """Latest span of whole periods inside [t_start, t_stop], as (start, stop, periods)."""
    slack = 1e-9 * (time[-1] - time[0])
    if t_stop <= t_start or t_start < time[0] - slack or t_stop > time[-1] + slack:
        raise MeasureError(
            f"window {t_start:g} to {t_stop:g} s lies outside the data, {time[0]:g} to {time[-1]:g} s"
        )

    # We allow a part per million of a period because a window given as a
    # difference of times is rarely an exact multiple in floating point.
    count = math.floor((t_stop - t_start) / period + 1e-6)
    if count < 1:
        raise MeasureError(f"window of {t_stop - t_start:g} s holds less than one period of {period:g} s")
    stop = min(t_stop, time[-1])
    start = max(stop - count * period, time[0])
    return start, stop, count


def _amplitudes(time, values, start, stop, cycles):
    """Peak amplitudes of the components making the given whole numbers of cycles over [start, stop]."""
    inside = int(np.count_nonzero((time >= start) & (time <= stop)))
    points = max(2 * inside, 32 * max(cycles), 1024)
    phase = np.arange(points) / points
    samples = np.interp(start + (stop - start) * phase, time, values)
    return [float(2.0 * abs(np.dot(samples, np.exp(-2j * np.pi * c * phase))) / points) for c in cycles]


def tone_amplitude(time, v, freq, t_start, t_stop):
    """Peak amplitude of the component at freq over the last whole periods of the window."""
    time, v = _series(time, v, "time")
    if freq <= 0:
        raise MeasureError("tone frequency must be positive")
    start, stop, count = _whole_periods(time, t_start, t_stop, 1.0 / freq)
    return _amplitudes(time, v, start, stop, [count])[0]


def thd_dbc(time, v, fundamental, expected_amplitude, periods=4, harmonics=9, tolerance=0.2):
    """THD over the last whole periods of the record, harmonics 2 up to harmonics, in dBc."""
    time, v = _series(time, v, "time")
    if fundamental <= 0:
        raise MeasureError("fundamental must be positive")
    if periods < 1 or periods != int(periods) or harmonics < 2:
        raise MeasureError("need a whole number of periods and at least the second harmonic")
    periods = int(periods)

    span = periods / fundamental
    if span > (time[-1] - time[0]) * (1 + 1e-6):
        raise MeasureError(f"record of {time[-1] - time[0]:g} s is shorter than {periods} periods")
    start = max(time[-1] - span, time[0])
    amplitudes = _amplitudes(time, v, start, time[-1], [order * periods for order in range(1, harmonics + 1)])

    _check_amplitude(amplitudes[0], expected_amplitude, tolerance, "fundamental")
    harmonic_power = sum(amplitude**2 for amplitude in amplitudes[1:])
    if harmonic_power <= 0:
        raise MeasureError("no harmonic content to measure")
    return 10.0 * math.log10(harmonic_power / amplitudes[0] ** 2)


def rejection_db(time, v, f_pass, f_stop, expected_amplitude, t_start, t_stop, tolerance=0.2):
    """Pass tone against stop tone for two tones of equal input size, in dB."""
    passed = tone_amplitude(time, v, f_pass, t_start, t_stop)
    _check_amplitude(passed, expected_amplitude, tolerance, "pass tone")
    stopped = tone_amplitude(time, v, f_stop, t_start, t_stop)
    if stopped <= 0:
        raise MeasureError("stop tone amplitude is zero")
    return 20.0 * math.log10(passed / stopped)


# Noise

def _segment_power(f0, f1, p0, p1, a, b):
    """Integral over [a, b] of the power density interpolated between (f0, p0) and (f1, p1)."""
    if p0 == 0 or p1 == 0:
        # A zero has no logarithm, so we interpolate this one segment linearly.
        slope = (p1 - p0) / (f1 - f0)
        return 0.5 * (2 * p0 + slope * (a - f0 + b - f0)) * (b - a)

    rise = math.log(p1 / p0) / math.log(f1 / f0) + 1.0
    u_a = math.log(a / f0)
    u_b = math.log(b / f0)
    x = rise * (u_b - u_a)
    growth = math.expm1(x) / x if x else 1.0
    return p0 * f0 * math.exp(rise * u_a) * (u_b - u_a) * growth


def integrated_noise_uvrms(freq, density, f_low=10e3, f_high=10e6):
    """Noise density in V/sqrt(Hz) integrated over [f_low, f_high], in uVrms."""
    freq, density = _frequency_series(freq, density)
    if np.any(density < 0):
        raise MeasureError("negative noise density")
    if not 0 < f_low < f_high:
        raise MeasureError(f"bad noise band {f_low:g} to {f_high:g} Hz")
    if freq[0] > f_low or freq[-1] < f_high:
        raise MeasureError(
            f"data from {freq[0]:g} to {freq[-1]:g} Hz do not cover {f_low:g} to {f_high:g} Hz"
        )

    power = density**2
    total = 0.0
    for index in range(freq.size - 1):
        a = max(freq[index], f_low)
        b = min(freq[index + 1], f_high)
        if b > a:
            total += _segment_power(freq[index], freq[index + 1], power[index], power[index + 1], a, b)
    return math.sqrt(total) * 1e6


# Settling

def _step_levels(time, v, t_step):
    """Initial and final levels of a step record, and the mask of its last tenth."""
    if not time[0] < t_step < time[-1]:
        raise MeasureError(f"step time {t_step:g} s is outside the record")
    tenth = 0.1 * (time[-1] - time[0])

    before = (time >= t_step - tenth) & (time < t_step)
    if np.count_nonzero(before) < MIN_POINTS:
        raise MeasureError(f"fewer than {MIN_POINTS} points in the tenth of the record before the step")
    last = time >= time[-1] - tenth
    if np.count_nonzero(last) < MIN_POINTS:
        raise MeasureError(f"fewer than {MIN_POINTS} points in the last tenth of the record")

    return _mean(time[before], v[before]), _mean(time[last], v[last]), last


def step_overshoot_pct(time, v, t_step, expected_step, tolerance=0.05):
    """Overshoot beyond the final level, as a percentage of the step."""
    time, v = _series(time, v, "time")
    if expected_step == 0:
        raise MeasureError("expected step must not be zero")
    initial, final, last = _step_levels(time, v, t_step)

    step = final - initial
    if abs(step - expected_step) > tolerance * abs(expected_step):
        raise MeasureError(
            f"step is {step * 1e3:.4g} mV, expected {expected_step * 1e3:.4g} mV within {tolerance * 100:.3g}%"
        )
    spread = float(np.ptp(v[last]))
    if spread > 0.02 * abs(step):
        raise MeasureError(f"output still moves {spread * 1e3:.3g} mV over the last tenth of the record")

    excursion = float(np.max(math.copysign(1.0, step) * (v[time > t_step] - final)))
    return max(0.0, excursion) / abs(step) * 100.0


def settled_offset_mv(time, out, ref, window):
    """Mean of out - ref over the last window seconds, in mV.

    Drift is taken as the peak-to-peak of out - ref over the window, so ringing
    fails as well as a slow ramp.
    """
    time, out = _series(time, out, "time")
    time, ref = _series(time, ref, "time")
    if not 0 < window <= (time[-1] - time[0]) * (1 + 1e-9):
        raise MeasureError(f"window of {window:g} s does not fit the record of {time[-1] - time[0]:g} s")

    inside = time >= time[-1] - window
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than 2 points in the window")
    difference = out[inside] - ref[inside]
    drift = float(np.ptp(difference))
    if drift > 0.5e-3:
        raise MeasureError(f"output against input drifts {drift * 1e3:.3g} mV over the window")
    return _mean(time[inside], difference) * 1e3


# Benches

class _Figures:
    def __init__(self):
        self.values = []
        self.failures = []

    def add(self, name, compute, *args, **kwargs):
        try:
            value = float(compute(*args, **kwargs))
        except MeasureError as error:
            self.failures.append(f"{name}: {error}")
            return None
        self.values.append((name, value))
        return value


def crossings(time, v, level):
    """Times where v crosses level, interpolated linearly, each with True where v rises."""
    time, v = np.asarray(time, dtype=float), np.asarray(v, dtype=float)
    above = v > level
    found = []
    for i in np.flatnonzero(above[1:] != above[:-1]):
        t = time[i] + (level - v[i]) * (time[i + 1] - time[i]) / (v[i + 1] - v[i])
        found.append((float(t), bool(above[i + 1])))
    return found


def ramp_times(time, sel, supply, start, ramps):
    """Up and down ramp times after start, the first turn ending the partial ramp.

    SEL is high while the comparator's input lies above its reference, so the
    ramp after a rising edge runs down and the ramp after a falling edge up.
    """
    edges = [(t, rising) for t, rising in crossings(time, sel, float(np.median(supply)) / 2) if t > start]
    if len(edges) < 2 * ramps + 1:
        raise MeasureError(f"{len(edges)} turns of the ramp after {start * 1e9:g} ns, need {2 * ramps + 1}")
    up, down = [], []
    for (t0, rising), (t1, _) in zip(edges, edges[1:2 * ramps + 1]):
        (down if rising else up).append(t1 - t0)
    if len(up) != ramps or len(down) != ramps:
        raise MeasureError("the turns of the ramp do not alternate")
    return up, down


def harmonic_time(up, down):
    """T_up T_dn / (T_up + T_dn) of the mean ramp times, which does not depend on the ramps' offset."""
    t_up, t_dn = float(np.mean(up)), float(np.mean(down))
    return t_up * t_dn / (t_up + t_dn)


TARGET_LINE = re.compile(r"^\s*4'd(\d+):\s*f3_th\s*=\s*12'd(\d+);")
TARGET_SCALE = 2048


def read_targets(path):
    """f3 T_h of each code from the tuner's target table."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no target table")
    targets = {}
    for line in path.read_text().splitlines():
        match = TARGET_LINE.match(line)
        if match:
            targets[int(match.group(1))] = int(match.group(2)) / TARGET_SCALE
    if sorted(targets) != list(range(16)):
        raise MeasureError(f"{path}: codes {sorted(targets)} in the target table, need 0 to 15")
    return targets


def _one_file(folder, pattern):
    found = sorted(folder.glob(pattern))
    if len(found) != 1:
        raise MeasureError(f"{len(found)} files match {pattern} in {folder}, need one")
    match = re.search(r"code(\d+)\.txt$", found[0].name)
    if not match:
        raise MeasureError(f"{found[0].name}: no code in the name")
    return found[0], int(match.group(1))


def tuning_figures(folder, bench):
    """Code, corner, ramp times and f3 T_h of one tuning run."""
    ac_file, code = _one_file(folder, bench["ac_files"])
    ramp_file, ramp_code = _one_file(folder, bench["ramp_files"])
    if ramp_code != code:
        raise MeasureError(f"{ac_file.name} and {ramp_file.name} name different codes")
    ac = read_table(ac_file, (bench["scale"], bench["signal"]))
    f3 = corner_frequency(ac[bench["scale"]], ac[bench["signal"]], bench["ref"])
    ramps = read_table(ramp_file, (bench["time"], bench["sel"], bench["supply"]))
    up, down = ramp_times(ramps[bench["time"]], ramps[bench["sel"]], ramps[bench["supply"]],
                          bench["start"], bench["ramps"])
    t_h = harmonic_time(up, down)
    return {"code": code, "f3": f3, "up": up, "down": down, "t_h": t_h, "fth": f3 * t_h}


def _tuning(folder, bench, figures):
    run = tuning_figures(folder, bench)
    t_up, t_dn = float(np.mean(run["up"])), float(np.mean(run["down"]))
    figures.add("f3_mhz", lambda: run["f3"] / 1e6)
    figures.add("t_up_ns", lambda: t_up * 1e9)
    figures.add("t_dn_ns", lambda: t_dn * 1e9)
    figures.add("t_h_ns", lambda: run["t_h"] * 1e9)
    figures.add("asymmetry_pct", lambda: 100 * (t_dn - t_up) / (t_dn + t_up))
    figures.add("fth", lambda: run["fth"])
    target = read_targets(bench["targets"])[run["code"]]
    figures.add("fth_error_pct", lambda: 100 * (run["fth"] / target - 1))


def _read(folder, bench, *columns):
    return read_table(folder / bench["file"], columns)


def _sweep(folder, bench, figures):
    scale, signal = bench["scale"], bench["signal"]
    tables = [read_table(folder / bench["files"].format(code=code), (scale, signal)) for code in range(bench["codes"])]

    def corner_mhz(table):
        return corner_frequency(table[scale], table[signal], bench["ref"]) / 1e6

    corners = [figures.add(f"f3db_code{code}_mhz", corner_mhz, table) for code, table in enumerate(tables)]
    for table in tables:
        figures.add("gain_100k_db", gain_at, table[scale], table[signal], bench["ref"])
        figures.add("peaking_db", peaking_db, table[scale], table[signal], bench["ref"])

    if any(corner is None for corner in corners):
        figures.failures.append("min_step_pct, cover_gap_pct: need the corner of every code")
        return
    figures.add("min_step_pct", min_step_pct, corners)
    figures.add("cover_gap_pct", coverage_gap_pct, [corner * 1e6 for corner in corners],
                bench["cover_low"], bench["cover_high"])


def _bandpass(folder, bench, figures):
    scale = bench["scale"]
    for code in bench["codes"]:
        table = read_table(folder / bench["files"].format(code=code), (scale, bench["lowpass"], bench["signal"]))
        y2 = read_table(folder / bench["y2_files"].format(code=code),
                        (scale, bench["y2_magnitude"], bench["y2_phase"]))
        corner = figures.add(f"f3db_code{code}_mhz", lambda: corner_frequency(table[scale], table[bench["lowpass"]],
                                                                              bench["ref"]) / 1e6)
        try:
            peak_hz, peak_db = peak(table[scale], table[bench["signal"]])
        except MeasureError as error:
            figures.failures.append(f"peak at code {code}: {error}")
            peak_hz = None
        else:
            figures.add(f"peak_code{code}_mhz", lambda: peak_hz / 1e6)
            figures.add("peak_gain_db", lambda: peak_db)
        if corner is None:
            figures.failures.append(f"peak_ratio, y2_pole_ratio at code {code}: need the low-pass corner")
            continue
        if peak_hz is not None:
            figures.add("peak_ratio", lambda: peak_hz / (corner * 1e6))
        figures.add("y2_pole_ratio", lambda: phase_crossing(y2[scale], y2[bench["y2_phase"]],
                                                            bench["y2_above"] * corner * 1e6) / (corner * 1e6))


def _noise(folder, bench, figures):
    table = _read(folder, bench, bench["scale"], bench["signal"])
    figures.add("in_uvrms", integrated_noise_uvrms, table[bench["scale"]], table[bench["signal"]],
                bench["f_low"], bench["f_high"])


def _distortion(folder, bench, figures):
    table = _read(folder, bench, bench["scale"], bench["signal"])
    time, v = table[bench["scale"]], table[bench["signal"]]
    thd = figures.add("thd_dbc", thd_dbc, time, v, bench["fundamental"], bench["amplitude"],
                      bench["periods"], bench["harmonics"])
    if thd is not None:
        span = bench["periods"] / bench["fundamental"]
        figures.add("fundamental_v", tone_amplitude, time, v, bench["fundamental"], time[-1] - span, time[-1])


def _two_tone(folder, bench, figures):
    table = _read(folder, bench, bench["scale"], bench["signal"])
    time = table[bench["scale"]]
    figures.add("reject_db", rejection_db, time, table[bench["signal"]], bench["f_pass"], bench["f_stop"],
                bench["amplitude"], time[-1] - bench["window"], time[-1])


def _step(folder, bench, figures):
    table = _read(folder, bench, bench["scale"], bench["signal"])
    time, v = table[bench["scale"]], table[bench["signal"]]
    overshoot = figures.add("overshoot_pct", step_overshoot_pct, time, v, bench["t_step"], bench["step"])
    if overshoot is not None:
        initial, final, _ = _step_levels(time, v, bench["t_step"])
        figures.add("step_mv", lambda: (final - initial) * 1e3)


def _offset(folder, bench, figures):
    positive, negative = bench["bandpass"]
    table = _read(folder, bench, bench["scale"], bench["signal"], bench["reference"], positive, negative)
    figures.add("offset_mv", settled_offset_mv, table[bench["scale"]], table[bench["signal"]],
                table[bench["reference"]], bench["window"])
    figures.add("bp_offset_mv", settled_offset_mv, table[bench["scale"]], table[positive], table[negative],
                bench["window"])


MEASURES = {
    "sweep": _sweep,
    "bandpass": _bandpass,
    "noise": _noise,
    "distortion": _distortion,
    "two_tone": _two_tone,
    "step": _step,
    "offset": _offset,
    "tuning": _tuning,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m texvell.measure",
                                     description="Print the figures of one Texvell bench.")
    parser.add_argument("bench", choices=list(BENCHES))
    parser.add_argument("folder", nargs="?", help="folder of the bench's wrdata files (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        parser.error("give a folder or set SIGNOFF_DIR")

    figures = _Figures()
    try:
        MEASURES[args.bench](Path(folder), BENCHES[args.bench], figures)
    except MeasureError as error:
        figures.failures.append(str(error))

    for name, value in figures.values:
        print(f"{name} = {value:.6g}")
    for failure in figures.failures:
        print(f"{args.bench}: {failure}", file=sys.stderr)
    return 1 if figures.failures else 0


if __name__ == "__main__":
    sys.exit(main())
