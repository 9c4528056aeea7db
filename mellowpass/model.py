# -----------------------------------------------------------------------------
# model.py
# Nodal model of the gm-C biquad
# -----------------------------------------------------------------------------
"""The biquad in differential mode, half circuit per side. Node voltages x are
differential (x1 on v1, x2 on v2 = the output), each side carries x / 2, and
Kirchhoff's current law at the positive side of every node reads

    A(s) x = b(s) x_in + 2 J

where J holds currents injected into that side. Every cell is a two-port per
side, with i(INP) = Y11 v(INP) + Y12 v(OUTP) and i(OUTP) = Y21 v(INP) + Y22 v(OUTP):

    Y11 = s cin    Y12 = s cf    Y21 = -2 gm + s cx    Y22 = go + s cout

so gm is the current out of OUTP (and into OUTN) per volt of differential
input. A cell whose input or output is crossed (INP on the negative side)
enters with a sign."""

import math
from dataclasses import dataclass, field, replace

import numpy as np
from scipy.optimize import brentq

from mellowpass import measure

BOLTZMANN = 1.380649e-23
CODES = 32
TARGET_HZ = 200e3
REFERENCE_HZ = 10e3
DROP_DB = 3.01

# ---- bandwidth modes -----------------------------------------------------------
# Every frequency of the filter's own scales with the mode, keyed by the BW50 pin.
MODE_SCALE = {0: 1.0, 1: 0.25}

# ---- wiring --------------------------------------------------------------------
# (input node, input sign, output node, output sign) of gm1 to gm4, as in the
# biquad: gm1 integrates the input onto v1, gm2 feeds v2 back to v1, gm3
# integrates v1 onto v2 and gm4 damps v1.
INPUT, V1, V2 = "in", 0, 1
WIRING = (
    (INPUT, +1, V1, +1),
    (V2,    -1, V1, +1),
    (V1,    +1, V2, +1),
    (V1,    -1, V1, +1),
)


class ModelError(ValueError):
    pass


def mode_scale(bw50):
    """Frequency scale of a bandwidth mode, 1 at 200 kHz (BW50 low) and 1/4 at 50 kHz."""
    if isinstance(bw50, bool) or bw50 not in MODE_SCALE:
        raise ModelError(f"bw50 is {bw50!r}, expected 0 or 1")
    return MODE_SCALE[bw50]


# ---- parameters ----------------------------------------------------------------

@dataclass(frozen=True)
class NoiseDensity:
    """Input-referred differential noise voltage density, S(f) = white * (1 + corner / f)."""
    white: float
    corner: float = 0.0

    def __call__(self, frequency):
        return self.white * (1.0 + self.corner / np.asarray(frequency, dtype=float))

    @classmethod
    def fit(cls, frequency, density):
        """Least squares in relative error on a simulated density (V^2/Hz)."""
        frequency = np.asarray(frequency, dtype=float)
        density = np.asarray(density, dtype=float)
        if frequency.size < 2 or frequency.shape != density.shape:
            raise ModelError("noise fit needs at least two points of frequency and density")
        if not np.all(np.isfinite(density)) or np.any(density <= 0):
            raise ModelError("noise density must be positive and finite")
        basis = np.column_stack([np.ones_like(frequency), 1.0 / frequency]) / density[:, None]
        (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(frequency), rcond=None)
        if not white > 0:
            raise ModelError(f"noise fit gives a white density of {white:.3g} V^2/Hz")
        return cls(white=float(white), corner=float(max(flicker, 0.0) / white))


@dataclass(frozen=True)
class Cell:
    gm: float                     # S, current out of OUTP per differential input volt
    go: float = 0.0               # S, output conductance per side
    cin: float = 0.0              # F, input capacitance per side
    cout: float = 0.0             # F, output capacitance per side
    cf: float = 0.0               # F, output to input transcapacitance
    cx: float = 0.0               # F, input to output transcapacitance
    g3: float = 0.0               # A/V^3, cubic term of the output current
    offset: float = 0.0           # V, input offset
    noise: NoiseDensity = None


@dataclass(frozen=True)
class Filter:
    cells: tuple                  # gm1 to gm4
    c1: np.ndarray                # F per side on v1, every code (MIMs, switches, wires)
    c2: np.ndarray                # F per side on v2, every code (MIMs, switches, wires, load)
    wiring: tuple = field(default=WIRING)
    bw50: int = 0                 # bandwidth mode the cells were simulated in

    def __post_init__(self):
        if len(self.cells) != 4 or len(self.wiring) != 4:
            raise ModelError(f"{len(self.cells)} cells given, the biquad has four")
        mode_scale(self.bw50)
        object.__setattr__(self, "bw50", int(self.bw50))
        for name in ("c1", "c2"):
            values = np.asarray(getattr(self, name), dtype=float)
            if values.shape != (CODES,):
                raise ModelError(f"{name} has {values.size} codes, expected {CODES}")
            if not np.all(np.isfinite(values)) or np.any(values <= 0):
                raise ModelError(f"{name} must be positive at every code")
            object.__setattr__(self, name, values)
        for number, cell in enumerate(self.cells, start=1):
            if not cell.gm > 0:
                raise ModelError(f"gm{number} is {cell.gm:.4g} S, expected positive")

    @property
    def target_hz(self):
        return TARGET_HZ * mode_scale(self.bw50)

    @property
    def reference_hz(self):
        return REFERENCE_HZ * mode_scale(self.bw50)


# ---- nodal equations -----------------------------------------------------------

def matrices(model, code, s):
    """A(s) and b(s) at one complex frequency and code."""
    a = np.zeros((2, 2), dtype=complex)
    b = np.zeros(2, dtype=complex)
    a[V1, V1] += s * model.c1[code]
    a[V2, V2] += s * model.c2[code]
    for cell, (source, sign_in, node, sign_out) in zip(model.cells, model.wiring):
        y11 = s * cell.cin
        y12 = s * cell.cf
        y21 = -2 * cell.gm + s * cell.cx
        y22 = cell.go + s * cell.cout
        a[node, node] += y22
        if source == INPUT:
            b[node] -= sign_out * sign_in * y21
            continue
        a[node, source] += sign_out * sign_in * y21
        a[source, source] += y11
        a[source, node] += sign_in * sign_out * y12
    return a, b


def nodes(model, code, frequency):
    """Differential node voltages per volt of differential input, shape (f, 2)."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    result = np.empty((frequency.size, 2), dtype=complex)
    for index, f in enumerate(frequency):
        a, b = matrices(model, code, 2j * math.pi * f)
        result[index] = np.linalg.solve(a, b)
    return result


def response(model, code, frequency):
    """H(f) from the differential input to the differential output."""
    return nodes(model, code, frequency)[:, V2]


def poles(model, code):
    """Natural frequencies (rad/s) from det A(s) = 0, a quadratic in s for
    the frequency-independent two-ports above."""
    samples = np.array([0.0, 1e6, -1e6])
    determinants = [np.linalg.det(matrices(model, code, s)[0]) for s in samples]
    coefficients = np.polyfit(samples, determinants, 2)
    return np.roots(coefficients)


def stable(model, code):
    return bool(np.all(poles(model, code).real < 0))


# ---- cutoff and trim -----------------------------------------------------------

def _gain_db(model, code, frequency):
    return 20 * np.log10(np.abs(response(model, code, frequency)))


def cutoff(model, code):
    """Frequency where the gain falls 3.01 dB below its value at the mode's
    reference (10 kHz, or 2.5 kHz in the 50 kHz mode)."""
    if not stable(model, code):
        raise ModelError(f"the biquad is unstable at code {code}")
    reference = model.reference_hz
    threshold = _gain_db(model, code, reference)[0] - DROP_DB

    def excess(log_f):
        return _gain_db(model, code, 10.0 ** log_f)[0] - threshold

    low, high = math.log10(reference), math.log10(reference)
    while excess(high) > 0:
        low, high = high, high + 0.25
        if high > 9:
            raise ModelError(f"the gain never falls {DROP_DB} dB at code {code}")
    return 10.0 ** brentq(excess, low, high, xtol=1e-9)


def cutoffs(model):
    return np.array([cutoff(model, code) for code in range(CODES)])


def edge_gain_db(model, code):
    """Gain at the mode's target over the gain at its reference, the quantity
    the tester reads."""
    levels = _gain_db(model, code, [model.reference_hz, model.target_hz])
    return levels[1] - levels[0]


def trim(model):
    """The production search on the model: (code, search log)."""
    return measure.bracket_search(lambda code: edge_gain_db(model, code))


def quality(model, code):
    """Pole Q of the biquad."""
    pole = poles(model, code)[0]
    return abs(pole) / (-2 * pole.real)


# ---- noise ---------------------------------------------------------------------

def output_noise_density(model, code, frequency):
    """Differential output noise (V^2/Hz): each cell's noise, as a differential
    current gm * e_n into its output node, through 2 A^-1."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    total = np.zeros(frequency.size)
    for index, f in enumerate(frequency):
        a, _ = matrices(model, code, 2j * math.pi * f)
        inverse = np.linalg.inv(a)
        for cell, (_, _, node, _) in zip(model.cells, model.wiring):
            if cell.noise is None:
                raise ModelError("a cell has no noise density")
            total[index] += abs(2 * inverse[V2, node] * cell.gm) ** 2 * cell.noise(f)
    return total


def integrated_noise(model, code, low=1e3, high=1e6, points=400):
    """RMS differential output noise over [low, high] (V)."""
    frequency = np.logspace(math.log10(low), math.log10(high), points)
    density = np.sqrt(output_noise_density(model, code, frequency))
    return measure.integrated_noise(frequency, density, low, high)


# ---- distortion ----------------------------------------------------------------

def harmonic_distortion_db(model, code, amplitude, frequency=10e3):
    """Third harmonic at the output over the fundamental, in dB, for a
    differential input tone of the given peak amplitude. Each cell's cubic term
    g3 u^3, with u its fundamental input phasor, gives u^3 / 4 at three times
    the frequency, injected at its output node (first-order Volterra)."""
    fundamental = nodes(model, code, frequency)[0] * amplitude
    injected = np.zeros(2, dtype=complex)
    for cell, (source, sign_in, node, sign_out) in zip(model.cells, model.wiring):
        if cell.g3 is None:
            raise ModelError("a cell has no cubic term")
        u = amplitude if source == INPUT else fundamental[source]
        injected[node] += sign_out * cell.g3 * (sign_in * u) ** 3 / 4
    a, _ = matrices(model, code, 2j * math.pi * 3 * frequency)
    third = 2 * np.linalg.solve(a, injected)
    return 20 * math.log10(abs(third[V2]) / abs(fundamental[V2]))


# ---- output offset -------------------------------------------------------------

def output_offset(model, code=16):
    """DC differential output from the cells' input offsets (V)."""
    a, b = matrices(model, code, 0.0)
    injected = np.zeros(2, dtype=complex)
    for cell, (_, _, node, sign_out) in zip(model.cells, model.wiring):
        injected[node] += sign_out * cell.gm * cell.offset
    return float(np.linalg.solve(a, 2 * injected)[V2].real)


def with_cell(model, number, **changes):
    """The model with one cell's parameters changed (cells count from 1)."""
    cells = list(model.cells)
    cells[number - 1] = replace(cells[number - 1], **changes)
    return replace(model, cells=tuple(cells))
