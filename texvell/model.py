"""Texvell's model of errors and noise: the conveyor matrix, the two-integrator loop, and what they predict.

Each conveyor follows

    i_Y = (v_Y - gamma v_YREF) / R_Y            current follower input, plus s C_Y v_Y at Y
    i_X = beta(s) i_Y                           sourced into X, which also sees R_X, C_X and C_XZ to Z
    v_Z = alpha(s) v_X - (R_Z + s L_Z) i_Z      voltage follower, Thevenin form

and YREF loads its net with C_YREF. We take every parameter from block runs of
one conveyor at the same corner and code, and write the loop's node equations
from them (see Loop.matrix).
"""

import argparse
import json
import math
import sys
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path

import numpy as np

from texvell import measure

BOLTZMANN = 1.380649e-23

# Where the port capacitances are read, well below every conveyor pole
CAPACITANCE_HZ = 1e6

# Pole fits use the block runs up to this many times the loop's ideal omega0,
# and never past FIT_MAX_HZ, where two poles no longer follow the conveyor
FIT_SPAN = 20
FIT_MAX_HZ = 300e6

# A pole fit whose largest error over its span passes this fails
FIT_TOLERANCE = 0.05

# A transfer curve's fit may miss by this share of its swing
CURVE_TOLERANCE = 0.01

# Harmonics below this share of the tone are taken as rounding
ROUNDOFF = 1e-12

# Loop nodes
IN, X1, Z1, X2, OUT = range(5)
NODES = ("in", "x1", "z1", "x2", "out")


class ModelError(Exception):
    """A block run is missing or garbled, or a fit or prediction cannot be made."""


# Rational transfer functions

@dataclass
class Rational:
    """gain (1 + b1 s + b2 s^2 ...) / (1 + a1 s + a2 s^2 ...)."""

    gain: float
    numerator: tuple = ()
    denominator: tuple = ()

    def __call__(self, freq):
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        top = 1 + sum(b * s ** (k + 1) for k, b in enumerate(self.numerator))
        bottom = 1 + sum(a * s ** (k + 1) for k, a in enumerate(self.denominator))
        return self.gain * top / bottom

    @classmethod
    def from_poles(cls, gain, poles_hz):
        """A gain over real or conjugate poles, each given as a positive frequency in Hz."""
        polynomial = np.poly1d([1.0])
        for pole in poles_hz:
            polynomial = polynomial * np.poly1d([1 / (2 * np.pi * pole), 1.0])
        coefficients = polynomial.coeffs[::-1]
        if np.any(np.abs(np.imag(coefficients)) > 1e-9 * np.max(np.abs(coefficients))):
            raise ModelError("poles must be real or come in conjugate pairs")
        return cls(float(gain), (), tuple(float(c) for c in np.real(coefficients[1:])))

    def poles_hz(self):
        """Pole frequencies in Hz, as -p / 2 pi, so a stable real pole is positive."""
        if not self.denominator:
            return np.array([])
        roots = np.roots(list(self.denominator[::-1]) + [1.0])
        return -roots / (2 * np.pi)

    @classmethod
    def fit(cls, freq, values, poles, zeros=0, f_max=FIT_MAX_HZ, tolerance=FIT_TOLERANCE):
        """Least-squares fit of a response sampled from its low-frequency end.

        We solve Levy's linearised problem and reweight it by the last
        denominator a few times (Sanathanan and Koerner), so the error is
        relative to the response at every frequency.
        """
        freq = np.asarray(freq, dtype=float)
        values = np.asarray(values, dtype=complex)
        if freq.ndim != 1 or freq.shape != values.shape or freq.size < 2 * (poles + zeros) + 2:
            raise ModelError("too few points to fit")
        if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
            raise ModelError("response holds NaN or inf")
        inside = freq <= f_max
        if np.count_nonzero(inside) < 2 * (poles + zeros) + 2:
            raise ModelError(f"too few points below {f_max:g} Hz")
        s = 2j * np.pi * freq[inside]
        response = values[inside]
        gain = float(response[0].real)
        if gain == 0:
            raise ModelError("response is zero at its lowest frequency")

        columns = [response * s ** k for k in range(1, poles + 1)] + [-gain * s ** k for k in range(1, zeros + 1)]
        matrix = np.stack(columns, axis=1)
        target = gain - response
        weight = 1 / np.abs(response)
        for _ in range(6):
            weighted = matrix * weight[:, None]
            solution = np.linalg.lstsq(np.vstack([weighted.real, weighted.imag]),
                                       np.concatenate([(target * weight).real, (target * weight).imag]),
                                       rcond=None)[0]
            bottom = 1 + sum(solution[k - 1] * s ** k for k in range(1, poles + 1))
            weight = 1 / np.abs(response * bottom)

        result = cls(gain, tuple(solution[poles:]), tuple(solution[:poles]))
        error = float(np.max(np.abs(result(freq[inside]) / response - 1)))
        if not error <= tolerance:
            raise ModelError(f"fit with {poles} poles and {zeros} zeros misses by {error:.1%}")
        if np.any(np.real(result.poles_hz()) <= 0):
            raise ModelError("fit has a pole in the right half plane")
        result.fit_error = error
        return result


# Static transfer curves and their harmonics

def harmonics(coefficients, amplitude, phase=0.0, count=9):
    """Phasors of harmonics 0 to count of a power series driven by amplitude cos(wt + phase).

    coefficients are c0, c1, c2 ... of c0 + c1 x + c2 x^2 ... A series of
    order n has no harmonic above n, so a sampled period of 4 (n + count)
    points gives each one exactly.
    """
    coefficients = np.asarray(coefficients, dtype=float)
    if coefficients.ndim != 1 or coefficients.size < 2:
        raise ModelError("a transfer curve needs at least a linear term")
    points = 4 * (coefficients.size + count)
    theta = 2 * np.pi * np.arange(points) / points
    samples = np.polynomial.polynomial.polyval(amplitude * np.cos(theta + phase), coefficients)
    spectrum = np.fft.rfft(samples) / points
    phasors = 2 * spectrum[:count + 1]
    phasors[0] = spectrum[0].real
    return phasors


def thd_dbc_of_curve(coefficients, amplitude, count=9):
    """THD of a static curve driven by a pure tone, in dBc."""
    phasors = harmonics(coefficients, amplitude, 0.0, count)
    power = float(np.sum(np.abs(phasors[2:]) ** 2))
    if power <= (ROUNDOFF * abs(phasors[1])) ** 2:
        raise ModelError("the curve makes no harmonics")
    return 10 * math.log10(power / abs(phasors[1]) ** 2)


@dataclass
class Curve:
    """A polynomial fit of a DC transfer curve about the loop's operating point."""

    coefficients: tuple
    span: float

    @classmethod
    def fit(cls, x, y, order=5, centre=0.0, span=None):
        x = np.asarray(x, dtype=float) - centre
        y = np.asarray(y, dtype=float)
        span = float(np.min(np.abs([x[0], x[-1]]))) if span is None else span
        inside = np.abs(x) <= span
        if np.count_nonzero(inside) < 2 * order:
            raise ModelError("too few points on the transfer curve")
        coefficients = np.polynomial.polynomial.polyfit(x[inside], y[inside], order)
        residual = np.max(np.abs(np.polynomial.polynomial.polyval(x[inside], coefficients) - y[inside]))
        if residual > CURVE_TOLERANCE * np.ptp(y[inside]):
            raise ModelError(f"order-{order} fit of a transfer curve misses by {residual:.3g}")
        return cls(tuple(float(c) for c in coefficients), span)

    def nonlinear(self):
        """The curve less its constant and linear terms, which the small-signal model holds."""
        return (0.0, 0.0) + self.coefficients[2:]


# One conveyor

@dataclass
class Conveyor:
    r_y: float
    gamma: float
    beta: Rational
    r_x: float
    c_y: float
    c_yref: float
    c_x: float
    c_xz: float
    alpha: Rational
    r_z: float
    l_z: float
    noise: dict = field(default_factory=dict)
    follower_input: Curve = None
    follower_output: Curve = None
    voltage_follower: Curve = None

    def z_out(self, freq):
        return self.r_z + 2j * np.pi * freq * self.l_z

    @classmethod
    def ideal(cls, r_y, r_z, beta=None, alpha=None):
        """Unity transfers, no parasitics: the conveyor of the ideal equations."""
        return cls(r_y=r_y, gamma=1.0, beta=beta or Rational(1.0), r_x=math.inf, c_y=0.0, c_yref=0.0,
                   c_x=0.0, c_xz=0.0, alpha=alpha or Rational(1.0), r_z=r_z, l_z=0.0)


# The loop

@dataclass
class Loop:
    """Two conveyors, C1 and C2 at X1 and X2, the source and the load.

    capacitance holds every other capacitance to ground at each net, wires included.
    loads holds, at each net it names, an admittance measured over frequency,
    as (frequencies, conductances, capacitances): the filter's top adds one on
    X1 and X2 that is no plain capacitance.
    """

    first: Conveyor
    second: Conveyor
    c1: float
    c2: float
    capacitance: dict = field(default_factory=dict)
    loads: dict = field(default_factory=dict)
    c_load: float = 2e-12
    r_source: float = 50.0
    temp: float = 27.0

    def ports(self):
        """Each conveyor with its Y, YREF, X and Z nets."""
        return ((self.first, (IN, X2, X1, Z1)), (self.second, (Z1, X2, X2, OUT)))

    def matrix(self, f):
        """Node admittance matrix at f, currents leaving each node."""
        s = 2j * np.pi * f
        m = np.zeros((5, 5), dtype=complex)

        # Source, capacitors and load
        m[IN, IN] += 1 / self.r_source
        m[X1, X1] += s * self.c1
        m[X2, X2] += s * self.c2
        m[OUT, OUT] += s * self.c_load
        for index, name in enumerate(NODES):
            m[index, index] += s * self.capacitance.get(name, 0.0)
            if name in self.loads:
                m[index, index] += load_admittance(self.loads[name], f)

        for conveyor, (y, yref, x, z) in self.ports():
            g_y = 1 / conveyor.r_y
            beta = conveyor.beta(f)
            alpha = conveyor.alpha(f)
            y_z = 1 / conveyor.z_out(f)

            # i_Y = (v_Y - gamma v_YREF) / R_Y, with C_Y at Y and C_YREF at YREF
            m[y, y] += g_y + s * conveyor.c_y
            m[y, yref] -= conveyor.gamma * g_y
            m[yref, yref] += s * conveyor.c_yref

            # X sources beta i_Y into R_X, C_X and C_XZ
            m[x, y] -= beta * g_y
            m[x, yref] += beta * conveyor.gamma * g_y
            m[x, x] += 1 / conveyor.r_x + s * (conveyor.c_x + conveyor.c_xz)
            m[x, z] -= s * conveyor.c_xz

            # Z is alpha v_X behind R_Z + s L_Z. Both come from Z's own port
            # runs, so C_XZ's share at Z is already inside them.
            m[z, z] += y_z
            m[z, x] -= alpha * y_z
        return m

    def solve(self, f, source=0.0, injected=None):
        """Node voltages for a source voltage and currents injected into the nodes."""
        currents = np.zeros(5, dtype=complex) if injected is None else np.asarray(injected, dtype=complex)
        currents = currents.copy()
        currents[IN] += source / self.r_source
        return np.linalg.solve(self.matrix(f), currents)

    def response(self, freq):
        """OUT over the source voltage."""
        return np.array([self.solve(f, 1.0)[OUT] for f in np.atleast_1d(freq)])


# Predictions

def magnitude_db(loop, freq):
    return 20 * np.log10(np.abs(loop.response(freq)))


def corner_and_peaking(loop, freq=None):
    """The -3 dB corner in Hz and the peaking in dB, measured as the sweep bench measures them."""
    freq = np.logspace(4, 9, 1001) if freq is None else freq
    gain = magnitude_db(loop, freq)
    try:
        return measure.corner_frequency(freq, gain), measure.peaking_db(freq, gain)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None


def noise_sources(loop):
    """Each conveyor's noise as the loop sees it: a name and a function of f giving injected currents.

    The current follower's density is a voltage in series with R_Y, so its
    currents at Y and X keep their correlation; the voltage follower's is in
    series with alpha's input; YREF's is a current into its net.
    """
    sources = []
    for number, (conveyor, (y, yref, x, z)) in enumerate(loop.ports(), 1):
        noise = conveyor.noise

        def follower(f, conveyor=conveyor, y=y, x=x):
            currents = np.zeros(5, dtype=complex)
            currents[y] -= 1 / conveyor.r_y
            currents[x] += conveyor.beta(f) / conveyor.r_y
            return currents

        def voltage_follower(f, conveyor=conveyor, z=z):
            currents = np.zeros(5, dtype=complex)
            currents[z] += conveyor.alpha(f) / conveyor.z_out(f)
            return currents

        def reference(f, yref=yref):
            currents = np.zeros(5, dtype=complex)
            currents[yref] = 1.0
            return currents

        sources.append((f"current follower {number}", noise["e_cf"], follower))
        sources.append((f"voltage follower {number}", noise["e_vf"], voltage_follower))
        sources.append((f"YREF {number}", noise["i_yref"], reference))
    return sources


def input_noise(loop, freq=None):
    """Input-referred noise density in V/sqrt(Hz) at each frequency, and each source's share of it."""
    noise = loop.first.noise
    freq = np.asarray(noise["freq"] if freq is None else freq, dtype=float)
    gain = np.abs(loop.response(freq))
    shares = {"source resistance": np.full(freq.size, 4 * BOLTZMANN * (loop.temp + 273.15) * loop.r_source)}
    for name, density, currents in noise_sources(loop):
        density = np.interp(np.log10(freq), np.log10(noise["freq"]), density)
        transfer = np.array([abs(loop.solve(f, 0.0, currents(f))[OUT]) for f in freq])
        shares[name] = (density * transfer / gain) ** 2
    total = np.sqrt(sum(shares.values()))
    return freq, total, shares


SHORT_NAMES = {"source resistance": "source", "current follower 1": "cf1", "voltage follower 1": "vf1",
               "YREF 1": "yref1", "current follower 2": "cf2", "voltage follower 2": "vf2", "YREF 2": "yref2"}


def noise_budget(loop, f_low=10e3, f_high=10e6):
    """Integrated input-referred noise in uVrms, and each source's share of its power by short name."""
    freq, density, shares = input_noise(loop)
    total = _band_uvrms(freq, density, f_low, f_high)
    return total, {SHORT_NAMES[name]: (_band_uvrms(freq, np.sqrt(share), f_low, f_high) / total) ** 2
                   for name, share in shares.items()}


def _band_uvrms(freq, density, f_low, f_high):
    try:
        return measure.integrated_noise_uvrms(freq, density, f_low, f_high)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None


def integrated_noise_uvrms(loop, f_low=10e3, f_high=10e6):
    return noise_budget(loop, f_low, f_high)[0]


def thd_dbc(loop, amplitude, f, count=9):
    """THD at OUT for a source tone of the given peak amplitude, from the transfer curves.

    Each curve's nonlinear part, driven by the tone that the linear loop puts
    on it, injects its harmonics into the loop, which carries them to OUT. We
    take these first-order products alone, so the figure holds while the
    harmonics are well below the tone.
    """
    nodes = loop.solve(f, amplitude)
    output = np.zeros(count + 1, dtype=complex)
    for conveyor, (y, yref, x, z) in loop.ports():
        for curve, label in ((conveyor.follower_input, "current follower"),
                             (conveyor.voltage_follower, "voltage follower")):
            if curve is None:
                raise ModelError(f"no {label} transfer curve")
        drive = nodes[y] - conveyor.gamma * nodes[yref]
        follower = abs(drive)
        if follower > conveyor.follower_input.span:
            raise ModelError(f"current follower swing {follower * 1e3:.0f} mV is beyond its fitted curve")
        into_y = harmonics(conveyor.follower_input.nonlinear(), follower, np.angle(drive), count)
        into_x = harmonics(conveyor.follower_output.nonlinear(), follower, np.angle(drive), count)
        swing = abs(nodes[x])
        if swing > conveyor.voltage_follower.span:
            raise ModelError(f"voltage follower swing {swing * 1e3:.0f} mV is beyond its fitted curve")
        at_z = harmonics(conveyor.voltage_follower.nonlinear(), swing, np.angle(nodes[x]), count)
        for order in range(2, count + 1):
            harmonic = order * f
            currents = np.zeros(5, dtype=complex)
            currents[y] -= into_y[order]
            currents[x] += into_x[order]
            currents[z] += at_z[order] / conveyor.z_out(harmonic)
            output[order] += loop.solve(harmonic, 0.0, currents)[OUT]
    power = float(np.sum(np.abs(output[2:]) ** 2))
    if power <= (ROUNDOFF * abs(nodes[OUT])) ** 2:
        raise ModelError("the loop makes no harmonics")
    return 10 * math.log10(power / abs(nodes[OUT]) ** 2)


# Parameters from block runs

def _complex_columns(path):
    """A wrdata file of re_ and im_ columns as frequency and a dict of complex arrays."""
    table = measure.read_table(path)
    names = [name for name in table if name.startswith("re_")]
    if not names:
        raise ModelError(f"{path}: no re_ columns")
    columns = {}
    for name in names:
        partner = "im_" + name[3:]
        if partner not in table:
            raise ModelError(f"{path}: {name} has no {partner}")
        columns[name[3:]] = table[name] + 1j * table[partner]
    return table["frequency"], columns


def _at(freq, values, f):
    return np.interp(np.log10(f), np.log10(freq), values.real) + 1j * np.interp(np.log10(f), np.log10(freq), values.imag)


def ideal_f0(r_y, r_z, c1, c2, r_source=50.0):
    """omega0 / 2 pi of the ideal equations, 1 / sqrt(C1 C2 Ra Rb)."""
    return 1 / (2 * np.pi * math.sqrt(c1 * c2 * (r_y + r_source) * (r_z + r_y)))


def conveyor_from_runs(folder, response_only=False, c1=None, c2=None):
    """The conveyor's parameters from the block runs of one code in folder.

    With C1 and C2 the pole fits span FIT_SPAN times the loop's ideal omega0
    (at most FIT_MAX_HZ), since a low code's conveyor is slower; without
    them, up to FIT_MAX_HZ.
    With response_only, the noise and transfer-curve runs are not read.
    """
    folder = Path(folder)
    try:
        return _conveyor_from_runs(folder, response_only, c1, c2)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None
    except KeyError as error:
        raise ModelError(f"{folder}: block run lacks column {error}") from None


def _conveyor_from_runs(folder, response_only, c1, c2):
    drives = {}
    freq = None
    for port in ("VY", "VR", "VX", "VZ", "IIN1", "IIN2"):
        # ngspice writes the names that it was given in lower case
        f, columns = _complex_columns(folder / f"ports_{port.lower()}.txt")
        if freq is not None and not np.array_equal(f, freq):
            raise ModelError(f"{folder}: block runs differ in frequency")
        freq = f
        drives[port] = columns
    omega = 2 * np.pi * CAPACITANCE_HZ

    def low(values):
        return float(values[0].real)

    def capacitance(values):
        return float(_at(freq, values, CAPACITANCE_HZ).imag / omega)

    r_y = 1 / low(drives["VY"]["y"])
    z_out = 1 / drives["VZ"]["z"]
    r_z = low(z_out)
    if min(r_y, r_z) <= 0:
        raise ModelError(f"{folder}: R_Y or R_Z is not positive")
    f_max = FIT_MAX_HZ if c1 is None else min(FIT_SPAN * ideal_f0(r_y, r_z, c1, c2), FIT_MAX_HZ)
    if freq[0] > CAPACITANCE_HZ / 10 or freq[-1] < f_max:
        raise ModelError(f"{folder}: block runs span {freq[0]:g} to {freq[-1]:g} Hz")

    gamma = -low(drives["VR"]["y"]) * r_y
    beta = Rational.fit(freq, -drives["VY"]["x"] * r_y, poles=2, f_max=f_max)
    r_x = 1 / low(drives["VX"]["x"])
    c_xz = -capacitance(drives["VZ"]["x"])
    c_x = capacitance(drives["VX"]["x"]) - c_xz
    c_y = capacitance(drives["VY"]["y"])
    c_yref = capacitance(drives["VR"]["yref"])
    l_z = float(_at(freq, z_out, CAPACITANCE_HZ).imag / omega)
    alpha = Rational.fit(freq, -drives["VX"]["z"] * z_out, poles=2, f_max=f_max)

    # A flipped sign or a swapped column shows up here rather than as a wrong corner
    for name, value in (("gamma", gamma), ("beta", beta.gain), ("alpha", alpha.gain)):
        if not 0.5 < value < 1.5:
            raise ModelError(f"{folder}: {name} at DC is {value:.4g}, not near 1")
    for name, value in (("R_X", r_x), ("C_Y", c_y), ("C_YREF", c_yref), ("C_X", c_x), ("C_XZ", c_xz), ("L_Z", l_z)):
        if value < 0:
            raise ModelError(f"{folder}: {name} is negative ({value:.4g})")

    conveyor = Conveyor(r_y=r_y, gamma=gamma, beta=beta, r_x=r_x, c_y=c_y, c_yref=c_yref, c_x=c_x,
                        c_xz=c_xz, alpha=alpha, r_z=r_z, l_z=l_z)
    if response_only:
        return conveyor

    # Noise densities, input-referred where the equations put them
    noise = {}
    for port in ("x", "yref", "z", "ib1", "ib2"):
        table = measure.read_table(folder / f"noise_{port}.txt", ("frequency", "density"))
        if "freq" in noise and not np.array_equal(table["frequency"], noise["freq"]):
            raise ModelError(f"{folder}: noise runs differ in frequency")
        if np.any(table["density"] < 0):
            raise ModelError(f"{folder}: negative noise density at {port}")
        noise["freq"] = table["frequency"]
        noise["i_" + port] = table["density"]
    f_noise = noise["freq"]
    noise["e_cf"] = noise["i_x"] * r_y / np.abs(beta(f_noise))
    noise["e_vf"] = noise["i_z"] * np.abs(conveyor.z_out(f_noise)) / np.abs(alpha(f_noise))

    # The bias currents' share of the X port's noise power
    bias_x = (np.abs(_at(freq, drives["IIN1"]["x"], f_noise)) * noise["i_ib1"]) ** 2 \
        + (np.abs(_at(freq, drives["IIN2"]["x"], f_noise)) * noise["i_ib2"]) ** 2
    noise["bias_share_x"] = bias_x / noise["i_x"] ** 2
    conveyor.noise = noise

    # Transfer curves about the point where the follower's input carries no current
    cf = measure.read_table(folder / "transfer_cf.txt", ("u", "i_y", "i_x"))
    crossings = np.flatnonzero(np.diff(np.sign(cf["i_y"])))
    if crossings.size != 1:
        raise ModelError(f"{folder}: the current follower's input current crosses zero {crossings.size} times")
    at = crossings[0]
    u0, u1, i0, i1 = cf["u"][at], cf["u"][at + 1], cf["i_y"][at], cf["i_y"][at + 1]
    centre = float(u0 - i0 * (u1 - u0) / (i1 - i0))
    span = 0.1
    inside = np.abs(cf["u"] - centre) <= span
    if np.any(np.diff(cf["i_y"][inside]) <= 0) or np.any(np.diff(cf["i_x"][inside]) <= 0):
        raise ModelError(f"{folder}: the current follower's currents do not rise with its input")
    conveyor.follower_input = Curve.fit(cf["u"], cf["i_y"], centre=centre, span=span)
    conveyor.follower_output = Curve.fit(cf["u"], cf["i_x"], centre=centre, span=span)
    vf = measure.read_table(folder / "transfer_vf.txt", ("u", "v_z"))
    if np.any(np.diff(vf["v_z"][np.abs(vf["u"]) <= 0.4]) <= 0):
        raise ModelError(f"{folder}: the voltage follower's output does not rise with its input")
    conveyor.voltage_follower = Curve.fit(vf["u"], vf["v_z"], span=0.4)
    return conveyor


def summary(conveyor):
    """Plain figures of one conveyor's parameters."""
    figures = {
        "r_y_kohm": conveyor.r_y / 1e3,
        "gamma": conveyor.gamma,
        "beta_low": conveyor.beta.gain,
        "r_x_mohm": conveyor.r_x / 1e6,
        "c_y_ff": conveyor.c_y * 1e15,
        "c_yref_ff": conveyor.c_yref * 1e15,
        "c_x_ff": conveyor.c_x * 1e15,
        "c_xz_ff": conveyor.c_xz * 1e15,
        "alpha_low": conveyor.alpha.gain,
        "r_z_kohm": conveyor.r_z / 1e3,
        "l_z_nh": conveyor.l_z * 1e9,
    }
    for name, rational in (("beta", conveyor.beta), ("alpha", conveyor.alpha)):
        poles = rational.poles_hz()
        figures[f"{name}_pole_mhz"] = float(np.min(np.abs(poles))) / 1e6
        figures[f"{name}_pole_q"] = _pair_q(poles)
        figures[f"{name}_fit_error_pct"] = getattr(rational, "fit_error", math.nan) * 100
    noise = conveyor.noise
    if noise:
        at = np.argmin(np.abs(noise["freq"] - 1e6))
        figures["e_cf_nv"] = noise["e_cf"][at] * 1e9
        figures["e_vf_nv"] = noise["e_vf"][at] * 1e9
        figures["i_yref_pa"] = noise["i_yref"][at] * 1e12
        figures["i_ib1_pa"] = noise["i_ib1"][at] * 1e12
        figures["i_ib2_pa"] = noise["i_ib2"][at] * 1e12
        figures["bias_share_x_pct"] = noise["bias_share_x"][at] * 100
    return figures


def _pair_q(poles):
    """Q of a complex pole pair, or of two real poles, as the quadratic they make."""
    if len(poles) != 2:
        return math.nan
    product = abs(poles[0] * poles[1])
    total = float(np.real(poles[0] + poles[1]))
    return math.sqrt(product) / total


def scalar(loop):
    """The same loop with beta and alpha cut to their DC values, as a model without poles would take them."""
    conveyors = [replace(conveyor, beta=Rational(conveyor.beta.gain), alpha=Rational(conveyor.alpha.gain))
                 for conveyor in (loop.first, loop.second)]
    return replace(loop, first=conveyors[0], second=conveyors[1])


def load_admittance(load, f):
    """A measured load's admittance at f, its conductance and capacitance interpolated in log f."""
    freq, conductance, capacitance = (np.asarray(column, dtype=float) for column in load)
    position = np.log(f)
    return (np.interp(position, np.log(freq), conductance)
            + 2j * np.pi * f * np.interp(position, np.log(freq), capacitance))


def measured_load(freq, admittance):
    """A load for Loop.loads from an admittance measured at each frequency."""
    freq = np.asarray(freq, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    return (freq.tolist(), admittance.real.tolist(), (admittance.imag / (2 * np.pi * freq)).tolist())


def loop_of(conveyor, capacitors, corner_temp, loads=None):
    """The loop of two copies of one conveyor, with the filter's capacitors at this corner.

    capacitors maps each capacitor of the filter's netlist to its net and value.
    XC1 and XC2 integrate, and the rest load their nets. loads maps a net to
    the frequencies and admittances of a measured load, as the top's load
    deck gives them.
    """
    try:
        c1, c2 = capacitors["XC1"][1], capacitors["XC2"][1]
    except KeyError as error:
        raise ModelError(f"no capacitor {error} in the filter's netlist") from None
    wires = {}
    for name, (net, value) in capacitors.items():
        if name not in ("XC1", "XC2"):
            wires[net] = wires.get(net, 0.0) + value
    measured = {net: measured_load(freq, admittance) for net, (freq, admittance) in (loads or {}).items()}
    return Loop(first=conveyor, second=conveyor, c1=c1, c2=c2, capacitance=wires, loads=measured,
                temp=corner_temp)


# The bench

def _code_label(code):
    return f"code{code:02d}"


def bench(codes, keep=False, response_only=False):
    """Run the block decks and the filter at each code, fit, predict and print; returns an exit status."""
    from texvell import blocks

    try:
        corner = blocks.Corner()
        capacitors = blocks.capacitors(corner)
        loads = blocks.top_loads(corner)
    except blocks.BlockError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    if not {"XC1", "XC2"} <= capacitors.keys():
        print("model: the filter's netlist has no XC1 or no XC2", file=sys.stderr)
        return 1
    c1, c2 = capacitors["XC1"][1], capacitors["XC2"][1]
    print(f"c1_pf = {c1 * 1e12:.6g}")
    print(f"c2_pf = {c2 * 1e12:.6g}")

    decks = ("small_signal", "filter") if response_only else ("small_signal", "noise", "transfer", "filter")
    status = 0
    for code in codes:
        label = "" if codes == [8] else f"_{_code_label(code)}"
        folder = corner.folder / _code_label(code)
        try:
            for deck in decks:
                blocks.run(blocks.write_deck(corner, blocks.DECKS / f"{deck}.spice", code, folder))
            conveyor = conveyor_from_runs(folder, response_only, c1, c2)
            loop = loop_of(conveyor, capacitors, corner.temp, loads)
            corner_hz, peaking = corner_and_peaking(loop)
            figures = {} if response_only else summary(conveyor)
            figures["model_corner_mhz"] = corner_hz / 1e6
            figures["model_peaking_db"] = peaking
            figures["scalar_corner_mhz"] = corner_and_peaking(scalar(loop))[0] / 1e6
            if not response_only:
                figures["model_noise_uvrms"], shares = noise_budget(loop)
                for name, share in shares.items():
                    figures[f"noise_share_{name}_pct"] = share * 100
            # THD is specified at mid code. At code 0, 1 MHz lies near the corner and
            # the first follower swings past its fitted curve.
            if not response_only and code == 8:
                figures["model_thd_dbc"] = thd_dbc(loop, 0.25, 1e6)
            table = measure.read_table(folder / "filter_ac.txt", ("frequency", "vdb(out)"))
            transistors = measure.corner_frequency(table["frequency"], table["vdb(out)"])
        except (blocks.BlockError, ModelError, measure.MeasureError) as error:
            print(f"model: code {code}: {error}", file=sys.stderr)
            status = 1
            continue

        figures["transistor_corner_mhz"] = transistors / 1e6
        figures["corner_error_pct"] = abs(corner_hz / transistors - 1) * 100
        for name, value in figures.items():
            unit = name.rsplit("_", 1)
            name = f"{unit[0]}{label}_{unit[1]}" if len(unit) == 2 and label else f"{name}{label}"
            print(f"{name} = {value:.6g}")
        if keep:
            save(loop, folder / "model.json")
    return status


# Saved parameters, for the datasheet's plots

def save(loop, path):
    data = asdict(loop)
    for conveyor in ("first", "second"):
        noise = data[conveyor]["noise"]
        data[conveyor]["noise"] = {name: np.asarray(value).tolist() for name, value in noise.items()}
    Path(path).write_text(json.dumps(data, default=_plain, indent=1))


def _plain(value):
    if isinstance(value, (np.floating, np.integer)):
        return value.item()
    if isinstance(value, np.ndarray):
        return value.tolist()
    if isinstance(value, float) and not math.isfinite(value):
        return str(value)
    raise TypeError(type(value))


def load(path):
    """A loop saved by the bench."""
    try:
        data = json.loads(Path(path).read_text())
        conveyors = []
        for key in ("first", "second"):
            item = data[key]
            for name in ("beta", "alpha"):
                item[name] = Rational(item[name]["gain"], tuple(item[name]["numerator"]),
                                      tuple(item[name]["denominator"]))
            for name in ("follower_input", "follower_output", "voltage_follower"):
                if item[name] is not None:
                    item[name] = Curve(tuple(item[name]["coefficients"]), item[name]["span"])
            item["noise"] = {name: np.asarray(value) for name, value in item["noise"].items()}
            conveyors.append(Conveyor(**item))
        data["first"], data["second"] = conveyors
        return Loop(**data)
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ModelError(f"{path}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m texvell.model",
                                     description="Fit Texvell's model to block runs and compare it with the filter.")
    parser.add_argument("command", choices=["bench"])
    parser.add_argument("--codes", type=int, nargs="+", default=[8])
    parser.add_argument("--keep", action="store_true", help="save each code's fitted loop as JSON in the run folder")
    parser.add_argument("--response-only", action="store_true", help="fit and compare the magnitude response alone")
    args = parser.parse_args(argv)
    if any(not 0 <= code <= 15 for code in args.codes):
        parser.error("codes run from 0 to 15")
    return bench(args.codes, args.keep, args.response_only)


if __name__ == "__main__":
    sys.exit(main())
