# -----------------------------------------------------------------------------
# measure.py
# Measurements on simulator output
# -----------------------------------------------------------------------------

import math

import numpy as np
from scipy.interpolate import CubicSpline

CODES              = 32
TARGET_HZ          = 200e3
REFERENCE_HZ       = 10e3
DROP_DB            = 3.01
PERIODS            = 4
SAMPLES_PER_PERIOD = 256
HARMONICS          = (2, 3, 4, 5, 6, 7)
FLOOR_MARGIN_DB    = 20.0


class MeasureError(ValueError):
    pass


# ---- input checks -----------------------------------------------------------

def _increasing(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise MeasureError(f"{name} needs at least two points")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} contains NaN or infinity")
    if np.any(np.diff(values) <= 0):
        raise MeasureError(f"{name} is not increasing")
    return values


def _matching(name, values, length, dtype=float):
    values = np.asarray(values, dtype=dtype)
    if values.shape != (length,):
        raise MeasureError(f"{name} has {values.size} points, expected {length}")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} contains NaN or infinity")
    return values


def _frequency_axis(frequency):
    frequency = _increasing("frequency", frequency)
    if frequency[0] <= 0:
        raise MeasureError("frequency must be positive")
    return frequency


# ---- coherent window --------------------------------------------------------

def _window(t, x, frequency, periods, samples_per_period):
    t = _increasing("time", t)
    x = _matching("signal", x, t.size)
    if not frequency > 0:
        raise MeasureError(f"tone frequency must be positive, got {frequency}")
    if int(periods) != periods or periods < 1:
        raise MeasureError(f"periods must be a positive integer, got {periods}")
    periods = int(periods)

    span = periods / frequency
    start = t[-1] - span
    # Allow for the rounding of a stop time printed with nine digits.
    if start < t[0] - 1e-9 * span:
        raise MeasureError(
            f"record of {t[-1] - t[0]:.6g} s is shorter than {periods} periods "
            f"of {frequency:.6g} Hz")
    start = max(start, t[0])

    count = periods * samples_per_period
    grid = start + span * np.arange(count) / count
    return grid, CubicSpline(t, x)(grid), periods


def _spectrum(t, x, frequency, periods, samples_per_period):
    grid, samples, periods = _window(t, x, frequency, periods, samples_per_period)
    # Bin k holds the complex amplitude of k / span, phase referred to t = 0.
    bins = 2.0 * np.fft.rfft(samples) / samples.size
    step = np.arange(bins.size) / (periods / frequency)
    bins = bins * np.exp(-2j * np.pi * step * grid[0])
    return bins, periods


def tone(t, x, frequency, periods=PERIODS, samples_per_period=SAMPLES_PER_PERIOD):
    """Complex amplitude A of one tone over the last whole periods of a record.

    x = |A| cos(2 pi f t + angle(A)). The record is resampled uniformly over
    exactly `periods` periods ending at its last point.
    """
    bins, periods = _spectrum(t, x, frequency, periods, samples_per_period)
    return complex(bins[periods])


# ---- gain -------------------------------------------------------------------

def _ratio(t, vin, vout, frequency, periods):
    reference = tone(t, vin, frequency, periods)
    if reference == 0:
        raise MeasureError(f"no input tone at {frequency:.6g} Hz")
    return tone(t, vout, frequency, periods) / reference


def signed_gain(t, vin, vout, frequency, periods=PERIODS):
    """Gain magnitude, negative when the output phase is more than 90 deg off."""
    ratio = _ratio(t, vin, vout, frequency, periods)
    return abs(ratio) if ratio.real >= 0 else -abs(ratio)


def gain_db(t, vin, vout, frequency, periods=PERIODS):
    ratio = _ratio(t, vin, vout, frequency, periods)
    if ratio == 0:
        raise MeasureError(f"no output tone at {frequency:.6g} Hz")
    return 20.0 * math.log10(abs(ratio))


def tone_residual(t, x, frequencies, span):
    """RMS of what is left of a record over its last `span` seconds once its
    mean and a sine and cosine at each of the given frequencies are fitted out
    by least squares on the simulator's own time points.

    A linear filter driven by those tones leaves only its distortion and any
    unsettled transient, so a large residual means the output is no copy of
    its input (a latched or clipped output).
    """
    t = _increasing("time", t)
    x = _matching("signal", x, t.size)
    if not span > 0:
        raise MeasureError(f"span must be positive, got {span}")
    if not frequencies or not all(f > 0 for f in frequencies):
        raise MeasureError(f"tone frequencies must be positive, got {frequencies}")
    start = t[-1] - span
    if start < t[0] - 1e-9 * span:
        raise MeasureError(f"record of {t[-1] - t[0]:.6g} s is shorter than {span:.6g} s")
    inside = t >= start
    if np.count_nonzero(inside) < 4 * len(frequencies) + 2:
        raise MeasureError("too few points in the span for the tone fit")
    time, values = t[inside], x[inside]
    columns = [np.ones_like(time)]
    for frequency in frequencies:
        phase = 2 * np.pi * frequency * time
        columns += [np.cos(phase), np.sin(phase)]
    basis = np.column_stack(columns)
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    left = values - basis @ coefficients
    return float(np.sqrt(np.trapezoid(left ** 2, time) / (time[-1] - time[0])))


# ---- cutoff search ----------------------------------------------------------

def _interpolate_db(frequency, level_db, at):
    return float(np.interp(math.log10(at), np.log10(frequency), level_db))


def cutoff(frequency, response, reference=REFERENCE_HZ, drop_db=DROP_DB):
    """Frequency where the gain is drop_db below the gain at the reference.

    The response may be complex or a magnitude. Points are joined linearly in
    log frequency and dB.
    """
    frequency = _frequency_axis(frequency)
    magnitude = np.abs(_matching("response", response, frequency.size, complex))
    if np.any(magnitude <= 0):
        raise MeasureError("response has a zero magnitude")
    level_db = 20.0 * np.log10(magnitude)

    if not frequency[0] <= reference <= frequency[-1]:
        raise MeasureError(
            f"reference {reference:.6g} Hz outside sweep "
            f"{frequency[0]:.6g} to {frequency[-1]:.6g} Hz")
    threshold = _interpolate_db(frequency, level_db, reference) - drop_db

    previous_f, previous_db = reference, threshold + drop_db
    for f, db in zip(frequency, level_db):
        if f <= reference:
            continue
        if db <= threshold:
            fraction = (previous_db - threshold) / (previous_db - db)
            exponent = (math.log10(previous_f)
                        + fraction * (math.log10(f) - math.log10(previous_f)))
            return 10.0 ** exponent
        previous_f, previous_db = f, db
    raise MeasureError(
        f"response never falls {drop_db} dB below its {reference:.6g} Hz gain")


def shape_error_db(frequency, response, reference=REFERENCE_HZ):
    """Gain at half the cutoff, relative to the reference, less a Butterworth's.

    A second-order Butterworth stands 10 log10(1 + 1/16) = 0.263 dB down at half
    its cutoff. A filter with too high a Q reads positive, too low negative.
    """
    frequency = _frequency_axis(frequency)
    magnitude = np.abs(_matching("response", response, frequency.size, complex))
    if np.any(magnitude <= 0):
        raise MeasureError("response has a zero magnitude")
    level_db = 20.0 * np.log10(magnitude)
    half = cutoff(frequency, response, reference) / 2
    if half < reference:
        raise MeasureError(f"half the cutoff, {half:.6g} Hz, lies below the reference")
    relative = _interpolate_db(frequency, level_db, half) - _interpolate_db(frequency, level_db, reference)
    return relative + 10.0 * math.log10(1.0 + 1.0 / 16.0)


def quality_factor(frequency, response, high):
    """Q and natural frequency of a second-order low-pass fitted up to `high`.

    1/H = (1 - w^2 / w0^2 + j w / (Q w0)) / H0 is linear in its unknowns, so a
    least-squares fit of the real and imaginary parts gives them directly.
    """
    frequency = _frequency_axis(frequency)
    response = _matching("response", response, frequency.size, complex)
    if not np.iscomplexobj(response) or np.all(np.imag(response) == 0):
        raise MeasureError("a Q fit needs the complex response")
    keep = frequency <= high
    if np.count_nonzero(keep) < 4:
        raise MeasureError(f"fewer than four points up to {high:.6g} Hz")
    omega = 2 * np.pi * frequency[keep]
    inverse = 1.0 / response[keep]
    real_part = np.linalg.lstsq(np.column_stack([np.ones_like(omega), -omega ** 2]),
                                inverse.real, rcond=None)[0]
    slope = np.linalg.lstsq(omega[:, None], inverse.imag, rcond=None)[0][0]
    if real_part[0] <= 0 or real_part[1] <= 0 or slope <= 0:
        raise MeasureError("the response does not fit a second-order low-pass")
    natural = math.sqrt(real_part[0] / real_part[1])
    return real_part[0] / (slope * natural), natural / (2 * np.pi)


# ---- distortion -------------------------------------------------------------

def thd(t, x, fundamental, harmonics=HARMONICS, periods=PERIODS,
        samples_per_period=SAMPLES_PER_PERIOD):
    """Total harmonic distortion in dBc from the harmonic bins of a coherent window.

    The fundamental must stand FLOOR_MARGIN_DB above every bin that is neither
    DC nor a listed harmonic.
    """
    harmonics = sorted({int(order) for order in harmonics})
    if not harmonics or harmonics[0] < 2:
        raise MeasureError("harmonic orders must be 2 or above")
    bins, periods = _spectrum(t, x, fundamental, periods, samples_per_period)
    if harmonics[-1] * periods >= bins.size - 1:
        raise MeasureError(f"harmonic {harmonics[-1]} is beyond the resampled band")

    power = np.abs(bins) ** 2
    fundamental_power = power[periods]
    floor = np.delete(power, [0, periods] + [order * periods for order in harmonics])
    if fundamental_power <= 0 or fundamental_power < 10 ** (FLOOR_MARGIN_DB / 10) * floor.max():
        raise MeasureError(f"no fundamental above the floor at {fundamental:.6g} Hz")

    distortion = sum(power[order * periods] for order in harmonics)
    if distortion <= 0:
        raise MeasureError("harmonic power is exactly zero")
    return 10.0 * math.log10(distortion / fundamental_power)


# ---- noise ------------------------------------------------------------------

def integrated_noise(frequency, density, low, high):
    """RMS voltage from a noise density in V/sqrt(Hz) over [low, high].

    Between sweep points the power density is taken as a power law (a straight
    line in log-log), which is also how the band edges are interpolated.
    """
    frequency = _frequency_axis(frequency)
    density = _matching("density", density, frequency.size)
    if np.any(density <= 0):
        raise MeasureError("noise density must be positive")
    if not 0 < low < high:
        raise MeasureError(f"band {low:.6g} to {high:.6g} Hz is empty")
    # Accept a sweep end that differs from the band edge by rounding only.
    tolerance = 1e-9
    if low < frequency[0] * (1 - tolerance) or high > frequency[-1] * (1 + tolerance):
        raise MeasureError(
            f"sweep {frequency[0]:.6g} to {frequency[-1]:.6g} Hz does not cover "
            f"{low:.6g} to {high:.6g} Hz")
    low = max(low, frequency[0])
    high = min(high, frequency[-1])

    log_f = np.log10(frequency)
    log_power = 2.0 * np.log10(density)
    inside = (frequency > low) & (frequency < high)
    edges = np.concatenate(([low], frequency[inside], [high]))
    power = 10.0 ** np.interp(np.log10(edges), log_f, log_power)

    total = 0.0
    for f0, f1, s0, s1 in zip(edges[:-1], edges[1:], power[:-1], power[1:]):
        slope = math.log(s1 / s0) / math.log(f1 / f0)
        if abs(slope + 1.0) < 1e-9:
            total += s0 * f0 * math.log(f1 / f0)
        else:
            total += s0 * f0 / (slope + 1.0) * ((f1 / f0) ** (slope + 1.0) - 1.0)
    return math.sqrt(total)


# ---- loop stability ---------------------------------------------------------

def _loop_level(frequency, loop_gain):
    frequency = _frequency_axis(frequency)
    loop_gain = _matching("loop gain", loop_gain, frequency.size, complex)
    magnitude = np.abs(loop_gain)
    if np.any(magnitude <= 0):
        raise MeasureError("loop gain has a zero magnitude")
    return frequency, loop_gain, 20.0 * np.log10(magnitude)


def _zero_db_falls(level_db):
    """Index and interpolation fraction of every fall of a level through 0 dB."""
    falls = np.flatnonzero((level_db[:-1] >= 0) & (level_db[1:] < 0))
    if falls.size == 0:
        raise MeasureError("loop gain never falls through 0 dB")
    return [(index, level_db[index] / (level_db[index] - level_db[index + 1])) for index in falls]


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees of a negative-feedback loop.

    Sign convention: loop_gain is L in a closed loop A / (1 + L), so a loop
    with a positive DC gain starts at 0 deg and a stable loop has
    margin = 180 + angle(L) where |L| falls through 1. The phase is unwrapped
    from the lowest frequency, where it must lie within +-90 deg, since a loop
    that starts near 180 deg is positive feedback. Where |L| falls through 1
    more than once, the smallest margin is returned.
    """
    frequency, loop_gain, level_db = _loop_level(frequency, loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if abs(phase[0]) > 90.0:
        raise MeasureError(f"loop gain starts at {phase[0]:.1f} deg, which is positive feedback")

    margins = []
    for index, fraction in _zero_db_falls(level_db):
        crossing_phase = phase[index] + fraction * (phase[index + 1] - phase[index])
        margins.append(180.0 + crossing_phase)
    return min(margins)


def loop_gain_db(frequency, loop_gain, at):
    """Loop gain magnitude in dB at one frequency, interpolated in log frequency."""
    frequency, _, level_db = _loop_level(frequency, loop_gain)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(
            f"{at:.6g} Hz lies outside the sweep, {frequency[0]:.6g} to {frequency[-1]:.6g} Hz")
    return float(np.interp(np.log(at), np.log(frequency), level_db))


def crossover(frequency, loop_gain):
    """Lowest frequency at which the loop gain falls through 0 dB, interpolated
    in log frequency."""
    frequency, _, level_db = _loop_level(frequency, loop_gain)
    index, fraction = _zero_db_falls(level_db)[0]
    return float(frequency[index] * (frequency[index + 1] / frequency[index]) ** fraction)


# ---- trim -------------------------------------------------------------------

def nearest_code(cutoffs, target=TARGET_HZ):
    """Code whose cutoff is nearest the target; None or NaN marks an unmeasured code.

    When every measured cutoff lies on one side of the target, the measured code
    at that end of the range is returned (the highest code when all are above).
    """
    if len(cutoffs) != CODES:
        raise MeasureError(f"{len(cutoffs)} cutoffs given, expected {CODES}")
    measured = {}
    for code, value in enumerate(cutoffs):
        if value is None:
            continue
        value = float(value)
        if math.isnan(value):
            continue
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"code {code} has cutoff {value}")
        measured[code] = value
    if not measured:
        raise MeasureError("no code has a measured cutoff")

    if all(value > target for value in measured.values()):
        return max(measured)
    if all(value < target for value in measured.values()):
        return min(measured)
    return min(measured, key=lambda code: (abs(measured[code] - target), code))


def bracket_search(gain_at, bits=5, target_db=-3.01):
    """Production trim search, MSB first, then a choice between the bracketing codes.

    gain_at(code) gives the gain at 200 kHz in dB relative to the 10 kHz gain at
    the same code. A trial bit is kept while that gain is above target_db, which
    means the cutoff is still above 200 kHz. Each code is measured once at most,
    so the bracketing codes take the gains that the search logged. Returns
    (code, log) with log holding (code, gain_db) for every measurement in order.
    """
    log = []
    measured = {}

    def measure(code):
        if code not in measured:
            value = float(gain_at(code))
            if not math.isfinite(value):
                raise MeasureError(f"gain at code {code} is {value}")
            measured[code] = value
            log.append((code, value))
        return measured[code]

    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if measure(trial) > target_db:
            code = trial

    # The search leaves the threshold between code and code + 1.
    top = (1 << bits) - 1
    candidates = sorted({code, min(code + 1, top)})
    gains = {candidate: measure(candidate) for candidate in candidates}
    best = min(candidates, key=lambda candidate: (abs(gains[candidate] - target_db), candidate))
    return best, log


def max_step_pct(cutoffs):
    """Largest relative cutoff step between adjacent codes, in percent."""
    values = []
    for code, value in enumerate(cutoffs):
        if value is None:
            raise MeasureError(f"code {code} has no cutoff")
        value = float(value)
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"code {code} has cutoff {value}")
        values.append(value)
    if len(values) < 2:
        raise MeasureError("at least two codes are needed for a step")
    values = np.array(values)
    return float(np.max(np.abs(values[1:] / values[:-1] - 1.0)) * 100.0)
