"""Known answers of texvell.model: the ideal loop, a conveyor pole, flat noise, a cubic curve, and block runs."""

import math

import numpy as np
import pytest

from texvell import measure, model
from texvell.model import Conveyor, Loop, ModelError, Rational

R_Y = 3.4e3
R_Z = 0.9e3
C1 = 4.6e-12
C2 = 1.8e-12


def ideal_loop(beta=None, r_source=50.0):
    conveyor = Conveyor.ideal(R_Y, R_Z, beta=beta)
    return Loop(first=conveyor, second=conveyor, c1=C1, c2=C2, c_load=0.0, r_source=r_source)


def ideal_f0_q():
    ra = R_Y + 50.0
    rb = R_Z + R_Y
    return 1 / (2 * math.pi * math.sqrt(C1 * C2 * ra * rb)), math.sqrt(C2 * rb / (C1 * ra))


# The loop

def test_ideal_loop_has_the_ideal_f0_and_q():
    f0, q = ideal_f0_q()
    loop = ideal_loop()

    # At f0 the second-order low-pass is -90 degrees and its gain is Q
    h = loop.response([f0])[0]
    assert math.degrees(np.angle(h)) == pytest.approx(-90.0, abs=1e-6)
    assert abs(h) == pytest.approx(q, rel=1e-9)
    assert abs(loop.response([1e3])[0]) == pytest.approx(1.0, rel=1e-6)


def test_ideal_loop_gain_grows_as_q_grows():
    # A larger C2 raises Q, so the gain at f0 must follow
    f0, q = ideal_f0_q()
    loop = ideal_loop()
    loop.c2 = 4 * C2
    assert abs(loop.response([f0 / 2])[0]) == pytest.approx(2 * q, rel=1e-9)


def closed_form(freq, pole_hz):
    """H = 1 / (1 + (s C1 Ra / beta) (1 + s C2 Rb / beta)), beta = 1 / (1 + s / p)."""
    s = 2j * np.pi * freq
    inverse_beta = 1 + s / (2 * np.pi * pole_hz)
    ra, rb = R_Y + 50.0, R_Z + R_Y
    return 1 / (1 + s * C1 * ra * inverse_beta * (1 + s * C2 * rb * inverse_beta))


def test_pole_in_beta_raises_peaking_and_corner_as_the_equations_give():
    f0, _ = ideal_f0_q()
    freq = np.logspace(5, 9, 4001)
    ideal = ideal_loop()
    lagging = ideal_loop(beta=Rational.from_poles(1.0, [10 * f0]))

    corner_ideal, peaking_ideal = model.corner_and_peaking(ideal, freq)
    corner_pole, peaking_pole = model.corner_and_peaking(lagging, freq)

    expected_db = 20 * np.log10(np.abs(closed_form(freq, 10 * f0)))
    expected_corner = measure.corner_frequency(freq, expected_db)
    expected_peaking = measure.peaking_db(freq, expected_db)

    assert corner_pole == pytest.approx(expected_corner, rel=1e-6)
    assert peaking_pole == pytest.approx(expected_peaking, abs=1e-6)

    # A model that keeps only beta's DC value loses the pole
    assert model.corner_and_peaking(model.scalar(lagging), freq)[0] == pytest.approx(corner_ideal, rel=1e-9)

    # The pole acts as extra Q: both must rise, by a visible amount
    assert corner_pole / f0 - corner_ideal / f0 > 0.03
    assert peaking_pole - peaking_ideal > 0.05


def test_output_pole_and_inductance_follow_the_ideal_equations():
    # H = alpha2 / ((s^2 C1 C2 Ra Rb + s C1 Ra + 1) (1 + s R_Z2 C_OUT + s^2 L_Z C_OUT)),
    # where both conveyors carry L_Z, so Rb = R_Z1 + s L_Z + R_Y2
    loop = ideal_loop()
    loop.first.l_z = 400e-9
    loop.c_load = 2e-12
    freq = np.array([1e5, 5e6, 20e6, 80e6])
    s = 2j * np.pi * freq
    ra, rb = R_Y + 50.0, R_Z + s * 400e-9 + R_Y
    expected = 1 / ((s**2 * C1 * C2 * ra * rb + s * C1 * ra + 1) * (1 + s * R_Z * 2e-12 + s**2 * 400e-9 * 2e-12))
    assert loop.response(freq) == pytest.approx(expected, rel=1e-9)


def test_x_node_capacitances_add_to_the_integrating_capacitors():
    baseline = ideal_loop().response([5e6, 20e6])
    loop = ideal_loop()
    loop.first.c_x = 0.2e-12
    loop.first.c_yref = 0.1e-12
    loop.c1 = C1 - 0.2e-12
    loop.c2 = C2 - 0.2e-12 - 2 * 0.1e-12
    assert loop.response([5e6, 20e6]) == pytest.approx(baseline, rel=1e-9)


def test_x_to_z_capacitance_carries_nothing_where_z_follows_x():
    # With R_Z near zero and alpha at 1, Z sits at X's voltage, so C_XZ carries no current
    def follower_loop(c_xz):
        conveyor = Conveyor.ideal(R_Y, 1e-6)
        conveyor.c_xz = c_xz
        return Loop(first=conveyor, second=conveyor, c1=C1, c2=C2, c_load=0.0)

    assert follower_loop(0.5e-12).response([5e6, 20e6]) == pytest.approx(follower_loop(0.0).response([5e6, 20e6]),
                                                                           rel=1e-6)


@pytest.mark.parametrize("gamma, r_x", [(0.98, math.inf), (1.0, 100e3), (0.98, 100e3)])
def test_dc_gain_follows_gamma_and_r_x(gamma, r_x):
    # X2: (Vz1 - g V2) / R_Y = V2 / R_X, Z1: Vz1 = V1 - R_Z (Vz1 - g V2) / R_Y,
    # X1: (Vin - g V2) / (R_Y + R_S) = V1 / R_X, and OUT = V2
    loop = ideal_loop()
    loop.first.gamma = gamma
    loop.first.r_x = r_x
    a = gamma + R_Y / r_x
    v1 = a + R_Z / r_x
    expected = 1 / (gamma + (R_Y + 50.0) * v1 / r_x)
    assert abs(loop.response([1.0])[0]) == pytest.approx(expected, rel=1e-6)


def test_rational_from_poles_and_back():
    rational = Rational.from_poles(1.03, [150e6, 400e6])
    assert sorted(rational.poles_hz().real) == pytest.approx([150e6, 400e6], rel=1e-9)
    assert abs(rational(150e6)) == pytest.approx(1.03 / abs((1 + 1j) * (1 + 1j * 150 / 400)), rel=1e-9)


def test_rational_fit_recovers_a_complex_pair():
    freq = np.logspace(4, 9, 101)
    s = 2j * np.pi * freq
    w = 2 * np.pi * 280e6
    true = 1.03 / (1 + s / (0.55 * w) + (s / w) ** 2)
    fitted = Rational.fit(freq, true, poles=2)
    assert fitted.gain == pytest.approx(1.03, rel=1e-6)
    assert np.max(np.abs(fitted(freq) / true - 1)) < 1e-6


def test_rational_fit_fails_on_a_response_it_cannot_follow():
    freq = np.logspace(4, 9, 101)
    s = 2j * np.pi * freq
    notch = (1 + (s / (2 * np.pi * 50e6)) ** 2) / (1 + s / (2 * np.pi * 20e6)) ** 2
    with pytest.raises(ModelError):
        Rational.fit(freq, notch, poles=1)


# Noise

def test_flat_density_integrates_to_density_times_root_bandwidth():
    # With noiseless conveyors the source resistance is the only source, and it is flat
    loop = ideal_loop()
    freq = np.logspace(4, 7, 61)
    quiet = np.zeros(freq.size)
    loop.first.noise = {"freq": freq, "e_cf": quiet, "e_vf": quiet, "i_yref": quiet}
    density = math.sqrt(4 * model.BOLTZMANN * (27 + 273.15) * 50.0)
    expected = density * math.sqrt(10e6 - 10e3) * 1e6
    assert model.integrated_noise_uvrms(loop) == pytest.approx(expected, rel=1e-6)


def test_noise_of_the_current_follower_reaches_the_input_unchanged_in_the_passband():
    # e_cf sits in series with R_Y1, so well below the corner it adds to the input.
    # Both conveyors share one noise record, as in the bench.
    loop = ideal_loop(r_source=1e-6)
    freq = np.logspace(4, 7, 61)
    quiet = np.zeros(freq.size)
    loop.first.noise = {"freq": freq, "e_cf": np.full(freq.size, 10e-9), "e_vf": quiet, "i_yref": quiet}
    _, total, shares = model.input_noise(loop, np.array([1e4]))
    assert math.sqrt(shares["current follower 1"][0]) == pytest.approx(10e-9, rel=1e-3)

    # The second follower's input current is held at zero by the lossy integrator, so its noise drops out
    assert math.sqrt(shares["current follower 2"][0]) < 1e-3 * 10e-9
    assert total[0] == pytest.approx(10e-9, rel=1e-3)


def test_output_follower_noise_reaches_the_input_and_the_first_does_not():
    # Below the corner OUT follows the second voltage follower's input-referred noise,
    # while the first follower's and the YREF currents are taken up by the loop
    loop = ideal_loop(r_source=1e-6)
    freq = np.logspace(4, 7, 61)
    quiet = np.zeros(freq.size)
    loop.first.noise = {"freq": freq, "e_cf": quiet, "e_vf": np.full(freq.size, 10e-9),
                        "i_yref": np.full(freq.size, 1e-12)}
    _, total, shares = model.input_noise(loop, np.array([1e4]))
    assert math.sqrt(shares["voltage follower 2"][0]) == pytest.approx(10e-9, rel=1e-3)
    assert math.sqrt(shares["voltage follower 1"][0]) < 1e-3 * 10e-9
    assert math.sqrt(shares["YREF 1"][0] + shares["YREF 2"][0]) < 1e-3 * 10e-9
    assert total[0] == pytest.approx(10e-9, rel=1e-3)


# Distortion

@pytest.mark.parametrize("a3", [0.2, -0.2])
@pytest.mark.parametrize("amplitude", [0.1, 0.5])
def test_cubic_curve_has_the_closed_form_thd(a3, amplitude):
    # x + a3 x^3 on A cos wt: fundamental A + 3 a3 A^3 / 4, third harmonic a3 A^3 / 4
    expected = 20 * math.log10(abs(a3 * amplitude**2 / 4) / abs(1 + 3 * a3 * amplitude**2 / 4))
    assert model.thd_dbc_of_curve((0.0, 1.0, 0.0, a3), amplitude) == pytest.approx(expected, abs=1e-9)


def test_square_curve_has_only_a_second_harmonic():
    phasors = model.harmonics((0.0, 1.0, 0.3), 0.2, phase=0.7)
    assert abs(phasors[1]) == pytest.approx(0.2, rel=1e-12)
    assert abs(phasors[2]) == pytest.approx(0.3 * 0.2**2 / 2, rel=1e-12)
    assert np.angle(phasors[2]) == pytest.approx(1.4, abs=1e-9)
    assert np.max(np.abs(phasors[3:])) < 1e-12


def test_output_follower_cubic_sets_the_filter_thd_in_the_passband():
    # Well below the corner V2 follows the source, so OUT's third harmonic is
    # a3 A^3 / 4 of the output follower's curve, first order in a3
    loop = ideal_loop(r_source=1e-6)
    linear = model.Curve((0.0, 1 / R_Y), 0.5)
    loop.first.follower_input = linear
    loop.first.follower_output = linear
    loop.first.voltage_follower = model.Curve((0.0, 1.0, 0.0, 0.1), 0.5)
    expected = 20 * math.log10(0.1 * 0.25**2 / 4)
    # Both conveyors carry the cubic, and the loop holds off the first one's share
    assert model.thd_dbc(loop, 0.25, 1e3) == pytest.approx(expected, abs=0.01)


def test_linear_curve_has_no_thd():
    with pytest.raises(ModelError):
        model.thd_dbc_of_curve((0.0, 1.0), 0.25)


# Block runs

def write_table(path, names, columns):
    rows = [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


def write_runs(folder, beta_poles=(300e6,), gamma=0.98, r_x=1.1e6, c_x=125e-15, c_xz=170e-15, l_z=400e-9):
    """Block runs of a conveyor with known parameters, in the bench's file format."""
    freq = np.logspace(4, 9, 101)
    s = 2j * np.pi * freq
    beta = Rational.from_poles(1.03, beta_poles)(freq)
    alpha = 0.993 / (1 + s / (2 * np.pi * 600e6))
    z_out = R_Z + s * l_z
    zero = np.zeros(freq.size, dtype=complex)
    drives = {
        "vy": (1 / R_Y + s * 30e-15, zero, -beta / R_Y, zero),
        "vr": (-gamma / R_Y + zero, s * 110e-15, beta * gamma / R_Y, zero),
        "vx": (zero, zero, 1 / r_x + s * (c_x + c_xz), -alpha / z_out),
        "vz": (zero, zero, -s * c_xz, 1 / z_out),
        "iin1": (zero, zero, 0.01 + zero, zero),
        "iin2": (zero, zero, 0.001 + zero, zero),
    }
    for drive, currents in drives.items():
        names, columns = ["frequency"], [freq]
        for port, current in zip(("y", "yref", "x", "z"), currents):
            names += [f"re_{port}", f"im_{port}"]
            columns += [current.real, current.imag]
        write_table(folder / f"ports_{drive}.txt", names, columns)

    noise_freq = np.logspace(4, 7, 61)
    for port, density in (("x", 6e-12), ("yref", 2e-12), ("z", 6e-12), ("ib1", 1.5e-12), ("ib2", 6e-12)):
        write_table(folder / f"noise_{port}.txt", ["frequency", "density"],
                    [noise_freq, np.full(noise_freq.size, density)])

    u = np.linspace(-0.2, 0.2, 201)
    write_table(folder / "transfer_cf.txt", ["u", "i_y", "i_x"],
                [u, (u - 0.002) / R_Y - 1e-3 * (u - 0.002) ** 3, 1.03 * (u - 0.002) / R_Y])
    v = np.linspace(-0.5, 0.5, 201)
    write_table(folder / "transfer_vf.txt", ["u", "v_z"], [v, 0.993 * v + 0.01 * v**2])
    return folder


def test_block_runs_give_back_the_parameters_they_were_made_from(tmp_path):
    conveyor = model.conveyor_from_runs(write_runs(tmp_path))
    assert conveyor.r_y == pytest.approx(R_Y, rel=1e-9)
    assert conveyor.gamma == pytest.approx(0.98, rel=1e-9)
    assert conveyor.beta.gain == pytest.approx(1.03, rel=1e-6)
    assert conveyor.beta.poles_hz().real.min() == pytest.approx(300e6, rel=1e-3)
    assert conveyor.r_x == pytest.approx(1.1e6, rel=1e-6)
    assert conveyor.c_x == pytest.approx(125e-15, rel=1e-6)
    assert conveyor.c_xz == pytest.approx(170e-15, rel=1e-6)
    assert conveyor.r_z == pytest.approx(R_Z, rel=1e-6)
    assert conveyor.l_z == pytest.approx(400e-9, rel=1e-6)
    assert conveyor.alpha.gain == pytest.approx(0.993, rel=1e-6)
    assert conveyor.noise["e_cf"][0] == pytest.approx(6e-12 * R_Y / 1.03, rel=1e-3)
    assert conveyor.noise["e_vf"][0] == pytest.approx(6e-12 * R_Z / 0.993, rel=1e-3)
    assert conveyor.follower_input.coefficients[3] == pytest.approx(-1e-3, rel=1e-6)


def test_missing_block_run_fails(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "noise_yref.txt").unlink()
    with pytest.raises(ModelError, match="noise_yref"):
        model.conveyor_from_runs(tmp_path)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(ModelError, match="no such file"):
        model.conveyor_from_runs(tmp_path)


@pytest.mark.parametrize("damage", ["garble", "truncate", "nan", "drop_column"])
def test_garbled_block_run_fails(tmp_path, damage):
    write_runs(tmp_path)
    path = tmp_path / "ports_vx.txt"
    lines = path.read_text().splitlines()
    if damage == "garble":
        lines[5] = lines[5].replace("e", "x", 1)
    elif damage == "truncate":
        lines[40] = " ".join(lines[40].split()[:3])
    elif damage == "nan":
        lines[7] = " ".join(["nan"] + lines[7].split()[1:])
    else:
        lines = [" ".join(line.split()[:-1]) for line in lines]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ModelError):
        model.conveyor_from_runs(tmp_path)


def test_block_runs_on_different_grids_fail(tmp_path):
    write_runs(tmp_path)
    path = tmp_path / "ports_vz.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(ModelError, match="frequency|span"):
        model.conveyor_from_runs(tmp_path)


def test_follower_curve_with_two_zero_crossings_fails(tmp_path):
    write_runs(tmp_path)
    u = np.linspace(-0.2, 0.2, 201)
    write_table(tmp_path / "transfer_cf.txt", ["u", "i_y", "i_x"], [u, u**2 - 0.01, u])
    with pytest.raises(ModelError, match="crosses zero"):
        model.conveyor_from_runs(tmp_path)


def test_loop_from_runs_predicts_a_corner_near_the_ideal_one(tmp_path):
    conveyor = model.conveyor_from_runs(write_runs(tmp_path))
    capacitors = {"XC1": ("x1", C1), "XC2": ("x2", C2), "XW1": ("in", 15e-15), "XW2": ("x1", 25e-15),
                  "XW3": ("z1", 15e-15), "XW4": ("x2", 40e-15), "XW5": ("out", 15e-15)}
    loop = model.loop_of(conveyor, capacitors, 27.0)
    assert loop.c1 == C1 and loop.capacitance["x1"] == pytest.approx(25e-15)
    corner, peaking = model.corner_and_peaking(loop)
    f0, _ = ideal_f0_q()
    assert 0.8 < corner / f0 < 1.5
    assert peaking < 3.0
    assert model.thd_dbc(loop, 0.25, 1e6) < -20


def test_measured_load_of_a_plain_capacitance_adds_it():
    freq = np.logspace(4, 9, 51)
    plain = Loop(first=Conveyor.ideal(R_Y, R_Z), second=Conveyor.ideal(R_Y, R_Z), c1=C1, c2=C2 + 100e-15, c_load=0.0)
    loaded = Loop(first=Conveyor.ideal(R_Y, R_Z), second=Conveyor.ideal(R_Y, R_Z), c1=C1, c2=C2, c_load=0.0,
                  loads={"x2": model.measured_load(freq, 2j * np.pi * freq * 100e-15)})
    for f in (3e5, 7e6, 2e8):
        assert loaded.solve(f, 1.0)[model.X2] == pytest.approx(plain.solve(f, 1.0)[model.X2], rel=1e-9)


def test_measured_load_keeps_its_conductance():
    freq = np.logspace(4, 9, 51)
    load = model.measured_load(freq, 2.5e-6 + 2j * np.pi * freq * 150e-15)
    assert model.load_admittance(load, 1.23e6) == pytest.approx(2.5e-6 + 2j * np.pi * 1.23e6 * 150e-15)


def test_conductance_on_x2_lowers_q():
    freq = np.logspace(4, 9, 51)
    plain = Loop(first=Conveyor.ideal(R_Y, R_Z), second=Conveyor.ideal(R_Y, R_Z), c1=C1, c2=C2, c_load=0.0)
    lossy = Loop(first=Conveyor.ideal(R_Y, R_Z), second=Conveyor.ideal(R_Y, R_Z), c1=C1, c2=C2, c_load=0.0,
                 loads={"x2": model.measured_load(freq, np.full(freq.size, 20e-6, dtype=complex))})
    f0, q = ideal_f0_q()
    assert abs(lossy.solve(f0, 1.0)[model.OUT]) < 0.95 * abs(plain.solve(f0, 1.0)[model.OUT])
