"""Known-answer tests of texvell.measure."""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

# Import the package from this checkout whatever the working folder
sys.path.insert(0, str(ROOT))

from texvell.measure import (  # noqa: E402
    BENCHES,
    MeasureError,
    corner_frequency,
    coverage_gap_pct,
    crossings,
    gain_at,
    harmonic_time,
    integrated_noise_uvrms,
    min_step_pct,
    peak,
    peaking_db,
    phase_crossing,
    ramp_times,
    read_table,
    read_targets,
    rejection_db,
    settled_offset_mv,
    step_overshoot_pct,
    thd_dbc,
    tone_amplitude,
    tuning_figures,
)

BUTTERWORTH_3DB = (10**0.3 - 1) ** 0.25


# Synthetic responses and records

def butterworth_db(freq, f0):
    return -10 * np.log10(1 + (freq / f0) ** 4)


def bandpass_db(freq, f0, q, gain_db=0.0):
    x = freq / f0
    return gain_db + 10 * np.log10((x / q) ** 2 / ((1 - x**2) ** 2 + (x / q) ** 2))


def pole_deg(freq, pole):
    return -np.degrees(np.arctan(freq / pole))


def second_order_db(freq, f0, q):
    x = freq / f0
    return -10 * np.log10((1 - x**2) ** 2 + (x / q) ** 2)


def jittered_time(stop, points, seed=1):
    time = np.linspace(0.0, stop, points)
    step = stop / (points - 1)
    time[1:-1] += np.random.default_rng(seed).uniform(-0.3, 0.3, points - 2) * step
    return time


def sine(time, freq, amplitude, phase=0.0):
    return amplitude * np.sin(2 * np.pi * freq * time + phase)


def second_order_step(time, t_step, zeta, fn):
    wn = 2 * np.pi * fn
    damped = wn * math.sqrt(1 - zeta**2)
    tau = np.clip(time - t_step, 0.0, None)
    ringing = np.cos(damped * tau) + zeta / math.sqrt(1 - zeta**2) * np.sin(damped * tau)
    return 1 - np.exp(-zeta * wn * tau) * ringing


def first_order_step(time, t_step, tau):
    return 1 - np.exp(-np.clip(time - t_step, 0.0, None) / tau)


def bump(time, centre, height, width=20e-9):
    return height * np.exp(-(((time - centre) / width) ** 2))


def write_wrdata(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    header = "".join(f"{name:<15}" for name in names)
    np.savetxt(path, data, fmt="% .7e", header=header, comments=" ")


# Command line

def run_cli(*args, signoff_dir=None):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if signoff_dir is not None:
        env["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run(
        [sys.executable, "-m", "texvell.measure", *map(str, args)],
        cwd=ROOT, env=env, capture_output=True, text=True, timeout=120,
    )


def figures(stdout):
    result = []
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, line
        result.append((name, float(value)))
    return result


def single(stdout, name):
    values = [value for key, value in figures(stdout) if key == name]
    assert len(values) == 1, stdout
    return values[0]


# read_table

def test_read_table_reads_wrdata():
    table = read_table(CASES / "ac_code.txt", ("frequency", "vdb(out)"))
    assert list(table) == ["frequency", "vdb(out)"]
    assert table["frequency"].size == 11
    assert table["frequency"][0] == 1e3
    assert table["frequency"][-1] == 1e8
    assert table["vdb(out)"][-1] == pytest.approx(-43.876578)


def test_read_table_round_trip(tmp_path):
    time = np.linspace(0, 1e-6, 101)
    write_wrdata(tmp_path / "offset.txt", {"time": time, "v(out)": 1.65 + time * 1e3, "v(in)": 1.65 + 0 * time})
    table = read_table(tmp_path / "offset.txt", ("time", "v(out)", "v(in)"))
    assert np.allclose(table["time"], time, rtol=1e-7, atol=0)
    assert table["v(out)"][-1] == pytest.approx(1.651)


@pytest.mark.parametrize(
    "name, reason",
    [
        ("empty.txt", "empty"),
        ("header_only.txt", "0 data rows"),
        ("one_row.txt", "1 data rows"),
        ("no_header.txt", "not a header"),
        ("garbled.txt", "non-numeric"),
        ("truncated.txt", "1 values for 2 columns"),
        ("nan.txt", "NaN or inf"),
        ("inf.txt", "NaN or inf"),
        ("repeated_time.txt", "does not rise strictly"),
    ],
)
def test_read_table_rejects_bad_files(name, reason):
    with pytest.raises(MeasureError, match=reason):
        read_table(CASES / name)


def test_read_table_rejects_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_table(tmp_path / "sweep_code00.txt")


def test_read_table_rejects_missing_column():
    with pytest.raises(MeasureError, match="inoise_spectrum"):
        read_table(CASES / "ac_code.txt", ("frequency", "inoise_spectrum"))


def test_read_table_rejects_falling_scale(tmp_path):
    freq = np.logspace(3, 8, 11)[::-1]
    write_wrdata(tmp_path / "falling.txt", {"frequency": freq, "vdb(out)": butterworth_db(freq, 8e6)})
    with pytest.raises(MeasureError, match="does not rise strictly"):
        read_table(tmp_path / "falling.txt")


# Frequency response

def test_gain_at_interpolates_in_log_frequency():
    freq = np.array([1e5, 1e6, 1e7, 1e8])
    gain = np.array([0.0, 0.0, -20.0, -40.0])
    assert gain_at(freq, gain, 3e6) == pytest.approx(-20 * math.log10(3), abs=1e-12)
    assert gain_at(freq, gain, 1e5) == 0.0
    assert gain_at(freq, gain, 1e8) == -40.0


@pytest.mark.parametrize("f", [5e4, 2e8])
def test_gain_at_outside_data_fails(f):
    freq = np.array([1e5, 1e6, 1e7, 1e8])
    with pytest.raises(MeasureError):
        gain_at(freq, np.zeros(4), f)


@pytest.mark.parametrize("f0", [5.5e6, 8e6, 16e6])
@pytest.mark.parametrize("level", [0.0, 6.0, -1.0])
def test_corner_of_butterworth(f0, level):
    freq = np.logspace(3, 9, 601)
    corner = corner_frequency(freq, butterworth_db(freq, f0) + level)
    assert corner == pytest.approx(BUTTERWORTH_3DB * f0, rel=2e-4)
    assert corner == pytest.approx(f0, rel=5e-3)


def test_corner_takes_the_first_crossing():
    freq = np.array([1e3, 1e6, 2e6, 3e6, 8e6, 16e6, 1e9])
    gain = np.array([0.0, 0.0, -4.0, -1.0, -1.0, -10.0, -60.0])
    assert corner_frequency(freq, gain) == pytest.approx(2**0.75 * 1e6, rel=1e-12)


def test_corner_skips_a_shallow_dip():
    freq = np.array([1e3, 1e6, 2e6, 3e6, 8e6, 16e6, 1e9])
    gain = np.array([0.0, 0.0, -2.0, -1.0, -1.0, -10.0, -60.0])
    assert corner_frequency(freq, gain) == pytest.approx(8e6 * 2 ** (2 / 9), rel=1e-12)


def test_corner_ignores_a_dip_below_the_reference():
    freq = np.array([1e3, 3e4, 1e5, 4e6, 8e6, 1e9])
    gain = np.array([0.0, -5.0, 0.0, 0.0, -6.0, -60.0])
    assert corner_frequency(freq, gain) == pytest.approx(4e6 * 2**0.5, rel=1e-12)


def test_corner_interpolates_from_the_reference_between_points():
    freq = np.array([1e4, 1e6, 1e7])
    gain = np.array([0.0, -20.0, -40.0])
    assert corner_frequency(freq, gain) == pytest.approx(10**5.3, rel=1e-12)


def test_corner_never_reached_fails():
    freq = np.logspace(3, 9, 61)
    with pytest.raises(MeasureError, match="never falls"):
        corner_frequency(freq, -2.9 * (freq > 1e6))


def test_peaking_of_second_order_section():
    freq = np.logspace(4, 9, 10001)
    q = 1.0
    expected = 20 * math.log10(q / math.sqrt(1 - 1 / (4 * q**2)))
    assert peaking_db(freq, second_order_db(freq, 10e6, q)) == pytest.approx(expected, abs=1e-3)
    assert peaking_db(freq, second_order_db(freq, 10e6, q) - 2.0) == pytest.approx(expected, abs=1e-3)


def test_peaking_of_monotonic_fall_is_zero():
    freq = np.logspace(3, 9, 601)
    assert peaking_db(freq, butterworth_db(freq, 8e6)) == 0.0


@pytest.mark.parametrize("first, second", [(0.5, 1.5), (1.5, 0.5)])
def test_peaking_takes_the_larger_peak(first, second):
    freq = np.array([1e3, 1e5, 1e6, 2e6, 4e6, 8e6, 1e8])
    gain = np.array([0.0, 0.0, first, 0.0, second, -3.0, -40.0])
    assert peaking_db(freq, gain) == pytest.approx(1.5, abs=1e-12)


def test_peaking_ignores_a_rise_below_the_reference():
    freq = np.array([1e3, 3e4, 1e5, 1e6, 1e8])
    gain = np.array([0.0, 4.0, 0.0, -1.0, -40.0])
    assert peaking_db(freq, gain) == 0.0


# Band-pass peak and the Y2 pole

@pytest.mark.parametrize("q", [0.6, 0.75, 2.0])
def test_peak_of_second_order_bandpass(q):
    freq = np.logspace(5, 9, 161)
    found_hz, found_db = peak(freq, bandpass_db(freq, 7.3e6, q, -6.0))
    assert found_hz == pytest.approx(7.3e6, rel=0.01)
    assert found_db == pytest.approx(-6.0, abs=0.02)


@pytest.mark.parametrize("order", [1, -1])
def test_peak_takes_the_higher_of_two(order):
    freq = np.logspace(5, 9, 161)
    first, second = bandpass_db(freq, 2e6, 2.0, -9.0), bandpass_db(freq, 40e6, 2.0, -3.0)
    higher, lower = (second, first)[::order]
    found_hz, found_db = peak(freq, np.maximum(higher, lower))
    assert found_hz == pytest.approx(40e6, rel=0.01)
    assert found_db == pytest.approx(-3.0, abs=0.02)


@pytest.mark.parametrize("slope", [1, -1])
def test_peak_at_the_end_of_the_data_fails(slope):
    freq = np.logspace(5, 9, 161)
    with pytest.raises(MeasureError, match="end of the data"):
        peak(freq, slope * np.log10(freq))


def test_peak_rejects_nan():
    freq = np.logspace(5, 9, 161)
    gain = bandpass_db(freq, 7e6, 0.75)
    gain[40] = np.nan
    with pytest.raises(MeasureError):
        peak(freq, gain)


@pytest.mark.parametrize("pole", [300e6, 1.2e9])
def test_phase_crossing_of_a_pole(pole):
    freq = np.logspace(5, 10, 201)
    assert phase_crossing(freq, pole_deg(freq, pole), 50e6) == pytest.approx(pole, rel=0.01)


def test_phase_crossing_takes_the_first_above_the_start():
    freq = np.logspace(5, 10, 201)
    phase = pole_deg(freq, 300e6) + pole_deg(freq, 3e9)
    phase[freq < 10e6] = -80.0
    assert phase_crossing(freq, phase, 20e6) < phase_crossing(freq, pole_deg(freq, 300e6), 20e6)
    with pytest.raises(MeasureError, match="already"):
        phase_crossing(freq, phase, 1e6)


def test_phase_crossing_never_reached_fails():
    freq = np.logspace(5, 10, 201)
    with pytest.raises(MeasureError, match="never falls"):
        phase_crossing(freq, pole_deg(freq, 1e12), 50e6)


# Tuning

@pytest.mark.parametrize(
    "ratios",
    [(1.05, 1.02, 1.08), (1.08, 1.02, 1.05), (1.02, 1.05, 1.08), (1.08, 1.05, 1.02)],
)
def test_min_step_finds_the_smallest_rise(ratios):
    corners = 6e6 * np.cumprod((1.0,) + ratios)
    assert min_step_pct(corners) == pytest.approx(2.0, abs=1e-9)


def test_min_step_of_a_fall_is_negative():
    assert min_step_pct([10e6, 11e6, 10.45e6]) == pytest.approx(-5.0, abs=1e-9)
    assert min_step_pct([10.45e6, 11e6, 10e6]) == pytest.approx((10 / 11 - 1) * 100, abs=1e-9)


@pytest.mark.parametrize("corners", [[10e6], [], [10e6, 0.0], [-5e6, 10e6]])
def test_min_step_rejects_bad_tables(corners):
    with pytest.raises(MeasureError):
        min_step_pct(corners)


def geometric(first, last, count):
    return list(first * (last / first) ** (np.arange(count) / (count - 1)))


@pytest.mark.parametrize("order", [1, -1])
def test_coverage_gap_straddling_the_low_edge(order):
    corners = ([4.75e6] + geometric(7.1e6, 15.5e6, 15))[::order]
    assert coverage_gap_pct(corners) == pytest.approx((7.1 - 6.0) / 7.1 * 100, rel=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_coverage_gap_between_two_codes_inside(order):
    corners = ([5.5e6] + geometric(8.0e6, 15.5e6, 15))[::order]
    assert coverage_gap_pct(corners) == pytest.approx((8.0 - 5.5) / (8.0 + 5.5) * 100, rel=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_coverage_gap_at_the_high_edge(order):
    corners = (geometric(5.5e6, 12.0e6, 15) + [13.0e6])[::order]
    assert coverage_gap_pct(corners) == pytest.approx((15.0 - 13.0) / 13.0 * 100, rel=1e-12)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize(
    "corners, expected",
    [
        ([5.9, 6.5, 8.0, 8.8, 9.7, 10.7, 13.0, 14.3, 15.2], (8.0 - 6.5) / (8.0 + 6.5) * 100),
        ([5.9, 6.5, 7.8, 8.6, 9.6, 10.7, 13.3, 14.5, 15.2], (13.3 - 10.7) / (13.3 + 10.7) * 100),
    ],
)
def test_coverage_gap_takes_the_larger_of_two_gaps(corners, expected, order):
    assert coverage_gap_pct([corner * 1e6 for corner in corners][::order]) == pytest.approx(expected, rel=1e-12)


def test_coverage_gap_matches_a_dense_search():
    rng = np.random.default_rng(7)
    grid = np.linspace(6e6, 15e6, 200001)
    for _ in range(20):
        corners = rng.uniform(3e6, 18e6, 6)
        dense = np.max(np.min(np.abs(grid[:, None] - corners) / corners, axis=1)) * 100
        exact = coverage_gap_pct(corners)
        assert exact >= dense - 1e-9
        assert exact == pytest.approx(dense, abs=1e-3)


def test_coverage_gap_rejects_bad_tables():
    with pytest.raises(MeasureError):
        coverage_gap_pct([])
    with pytest.raises(MeasureError):
        coverage_gap_pct([6e6, 0.0])


# Tones

def test_tone_amplitude_over_whole_periods():
    time = jittered_time(5.5e-6, 11001)
    v = 0.05 + sine(time, 1e6, 0.3, 0.4) + sine(time, 3e6, 0.1) + 1.0 * (time < 0.4e-6)
    assert tone_amplitude(time, v, 1e6, 0.3e-6, 5.5e-6) == pytest.approx(0.3, rel=1e-4)
    assert tone_amplitude(time, v, 3e6, 0.3e-6, 5.5e-6) == pytest.approx(0.1, rel=1e-4)


@pytest.mark.parametrize("start, stop", [(1e-6, 1.5e-6), (-1e-6, 3e-6), (1e-6, 6e-6), (3e-6, 2e-6)])
def test_tone_amplitude_bad_window_fails(start, stop):
    time = np.linspace(0, 5.5e-6, 5501)
    with pytest.raises(MeasureError):
        tone_amplitude(time, sine(time, 1e6, 0.3), 1e6, start, stop)


def distortion_record(amplitude=0.25):
    time = jittered_time(10e-6, 10001)
    v = 1.65 + sine(time, 1e6, amplitude, 0.2)
    v += sine(time, 2e6, 0.0025, 0.3) + sine(time, 3e6, 0.00125, 1.1) + sine(time, 9e6, 0.0005, 2.0)
    v += sine(time, 10e6, 0.01)
    v += sine(time, 2e6, 0.05) * (time < 3e-6)
    return time, v


def test_thd_of_known_harmonics():
    time, v = distortion_record()
    expected = 10 * math.log10((0.0025**2 + 0.00125**2 + 0.0005**2) / 0.25**2)
    assert thd_dbc(time, v, 1e6, 0.25) == pytest.approx(expected, abs=0.01)


def test_thd_counts_up_to_the_given_harmonic():
    time, v = distortion_record()
    expected = 10 * math.log10((0.0025**2 + 0.00125**2 + 0.0005**2 + 0.01**2) / 0.25**2)
    assert thd_dbc(time, v, 1e6, 0.25, harmonics=10) == pytest.approx(expected, abs=0.01)


def test_thd_fundamental_within_tolerance_passes():
    time, v = distortion_record(amplitude=0.22)
    expected = 10 * math.log10((0.0025**2 + 0.00125**2 + 0.0005**2) / 0.22**2)
    assert thd_dbc(time, v, 1e6, 0.25) == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("amplitude", [0.0, 0.125, 0.19, 0.31])
def test_thd_wrong_fundamental_fails(amplitude):
    time, v = distortion_record(amplitude)
    with pytest.raises(MeasureError, match="fundamental amplitude"):
        thd_dbc(time, v, 1e6, 0.25)


def test_thd_flat_output_fails():
    time = np.linspace(0, 10e-6, 10001)
    with pytest.raises(MeasureError):
        thd_dbc(time, np.full_like(time, 1.65), 1e6, 0.25)


def test_thd_short_record_fails():
    time = np.linspace(0, 3e-6, 3001)
    with pytest.raises(MeasureError, match="shorter"):
        thd_dbc(time, sine(time, 1e6, 0.25), 1e6, 0.25)


def two_tone_record(passed, stopped):
    time = jittered_time(4e-6, 40001)
    v = 1.65 + sine(time, 1e6, passed, 0.7) + sine(time, 100e6, stopped, 0.1)
    v += 0.3 * np.exp(-time / 0.2e-6)
    return time, v


def test_rejection_of_known_tones():
    time, v = two_tone_record(0.098, 0.001)
    reject = rejection_db(time, v, 1e6, 100e6, 0.1, time[-1] - 2e-6, time[-1])
    assert reject == pytest.approx(20 * math.log10(98), abs=0.01)


def test_rejection_keeps_its_sign():
    time, v = two_tone_record(0.1, 0.01)
    assert rejection_db(time, v, 1e6, 100e6, 0.1, 2e-6, 4e-6) == pytest.approx(20.0, abs=0.01)
    assert rejection_db(time, v, 100e6, 1e6, 0.01, 2e-6, 4e-6) == pytest.approx(-20.0, abs=0.01)


@pytest.mark.parametrize("passed", [0.0, 0.05, 0.01])
def test_rejection_small_pass_tone_fails(passed):
    time, v = two_tone_record(passed, 0.001)
    with pytest.raises(MeasureError, match="pass tone"):
        rejection_db(time, v, 1e6, 100e6, 0.1, 2e-6, 4e-6)


def test_rejection_window_outside_data_fails():
    time, v = two_tone_record(0.1, 0.001)
    with pytest.raises(MeasureError, match="outside"):
        rejection_db(time, v, 1e6, 100e6, 0.1, 3e-6, 5e-6)


# Noise

def test_noise_of_white_density():
    freq = np.logspace(3.05, 7.55, 37)
    result = integrated_noise_uvrms(freq, np.full_like(freq, 10e-9))
    assert result == pytest.approx(math.sqrt(1e-16 * (10e6 - 10e3)) * 1e6, rel=1e-9)


def test_noise_of_flicker_density():
    freq = np.logspace(3.05, 7.55, 37)
    result = integrated_noise_uvrms(freq, np.sqrt(1e-12 / freq))
    assert result == pytest.approx(math.sqrt(1e-12 * math.log(1000)) * 1e6, rel=1e-9)


def test_noise_of_falling_power_law():
    freq = np.logspace(3.05, 7.55, 37)
    result = integrated_noise_uvrms(freq, 1e-3 / freq, 1e5, 1e6)
    assert result == pytest.approx(math.sqrt(1e-6 * (1 / 1e5 - 1 / 1e6)) * 1e6, rel=1e-9)


def test_noise_of_white_plus_flicker():
    freq = np.logspace(2, 8, 601)
    density = np.sqrt(64e-18 + 1e-12 / freq)
    expected = math.sqrt(64e-18 * (10e6 - 10e3) + 1e-12 * math.log(1000)) * 1e6
    assert integrated_noise_uvrms(freq, density) == pytest.approx(expected, rel=1e-3)


def test_noise_of_zero_density():
    freq = np.logspace(3, 8, 51)
    assert integrated_noise_uvrms(freq, np.zeros_like(freq)) == 0.0


@pytest.mark.parametrize("first, last", [(2e4, 1e8), (1e3, 5e6)])
def test_noise_data_not_covering_the_band_fails(first, last):
    freq = np.logspace(math.log10(first), math.log10(last), 50)
    with pytest.raises(MeasureError, match="do not cover"):
        integrated_noise_uvrms(freq, np.full_like(freq, 10e-9))


def test_noise_negative_density_fails():
    freq = np.logspace(3, 8, 51)
    density = np.full_like(freq, 10e-9)
    density[20] = -1e-9
    with pytest.raises(MeasureError, match="negative"):
        integrated_noise_uvrms(freq, density)


# Settling

ZETA = 0.5
OVERSHOOT = math.exp(-math.pi * ZETA / math.sqrt(1 - ZETA**2)) * 100


def step_time():
    return np.linspace(0, 4e-6, 8001)


def test_overshoot_of_second_order_step():
    time = step_time()
    v = 1.2 + 0.1 * second_order_step(time, 1e-6, ZETA, 5e6)
    assert step_overshoot_pct(time, v, 1e-6, 0.1) == pytest.approx(OVERSHOOT, abs=0.01)


def test_overshoot_of_falling_step():
    time = step_time()
    v = 1.3 - 0.1 * second_order_step(time, 1e-6, ZETA, 5e6)
    assert step_overshoot_pct(time, v, 1e-6, -0.1) == pytest.approx(OVERSHOOT, abs=0.01)


def test_overshoot_of_first_order_step_is_zero():
    time = step_time()
    v = 1.2 + 0.1 * first_order_step(time, 1e-6, 50e-9)
    overshoot = step_overshoot_pct(time, v, 1e-6, 0.1)
    assert overshoot >= 0.0
    assert overshoot == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("early, late", [(3e-3, 5e-3), (5e-3, 3e-3)])
def test_overshoot_takes_the_larger_excursion(early, late):
    time = step_time()
    v = 1.2 + 0.1 * first_order_step(time, 1e-6, 50e-9) + bump(time, 1.5e-6, early) + bump(time, 2.5e-6, late)
    assert step_overshoot_pct(time, v, 1e-6, 0.1) == pytest.approx(5.0, abs=0.01)


def test_overshoot_ignores_a_glitch_before_the_step():
    time = step_time()
    v = 1.2 + 0.1 * first_order_step(time, 1e-6, 50e-9) + bump(time, 0.3e-6, 0.2)
    assert step_overshoot_pct(time, v, 1e-6, 0.1) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize(
    "size, expected",
    [(0.0, 0.1), (0.05, 0.1), (0.1, -0.1), (0.11, 0.1)],
)
def test_overshoot_wrong_step_fails(size, expected):
    time = step_time()
    v = 1.2 + size * second_order_step(time, 1e-6, ZETA, 5e6)
    with pytest.raises(MeasureError, match="step is"):
        step_overshoot_pct(time, v, 1e-6, expected)


def test_overshoot_of_ringing_output_fails():
    time = step_time()
    v = 1.2 + 0.1 * first_order_step(time, 1e-6, 50e-9) + sine(time, 5e6, 0.003) * (time > 1e-6)
    with pytest.raises(MeasureError, match="still moves"):
        step_overshoot_pct(time, v, 1e-6, 0.1)


def test_overshoot_with_step_outside_record_fails():
    time = step_time()
    with pytest.raises(MeasureError):
        step_overshoot_pct(time, 1.2 + 0 * time, 5e-6, 0.1)


def offset_record(offset, drift=0.0):
    time = np.linspace(0, 2e-6, 2001)
    reference = 1.65 + sine(time, 100e3, 0.01)
    out = reference + offset + 0.05 * np.exp(-time / 100e-9) + drift * (time - 1.8e-6) / 0.2e-6 * (time > 1.8e-6)
    return time, out, reference


@pytest.mark.parametrize("offset", [3e-3, -7e-3])
def test_offset_settled(offset):
    time, out, reference = offset_record(offset)
    assert settled_offset_mv(time, out, reference, 200e-9) == pytest.approx(offset * 1e3, abs=1e-6)


def test_offset_small_drift_passes_as_the_mean():
    time, out, reference = offset_record(3e-3, drift=0.3e-3)
    assert settled_offset_mv(time, out, reference, 200e-9) == pytest.approx(3.15, abs=1e-3)


def test_offset_drift_fails():
    time, out, reference = offset_record(3e-3, drift=1e-3)
    with pytest.raises(MeasureError, match="drifts"):
        settled_offset_mv(time, out, reference, 200e-9)


def test_offset_window_longer_than_record_fails():
    time, out, reference = offset_record(3e-3)
    with pytest.raises(MeasureError):
        settled_offset_mv(time, out, reference, 3e-6)


# Command line benches

SWEEP_CORNERS = geometric(5.5e6, 16e6, 16)


def write_sweep(folder, corners=SWEEP_CORNERS):
    freq = np.logspace(4, 9, 501)
    for code, f0 in enumerate(corners):
        write_wrdata(folder / f"sweep_code{code:02d}.txt", {"frequency": freq, "vdb(out)": butterworth_db(freq, f0)})


def test_cli_sweep(tmp_path):
    write_sweep(tmp_path)
    run = run_cli("sweep", tmp_path)
    assert run.returncode == 0, run.stderr
    found = figures(run.stdout)

    names = [name for name, _ in found]
    assert names[:16] == [f"f3db_code{code}_mhz" for code in range(16)]
    assert names[16:48] == ["gain_100k_db", "peaking_db"] * 16
    assert names[48:] == ["min_step_pct", "cover_gap_pct"]

    for code, f0 in enumerate(SWEEP_CORNERS):
        assert dict(found)[f"f3db_code{code}_mhz"] == pytest.approx(f0 / 1e6, rel=5e-3)
        assert dict(found)[f"f3db_code{code}_mhz"] == pytest.approx(BUTTERWORTH_3DB * f0 / 1e6, rel=2e-4)
    assert all(abs(value) < 1e-5 for name, value in found if name == "gain_100k_db")
    assert all(value == 0.0 for name, value in found if name == "peaking_db")

    ratio = (16 / 5.5) ** (1 / 15)
    assert dict(found)["min_step_pct"] == pytest.approx((ratio - 1) * 100, abs=0.05)
    assert dict(found)["cover_gap_pct"] == pytest.approx((ratio - 1) / (ratio + 1) * 100, abs=0.05)


def test_cli_sweep_code_without_corner(tmp_path):
    write_sweep(tmp_path)
    freq = np.logspace(4, 9, 501)
    write_wrdata(tmp_path / "sweep_code07.txt", {"frequency": freq, "vdb(out)": np.zeros_like(freq)})
    run = run_cli("sweep", tmp_path)
    assert run.returncode == 1
    names = [name for name, _ in figures(run.stdout)]
    assert "f3db_code7_mhz" not in names
    assert "f3db_code6_mhz" in names
    assert "min_step_pct" not in names
    assert "cover_gap_pct" not in names
    assert "code7" in run.stderr


def test_cli_sweep_missing_code_fails(tmp_path):
    write_sweep(tmp_path)
    (tmp_path / "sweep_code15.txt").unlink()
    run = run_cli("sweep", tmp_path)
    assert run.returncode == 1
    assert run.stdout == ""
    assert "sweep_code15.txt" in run.stderr


def test_cli_noise(tmp_path):
    freq = np.logspace(2, 8, 601)
    write_wrdata(tmp_path / "noise.txt", {"frequency": freq, "inoise_spectrum": np.sqrt(64e-18 + 1e-12 / freq)})
    run = run_cli("noise", tmp_path)
    assert run.returncode == 0, run.stderr
    expected = math.sqrt(64e-18 * (10e6 - 10e3) + 1e-12 * math.log(1000)) * 1e6
    assert single(run.stdout, "in_uvrms") == pytest.approx(expected, rel=1e-3)


def test_cli_distortion(tmp_path):
    time = np.linspace(0, 10e-6, 10001)
    v = 1.65 + sine(time, 1e6, 0.25) + sine(time, 2e6, 0.005) + sine(time, 3e6, 0.002)
    write_wrdata(tmp_path / "distortion.txt", {"time": time, "v(out)": v})
    run = run_cli("distortion", tmp_path)
    assert run.returncode == 0, run.stderr
    expected = 10 * math.log10((0.005**2 + 0.002**2) / 0.25**2)
    assert single(run.stdout, "thd_dbc") == pytest.approx(expected, abs=0.01)
    assert single(run.stdout, "fundamental_v") == pytest.approx(0.25, rel=1e-4)


def test_cli_distortion_flat_output_fails(tmp_path):
    time = np.linspace(0, 10e-6, 10001)
    write_wrdata(tmp_path / "distortion.txt", {"time": time, "v(out)": np.full_like(time, 1.65)})
    run = run_cli("distortion", tmp_path)
    assert run.returncode == 1
    assert run.stdout == ""
    assert "fundamental amplitude" in run.stderr


def test_cli_two_tone(tmp_path):
    time, v = two_tone_record(0.097, 0.002)
    write_wrdata(tmp_path / "two_tone.txt", {"time": time, "v(out)": v})
    run = run_cli("two_tone", tmp_path)
    assert run.returncode == 0, run.stderr
    assert single(run.stdout, "reject_db") == pytest.approx(20 * math.log10(0.097 / 0.002), abs=0.01)


def test_cli_step(tmp_path):
    time = step_time()
    write_wrdata(tmp_path / "step.txt", {"time": time, "v(out)": 1.2 + 0.1 * second_order_step(time, 1e-6, ZETA, 5e6)})
    run = run_cli("step", tmp_path)
    assert run.returncode == 0, run.stderr
    assert single(run.stdout, "overshoot_pct") == pytest.approx(OVERSHOOT, abs=0.01)
    assert single(run.stdout, "step_mv") == pytest.approx(100.0, abs=0.01)


def test_cli_half_step_fails(tmp_path):
    time = step_time()
    write_wrdata(tmp_path / "step.txt", {"time": time, "v(out)": 1.2 + 0.05 * second_order_step(time, 1e-6, ZETA, 5e6)})
    run = run_cli("step", tmp_path)
    assert run.returncode == 1
    assert run.stdout == ""
    assert "step is 50" in run.stderr


def test_cli_offset_from_signoff_dir(tmp_path):
    time, out, reference = offset_record(-4e-3)
    _, positive, negative = offset_record(9e-3)
    write_wrdata(tmp_path / "offset.txt", {"time": time, "v(out)": out, "v(in)": reference,
                                           "v(bpp)": positive, "v(bpn)": negative})
    run = run_cli("offset", signoff_dir=tmp_path)
    assert run.returncode == 0, run.stderr
    assert single(run.stdout, "offset_mv") == pytest.approx(-4.0, abs=1e-3)
    assert single(run.stdout, "bp_offset_mv") == pytest.approx(9.0, abs=1e-3)


def test_cli_offset_without_bandpass_columns_fails(tmp_path):
    time, out, reference = offset_record(-4e-3)
    write_wrdata(tmp_path / "offset.txt", {"time": time, "v(out)": out, "v(in)": reference})
    run = run_cli("offset", tmp_path)
    assert run.returncode == 1
    assert run.stdout == ""
    assert "v(bpp)" in run.stderr


BANDPASS_CORNERS = {0: 2.2e6, 8: 16e6, 15: 23e6}


def write_bandpass(folder, corners=BANDPASS_CORNERS):
    freq = np.logspace(4, 10, 241)
    for code, f0 in corners.items():
        write_wrdata(folder / f"bandpass_code{code:02d}.txt",
                     {"frequency": freq, "vdb(out)": butterworth_db(freq, f0),
                      "bandpass_db": bandpass_db(freq, 0.9 * f0, 0.75, -5.5 - code / 10)})
        write_wrdata(folder / f"y2_code{code:02d}.txt",
                     {"frequency": freq, "y2_ohm": np.full_like(freq, 900.0), "y2_deg": pole_deg(freq, 40 * f0)})


def test_cli_bandpass(tmp_path):
    write_bandpass(tmp_path)
    run = run_cli("bandpass", tmp_path)
    assert run.returncode == 0, run.stderr
    found = figures(run.stdout)
    assert [name for name, _ in found[:5]] == ["f3db_code0_mhz", "peak_code0_mhz", "peak_gain_db", "peak_ratio",
                                               "y2_pole_ratio"]
    corners = [BUTTERWORTH_3DB * f0 for f0 in BANDPASS_CORNERS.values()]
    ratios = [value for name, value in found if name == "peak_ratio"]
    gains = [value for name, value in found if name == "peak_gain_db"]
    poles = [value for name, value in found if name == "y2_pole_ratio"]
    for corner, f0, ratio, pole in zip(corners, BANDPASS_CORNERS.values(), ratios, poles):
        assert ratio == pytest.approx(0.9 * f0 / corner, rel=0.01)
        assert pole == pytest.approx(40 * f0 / corner, rel=0.01)
    assert gains == pytest.approx([-5.5, -6.3, -7.0], abs=0.02)


def test_cli_bandpass_missing_y2_fails(tmp_path):
    write_bandpass(tmp_path)
    (tmp_path / "y2_code08.txt").unlink()
    run = run_cli("bandpass", tmp_path)
    assert run.returncode == 1
    assert "y2_code08.txt" in run.stderr


def test_cli_bandpass_without_peak_fails(tmp_path):
    write_bandpass(tmp_path)
    freq = np.logspace(4, 10, 241)
    write_wrdata(tmp_path / "bandpass_code15.txt",
                 {"frequency": freq, "vdb(out)": butterworth_db(freq, 23e6), "bandpass_db": -np.log10(freq)})
    run = run_cli("bandpass", tmp_path)
    assert run.returncode == 1
    assert "peak at code 15" in run.stderr
    assert len([name for name, _ in figures(run.stdout) if name == "peak_ratio"]) == 2


def test_cli_without_folder_fails():
    run = run_cli("offset")
    assert run.returncode != 0
    assert run.stdout == ""
    assert "SIGNOFF_DIR" in run.stderr


def test_cli_unknown_bench_fails(tmp_path):
    run = run_cli("power", tmp_path)
    assert run.returncode != 0
    assert run.stdout == ""


@pytest.mark.parametrize("bench, file", [("bandpass", "bandpass_code00.txt"), ("noise", "noise.txt"),
                                         ("distortion", "distortion.txt"),
                                         ("two_tone", "two_tone.txt"), ("step", "step.txt"),
                                         ("offset", "offset.txt")])
def test_cli_missing_file_fails(tmp_path, bench, file):
    run = run_cli(bench, tmp_path)
    assert run.returncode == 1
    assert run.stdout == ""
    assert file in run.stderr


@pytest.mark.parametrize("case", ["empty.txt", "garbled.txt", "truncated.txt", "no_header.txt", "nan.txt"])
def test_cli_bad_file_fails(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "noise.txt")
    run = run_cli("noise", tmp_path)
    assert run.returncode == 1
    assert run.stdout == ""
    assert "noise.txt" in run.stderr


def test_cli_missing_column_fails(tmp_path):
    shutil.copy(CASES / "ac_code.txt", tmp_path / "noise.txt")
    run = run_cli("noise", tmp_path)
    assert run.returncode == 1
    assert run.stdout == ""
    assert "inoise_spectrum" in run.stderr


def test_cli_missing_folder_fails(tmp_path):
    run = run_cli("step", tmp_path / "absent")
    assert run.returncode == 1
    assert run.stdout == ""


# Tuning mode: ramps, their harmonic combination and the target table

def sel_record(edges, high_first=True, supply=3.3, step=0.1e-9, stop=None):
    """SEL as a square wave with 0.5 ns edges at the given times."""
    stop = stop or edges[-1] + 50e-9
    time = np.arange(0.0, stop, step)
    level = np.full(time.shape, 1.0 if high_first else 0.0)
    for t in edges:
        after = time >= t - 0.25e-9
        ramp = np.clip((time - (t - 0.25e-9)) / 0.5e-9, 0.0, 1.0)
        flipped = 1.0 - level[np.argmax(after)] if after.any() else 0.0
        level = np.where(after, (1.0 - flipped) + (2 * flipped - 1.0) * ramp, level)
    return time, supply * level, np.full(time.shape, supply)


def test_crossings_of_a_square_wave():
    time, sel, supply = sel_record([100e-9, 230e-9, 350e-9])
    found = crossings(time, sel, 1.65)
    assert [rising for _, rising in found] == [False, True, False]
    assert [t for t, _ in found] == pytest.approx([100e-9, 230e-9, 350e-9], abs=1e-12)


def test_ramp_times_after_a_falling_turn():
    # The partial ramp ends at 250 ns with SEL falling, so the next ramp runs up
    edges = [250e-9, 380e-9, 500e-9, 630e-9, 750e-9]
    time, sel, supply = sel_record(edges)
    up, down = ramp_times(time, sel, supply, 200e-9, 2)
    assert up == pytest.approx([130e-9, 130e-9], abs=1e-12)
    assert down == pytest.approx([120e-9, 120e-9], abs=1e-12)


def test_ramp_times_after_a_rising_turn():
    edges = [240e-9, 360e-9, 490e-9, 610e-9, 740e-9]
    time, sel, supply = sel_record(edges, high_first=False)
    up, down = ramp_times(time, sel, supply, 200e-9, 2)
    assert down == pytest.approx([120e-9, 120e-9], abs=1e-12)
    assert up == pytest.approx([130e-9, 130e-9], abs=1e-12)


def test_ramp_times_ignore_turns_before_the_start():
    edges = [150e-9, 250e-9, 380e-9, 500e-9, 630e-9, 750e-9]
    time, sel, supply = sel_record(edges, high_first=False)
    up, down = ramp_times(time, sel, supply, 200e-9, 2)
    assert up == pytest.approx([130e-9, 130e-9], abs=1e-12)


def test_ramp_times_need_every_turn():
    time, sel, supply = sel_record([250e-9, 380e-9, 500e-9, 630e-9])
    with pytest.raises(MeasureError, match="4 turns"):
        ramp_times(time, sel, supply, 200e-9, 2)


def test_ramp_times_of_a_ramp_that_never_turns():
    time = np.linspace(0.0, 2e-6, 2001)
    with pytest.raises(MeasureError, match="0 turns"):
        ramp_times(time, np.full(time.shape, 3.3), np.full(time.shape, 3.3), 200e-9, 2)


@pytest.mark.parametrize("asymmetry", [0.0, 0.1, -0.3, 0.6])
def test_harmonic_time_does_not_depend_on_the_offset(asymmetry):
    # T_up = 2 A / (1 + d) and T_dn = 2 A / (1 - d) for a ramp offset d = V_d / dV
    a = 60e-9
    up, down = [2 * a / (1 + asymmetry)] * 2, [2 * a / (1 - asymmetry)] * 2
    assert harmonic_time(up, down) == pytest.approx(a, rel=1e-12)


def test_harmonic_time_of_unequal_ramps():
    assert harmonic_time([130e-9, 130e-9], [120e-9, 120e-9]) == pytest.approx(130 * 120 / 250 * 1e-9, rel=1e-12)


def test_read_targets_of_the_committed_table():
    targets = read_targets(ROOT / "rtl" / "tuner_targets.svh")
    assert sorted(targets) == list(range(16))
    assert all(0.5 < value < 1.5 for value in targets.values())


def test_read_targets_missing_a_code():
    with pytest.raises(MeasureError, match="need 0 to 15"):
        read_targets(CASES / "tuning" / "targets_missing_code.svh")


def test_read_targets_of_no_file(tmp_path):
    with pytest.raises(MeasureError, match="no target table"):
        read_targets(tmp_path / "tuner_targets.svh")


def write_tuning_case(folder, code, f3, edges):
    freq = np.logspace(5, 8.5, 141)
    with open(folder / f"tuning_ac_code{code}.txt", "w") as out:
        out.write(" frequency vdb(out)\n")
        for f, g in zip(freq, butterworth_db(freq, f3)):
            out.write(f" {f:.12e} {g:.12e}\n")
    time, sel, supply = sel_record(edges, step=0.25e-9, stop=edges[-1] + 20e-9)
    with open(folder / f"tuning_ramps_code{code}.txt", "w") as out:
        out.write(" time v(sel) v(vddl)\n")
        for row in zip(time, sel, supply):
            out.write(" " + " ".join(f"{x:.12e}" for x in row) + "\n")


def bench_turns(*after_start):
    """Turns of the ramp at the given times after the tuning bench's start."""
    return [BENCHES["tuning"]["start"] + t for t in after_start]


def test_tuning_figures_of_a_synthetic_run(tmp_path):
    write_tuning_case(tmp_path, 8, 16e6, bench_turns(50e-9, 180e-9, 300e-9, 430e-9, 550e-9))
    run = tuning_figures(tmp_path, BENCHES["tuning"])
    assert run["code"] == 8
    assert run["f3"] == pytest.approx(16e6, rel=5e-3)
    assert run["fth"] == pytest.approx(16e6 * 130 * 120 / 250 * 1e-9, rel=5e-3)


def test_tuning_figures_need_one_run(tmp_path):
    write_tuning_case(tmp_path, 8, 16e6, bench_turns(50e-9, 180e-9, 300e-9, 430e-9, 550e-9))
    write_tuning_case(tmp_path, 9, 17e6, bench_turns(50e-9, 180e-9, 300e-9, 430e-9, 550e-9))
    with pytest.raises(MeasureError, match="2 files match"):
        tuning_figures(tmp_path, BENCHES["tuning"])
