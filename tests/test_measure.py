# -----------------------------------------------------------------------------
# test_measure.py
# Measurement tests on synthetic responses with known answers
# -----------------------------------------------------------------------------

import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from mellowpass import measure
from mellowpass.measure import MeasureError

TONE_HZ = 10e3
TARGET  = -3.01
CASES   = Path(__file__).parent / "cases" / "measure"


def record(stop, step, seed=1):
    # Uneven steps, as a simulator writes them
    rng = np.random.default_rng(seed)
    steps = step * (1.0 + 0.6 * (rng.random(int(stop / step) + 2) - 0.5))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop] if t[-1] > stop else t


def log_grid(start, stop, per_decade):
    exponents = np.arange(round(start * per_decade), round(stop * per_decade) + 1)
    return 10.0 ** (exponents / per_decade)


def butterworth(frequency, corner, gain=1.0):
    s = 1j * frequency / corner
    return gain / (1.0 + math.sqrt(2.0) * s + s * s)


# ---- tone and gain ----------------------------------------------------------

def test_tone_amplitude_and_phase():
    t = record(1e-3, 0.2e-6)
    x = 0.5 + 0.3 * np.cos(2 * math.pi * TONE_HZ * t + 0.4)

    assert measure.tone(t, x, TONE_HZ) == pytest.approx(0.3 * np.exp(0.4j), abs=1e-6)


def test_tone_record_too_short_raises():
    t = record(0.35e-3, 0.2e-6)
    with pytest.raises(MeasureError, match="shorter"):
        measure.tone(t, np.cos(2 * math.pi * TONE_HZ * t), TONE_HZ)


def test_tone_time_not_increasing_raises():
    t = record(1e-3, 0.2e-6)
    t[100], t[101] = t[101], t[100]
    with pytest.raises(MeasureError, match="not increasing"):
        measure.tone(t, np.cos(2 * math.pi * TONE_HZ * t), TONE_HZ)


def differential(t, amplitude, lag_deg, swap=False):
    phase = 2 * math.pi * TONE_HZ * t - math.radians(lag_deg)
    positive = 0.9 + 0.5 * amplitude * np.cos(phase)
    negative = 0.9 - 0.5 * amplitude * np.cos(phase)
    return (negative - positive) if swap else (positive - negative)


@pytest.mark.parametrize("lag_deg, swap, expected", [
    (30.0,  False,  0.8),
    (30.0,  True,  -0.8),
    (120.0, False, -0.8),
    (120.0, True,   0.8),
])
def test_signed_gain(lag_deg, swap, expected):
    t = record(1e-3, 0.2e-6)
    vin = differential(t, 0.3, 0.0)
    vout = differential(t, 0.24, lag_deg, swap)

    assert measure.signed_gain(t, vin, vout, TONE_HZ) == pytest.approx(expected, rel=1e-5)
    assert measure.gain_db(t, vin, vout, TONE_HZ) == pytest.approx(20 * math.log10(0.8), abs=1e-4)


# ---- cutoff -----------------------------------------------------------------

def test_cutoff_of_butterworth():
    frequency = log_grid(3, 7, 100)
    assert 10e3 in frequency
    assert measure.cutoff(frequency, butterworth(frequency, 200e3)) == pytest.approx(200e3, rel=1e-3)


def test_cutoff_on_grid_without_reference_point():
    frequency = 10.0 ** (np.arange(150, 351) / 50 + 0.01)
    assert 10e3 not in frequency
    assert measure.cutoff(frequency, butterworth(frequency, 200e3)) == pytest.approx(200e3, rel=1e-3)


@pytest.mark.parametrize("gain", [2.0, 0.5, -1.0])
def test_cutoff_is_relative_to_reference(gain):
    frequency = log_grid(3, 7, 100)
    response = butterworth(frequency, 200e3, gain)

    assert measure.cutoff(frequency, response) == pytest.approx(200e3, rel=1e-3)
    assert measure.cutoff(frequency, np.abs(response)) == pytest.approx(200e3, rel=1e-3)


def test_cutoff_with_doubled_reference_point_differs():
    frequency = log_grid(3, 7, 100)
    response = butterworth(frequency, 200e3)
    response[frequency == 10e3] *= 2.0

    assert measure.cutoff(frequency, response) < 0.5 * 200e3


def test_cutoff_flat_response_raises():
    frequency = log_grid(3, 7, 10)
    with pytest.raises(MeasureError, match="never falls"):
        measure.cutoff(frequency, np.ones(frequency.size))


def test_cutoff_reference_outside_sweep_raises():
    frequency = log_grid(4.5, 7, 10)
    with pytest.raises(MeasureError, match="outside sweep"):
        measure.cutoff(frequency, butterworth(frequency, 200e3))


def test_cutoff_nan_raises():
    frequency = log_grid(3, 7, 10)
    response = butterworth(frequency, 200e3)
    response[5] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        measure.cutoff(frequency, response)


# ---- distortion -------------------------------------------------------------

def distorted(t, second, third):
    phase = 2 * math.pi * TONE_HZ * t
    return 0.9 + 0.15 * (np.sin(phase) + second * np.sin(2 * phase) + third * np.sin(3 * phase))


@pytest.mark.parametrize("second, third", [(0.01, 0.005), (0.005, 0.01), (0.02, 0.005)])
def test_thd_known_answer(second, third):
    t = record(1e-3, 0.2e-6)
    expected = 20 * math.log10(math.sqrt(second ** 2 + third ** 2))

    assert measure.thd(t, distorted(t, second, third), TONE_HZ) == pytest.approx(expected, abs=0.1)


def test_thd_of_first_case():
    t = record(1e-3, 0.2e-6)
    expected = 20 * math.log10(math.sqrt(1e-4 + 2.5e-5))

    assert expected == pytest.approx(-39.03, abs=0.01)
    assert measure.thd(t, distorted(t, 0.01, 0.005), TONE_HZ) == pytest.approx(expected, abs=0.1)


def test_thd_without_fundamental_raises():
    t = record(1e-3, 0.2e-6)
    noise = np.random.default_rng(7).normal(0.0, 1e-3, t.size)
    with pytest.raises(MeasureError, match="no fundamental"):
        measure.thd(t, 0.9 + noise, TONE_HZ)
    with pytest.raises(MeasureError, match="no fundamental"):
        measure.thd(t, np.full(t.size, 0.9), TONE_HZ)


# ---- noise ------------------------------------------------------------------

def test_white_noise_integral():
    frequency = log_grid(2, 7, 10)
    density = np.full(frequency.size, 10e-9)
    expected = 10e-9 * math.sqrt(999e3)

    assert measure.integrated_noise(frequency, density, 1e3, 1e6) == pytest.approx(expected, rel=1e-9)


def test_flicker_noise_with_edges_between_points():
    frequency = log_grid(2, 7, 10)
    density = 1e-6 / np.sqrt(frequency)
    expected = 1e-6 * math.sqrt(math.log(700e3 / 1.5e3))

    assert measure.integrated_noise(frequency, density, 1.5e3, 700e3) == pytest.approx(expected, rel=1e-9)


def test_noise_band_outside_sweep_raises():
    frequency = log_grid(3.3, 7, 10)
    with pytest.raises(MeasureError, match="does not cover"):
        measure.integrated_noise(frequency, np.full(frequency.size, 1e-8), 1e3, 1e6)


# ---- phase margin -----------------------------------------------------------

def two_pole(frequency, dc_gain, first, second):
    return dc_gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def test_phase_margin_two_pole():
    dc_gain, first, second = 100.0, 1e3, 1e6
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * (1 - dc_gain ** 2))) / (2 * a))
    expected = 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))

    frequency = log_grid(1, 9, 100)
    loop = two_pole(frequency, dc_gain, first, second)
    assert measure.phase_margin(frequency, loop) == pytest.approx(expected, abs=0.1)


def test_phase_margin_unwraps_past_180():
    dc_gain, pole = 100.0, 1e3
    crossing = pole * math.sqrt(dc_gain ** (2 / 3) - 1)
    expected = 180 - 3 * math.degrees(math.atan(crossing / pole))

    frequency = log_grid(1, 7, 100)
    loop = dc_gain / (1 + 1j * frequency / pole) ** 3
    assert expected < 0
    assert measure.phase_margin(frequency, loop) == pytest.approx(expected, abs=0.1)


def test_phase_margin_below_unity_raises():
    frequency = log_grid(1, 9, 20)
    loop = two_pole(frequency, 1e3, 1e3, 1e8)
    assert np.max(np.abs(loop)) > 100
    with pytest.raises(MeasureError, match="0 dB"):
        measure.phase_margin(frequency, loop / (1 + 2 * loop))


# ---- nearest code -----------------------------------------------------------

def linear_cutoffs(top, step=5e3):
    return [top - step * code for code in range(32)]


@pytest.mark.parametrize("top, step, expected", [
    (251e3, 5e3, 10),
    (254e3, 5e3, 11),
    (400e3, 1e3, 31),
    (150e3, 1e3,  0),
])
def test_nearest_code(top, step, expected):
    assert measure.nearest_code(linear_cutoffs(top, step)) == expected


def test_nearest_code_skips_unmeasured():
    cutoffs = linear_cutoffs(251e3)
    cutoffs[10] = None
    cutoffs[20] = float("nan")
    assert measure.nearest_code(cutoffs) == 11


def test_nearest_code_beyond_end_skips_unmeasured_end():
    cutoffs = linear_cutoffs(400e3, 1e3)
    cutoffs[31] = None
    assert measure.nearest_code(cutoffs) == 30


def test_nearest_code_nothing_measured_raises():
    with pytest.raises(MeasureError, match="no code"):
        measure.nearest_code([None] * 16 + [float("nan")] * 16)


def test_nearest_code_wrong_count_raises():
    with pytest.raises(MeasureError, match="expected 32"):
        measure.nearest_code(linear_cutoffs(251e3)[:31])


# ---- nearest code in the benches --------------------------------------------

def nearest_code_deck(tmp_path, variant):
    done = subprocess.run(["ngspice", "-b", str(CASES / f"nearest_code_{variant}.cir")],
                          cwd=tmp_path, capture_output=True, text=True)
    printed = re.findall(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", done.stdout)
    return done, {name: float(value) for name, value in printed}


def rc_cutoff_khz(code, temp):
    resistance = 10e3 * (1 + 2e-3 * (temp - 27))
    return 1e-3 / (2 * math.pi * resistance * 61.93e-12 * (1 + 0.024 * code))


def test_deck_search_picks_the_code_at_27c_and_runs_at_its_own_temperature(tmp_path):
    done, figures = nearest_code_deck(tmp_path, "rc")

    assert done.returncode == 0, done.stdout + done.stderr
    nearest_at_27c = min(range(32), key=lambda code: abs(rc_cutoff_khz(code, 27) - 200))
    nearest_at_85c = min(range(32), key=lambda code: abs(rc_cutoff_khz(code, 85) - 200))
    assert (nearest_at_27c, nearest_at_85c) == (12, 6)
    assert figures["code"] == 12
    assert figures["fc27_khz"] == pytest.approx(rc_cutoff_khz(12, 27), rel=5e-3)
    assert figures["fc_khz"] == pytest.approx(rc_cutoff_khz(12, 85), rel=5e-3)


def test_deck_search_bisects_then_measures_the_code_and_its_neighbours(tmp_path):
    done, figures = nearest_code_deck(tmp_path, "rc")

    assert done.returncode == 0, done.stdout + done.stderr
    assert figures["trial_count"] == 8


def test_deck_search_in_the_50k_mode_scales_target_and_sweep(tmp_path):
    # the same filter four times slower, so the same code, a quarter the cutoff
    done, figures = nearest_code_deck(tmp_path, "rc50")

    assert done.returncode == 0, done.stdout + done.stderr
    assert figures["code"] == 12
    assert figures["fc27_khz"] == pytest.approx(rc_cutoff_khz(12, 27) / 4, rel=5e-3)
    assert figures["fc_khz"] == pytest.approx(rc_cutoff_khz(12, 85) / 4, rel=5e-3)


@pytest.mark.parametrize("variant", ["top", "partial"])
def test_deck_search_keeps_the_end_code_where_every_code_is_above(tmp_path, variant):
    # the partial filter's codes 0 to 2 have no cutoff in the sweep, which the
    # search never reaches and the codes bench's rows report
    done, figures = nearest_code_deck(tmp_path, variant)

    assert done.returncode == 0, done.stdout + done.stderr
    assert figures["code"] == 31
    assert figures["trial_count"] == 7


def test_deck_search_stops_at_a_searched_code_without_cutoff(tmp_path):
    done, figures = nearest_code_deck(tmp_path, "flat")

    assert done.returncode != 0
    assert "no cutoff found at code 16" in done.stdout
    assert "code" not in figures and "fc_khz" not in figures


# ---- bracket search ---------------------------------------------------------

def linear_gain(offset, slope=0.25):
    return lambda code: offset - slope * code


def nearest_by_gain(gain_at):
    return min(range(32), key=lambda code: abs(gain_at(code) - TARGET))


@pytest.mark.parametrize("offset, expected", [(1.0, 16), (1.2, 17)])
def test_bracket_keeps_nearer_neighbour(offset, expected):
    code, log = measure.bracket_search(linear_gain(offset))

    assert code == expected
    assert [entry[0] for entry in log] == [16, 24, 20, 18, 17]
    assert log[-1] == (17, pytest.approx(offset - 0.25 * 17))


def test_bracket_every_threshold():
    # Threshold a quarter code above and below every code, so a skipped bit shows
    for crossing in np.arange(0.25, 31.0, 0.5):
        gain_at = linear_gain(TARGET + 0.25 * crossing)
        code, log = measure.bracket_search(gain_at)

        assert code == nearest_by_gain(gain_at) == round(crossing)
        assert len(log) == (6 if crossing < 1 else 5)


def counted(gain_at):
    calls = []

    def measured(code):
        calls.append(code)
        return gain_at(code)
    return measured, calls


def measured_twice_choice(gain_at, bits=5):
    """The search as it stood when it measured the bracketing codes again."""
    code = 0
    for bit in reversed(range(bits)):
        if gain_at(code | (1 << bit)) > TARGET:
            code |= 1 << bit
    candidates = sorted({code, min(code + 1, 31)})
    return min(candidates, key=lambda candidate: (abs(gain_at(candidate) - TARGET), candidate))


def bent_gain(crossing):
    # Unequal steps, so the nearer of the two bracketing codes is not always the rounded crossing
    return lambda code: TARGET - 0.3 * (code - crossing) - 0.01 * (code - crossing) * abs(code - crossing)


@pytest.mark.parametrize("make_gain", [
    lambda crossing: linear_gain(TARGET + 0.25 * crossing),
    bent_gain,
])
def test_bracket_measures_each_code_once_with_the_same_choice(make_gain):
    for crossing in np.arange(-0.4, 31.5, 0.1):
        gain_at, calls = counted(make_gain(crossing))
        code, log = measure.bracket_search(gain_at)

        assert len(calls) == len(set(calls)) == len(log)
        assert [entry[0] for entry in log] == calls
        assert code == measured_twice_choice(make_gain(crossing))


def test_bracket_with_passband_droop():
    def response(code, frequency):
        corner = 260e3 / (1 + 0.012 * code)
        droop = 10 ** (-0.8 / 20) / (1 + 1j * frequency / 5e6)
        return abs(butterworth(frequency, corner, droop))

    def relative(code):
        return 20 * math.log10(response(code, 200e3) / response(code, 10e3))

    def absolute(code):
        return 20 * math.log10(response(code, 200e3))

    code, _ = measure.bracket_search(relative)
    assert response(0, 10e3) < 0.95
    assert code == nearest_by_gain(relative)
    assert measure.bracket_search(absolute)[0] != code


def test_bracket_target_beyond_ends():
    code, log = measure.bracket_search(linear_gain(-1.0, 0.01))
    assert code == 31
    assert [entry[0] for entry in log] == [16, 24, 28, 30, 31]

    code, log = measure.bracket_search(linear_gain(-5.0, 0.01))
    assert code == 0
    assert [entry[0] for entry in log] == [16, 8, 4, 2, 1, 0]


def test_bracket_nan_gain_raises():
    with pytest.raises(MeasureError, match="nan"):
        measure.bracket_search(lambda code: float("nan"))


# ---- trim step --------------------------------------------------------------

def test_max_step_pct():
    assert measure.max_step_pct([100e3, 102e3, 101e3]) == pytest.approx(2.0)
    assert measure.max_step_pct([200e3, 190e3, 189e3]) == pytest.approx(5.0)


def test_max_step_missing_code_raises():
    with pytest.raises(MeasureError, match="code 1"):
        measure.max_step_pct([200e3, None, 190e3])


# ---- shape and Q ---------------------------------------------------------------

def second_order(frequency, natural, q):
    s = 1j * frequency / natural
    return 1.0 / (1.0 + s / q + s * s)


def test_shape_error_is_zero_for_butterworth():
    frequency = np.logspace(3, 7, 2001)
    response = second_order(frequency, 200e3, 1 / math.sqrt(2))
    assert abs(measure.shape_error_db(frequency, response)) < 0.005


def test_shape_error_sign_follows_q():
    frequency = np.logspace(3, 7, 2001)
    high = measure.shape_error_db(frequency, second_order(frequency, 200e3, 0.84))
    low = measure.shape_error_db(frequency, second_order(frequency, 200e3, 0.62))
    assert high > 0.2
    assert low < -0.1


def test_shape_error_ignores_gain_scale():
    frequency = np.logspace(3, 7, 2001)
    response = second_order(frequency, 200e3, 1 / math.sqrt(2))
    assert abs(measure.shape_error_db(frequency, 0.5 * response)) < 0.005


def test_quality_factor_recovers_q_and_natural_frequency():
    frequency = np.logspace(3, 6, 301)
    q, natural = measure.quality_factor(frequency, 2.0 * second_order(frequency, 250e3, 0.68), 400e3)
    assert q == pytest.approx(0.68, rel=1e-6)
    assert natural == pytest.approx(250e3, rel=1e-6)


def test_quality_factor_needs_complex_response():
    frequency = np.logspace(3, 6, 301)
    with pytest.raises(measure.MeasureError):
        measure.quality_factor(frequency, np.abs(second_order(frequency, 250e3, 0.7)), 400e3)


# ---- margin edge cases -----------------------------------------------------------

def test_phase_margin_raises_on_positive_feedback():
    frequency = np.logspace(2, 8, 601)
    s = 2j * np.pi * frequency
    loop = -100.0 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 1e6)))
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, loop)


def crossing_twice(first_phase, second_phase):
    """A loop gain made up point by point that falls through 0 dB twice."""
    frequency = np.array([1e3, 2e3, 3e3, 4e3, 5e3, 6e3])
    level_db = np.array([20.0, 1.0, -1.0, 1.0, -1.0, -20.0])
    phase = np.array([-10.0, first_phase, first_phase, second_phase, second_phase, -170.0])
    return frequency, 10 ** (level_db / 20) * np.exp(1j * np.radians(phase))


def test_phase_margin_keeps_the_smaller_of_two_crossings_in_both_orders():
    assert measure.phase_margin(*crossing_twice(-120.0, -150.0)) == pytest.approx(30.0)
    assert measure.phase_margin(*crossing_twice(-150.0, -120.0)) == pytest.approx(30.0)
