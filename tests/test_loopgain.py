# -----------------------------------------------------------------------------
# test_loopgain.py
# Tian combination on loops of known gain
# -----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from mellowpass import commonmode, measure
from mellowpass.loopgain import tian
from mellowpass.measure import crossover, loop_gain_db
from mellowpass.measure import MeasureError

CASES = Path(__file__).parent / "cases" / "commonmode"


def log_grid(start, stop, per_decade):
    exponents = np.arange(round(start * per_decade), round(stop * per_decade) + 1)
    return 10.0 ** (exponents / per_decade)


# ---- nodal solution of a probed loop -----------------------------------------
# Nodes y (loop input), m (internal) and x (loop return), with a series source
# from x to y and a shunt source into x. Unknowns: vx, vy, vm and the current
# from x through the series source into y.

GB, CB = 1 / 200e3, 0.3e-12
GM, CM = 1 / 1e6, 2e-12
GA, CA = 1 / 100e3, 0.1e-12
GM1, GM2 = 40e-6, 60e-6


def solve_probe(frequency, series, shunt, reverse_c=0.0):
    s = 2j * math.pi * frequency
    ya, yb, ym, yr = GA + s * CA, GB + s * CB, GM + s * CM, s * reverse_c
    matrix = np.array([
        # vx    vy         vm         current
        [ya,    0,         -GM2,      1],
        [0,     yb + yr,   -yr,       -1],
        [0,     GM1 - yr,  ym + yr,   0],
        [-1,    1,         0,         0],
    ], dtype=complex)
    vx, vy, vm, current = np.linalg.solve(matrix, [shunt, 0, 0, series])
    return vx, vy, current


def probe_runs(frequency, reverse_c=0.0):
    voltage_run = [solve_probe(f, 1.0, 0.0, reverse_c) for f in frequency]
    current_run = [solve_probe(f, 0.0, 1.0, reverse_c) for f in frequency]
    return voltage_run, current_run


def known_loop_gain(frequency):
    s = 2j * math.pi * frequency
    return GM1 * GM2 / ((GM + s * CM) * (GA + GB + s * (CA + CB)))


# ---- Tian combination --------------------------------------------------------

def test_unilateral_loop_with_loading_on_both_sides():
    frequency = log_grid(2, 9, 50)
    voltage_run, current_run = probe_runs(frequency)
    node_voltage = np.array([run[0] for run in voltage_run])
    probe_current = np.array([run[2] for run in current_run])

    expected = known_loop_gain(frequency)
    assert tian(node_voltage, probe_current) == pytest.approx(expected, rel=1e-9)

    # The voltage ratio alone misses the loading of the loop input.
    voltage_ratio = np.array([-run[0] / run[1] for run in voltage_run])
    assert abs(voltage_ratio[0] / expected[0] - 1) > 0.1


def test_bilateral_loop_matches_double_injection():
    frequency = log_grid(2, 9, 20)
    voltage_run, current_run = probe_runs(frequency, reverse_c=0.5e-12)
    node_voltage = np.array([run[0] for run in voltage_run])
    probe_current = np.array([run[2] for run in current_run])

    tv = np.array([-run[0] / run[1] for run in voltage_run])
    ti = np.array([(1.0 - run[2]) / run[2] for run in current_run])
    double_injection = (tv * ti - 1) / (tv + ti + 2)

    assert tian(node_voltage, probe_current) == pytest.approx(double_injection, rel=1e-9)


def test_tian_rejects_bad_data():
    with pytest.raises(MeasureError, match="points"):
        tian(np.zeros(3), np.zeros(4))
    with pytest.raises(MeasureError, match="NaN"):
        tian(np.array([0.1, np.nan]), np.zeros(2))
    with pytest.raises(MeasureError, match="non-empty"):
        tian([], [])
    with pytest.raises(MeasureError, match="infinite"):
        tian(np.array([-0.5]), np.array([-0.5]))


# ---- ngspice probes on loops of ideal elements -------------------------------

def ideal_loop_gain(frequency):
    s = 2j * math.pi * frequency
    return 50e-6 * 100e-6 / ((1 / 1e6 + s * 100e-12) * (1 / 100e3 + 1 / 200e3 + s * 0.3e-12))


def test_ngspice_three_loops_broken_together():
    frequency, loop_gain = commonmode.probe_loop_gain(
        CASES / "all_voltage.out", CASES / "all_current.out", (1, 2, 3))
    expected = 3 * ideal_loop_gain(frequency)

    assert loop_gain == pytest.approx(expected, rel=1e-5)
    assert commonmode.margin(frequency, loop_gain) == pytest.approx(
        measure.phase_margin(frequency, expected), abs=0.01)
    assert commonmode.margin(frequency, loop_gain) == pytest.approx(79.0, abs=1.0)


def test_ngspice_one_loop_of_three_never_reaches_0_db():
    frequency, loop_gain = commonmode.probe_loop_gain(
        CASES / "one_voltage.out", CASES / "one_current.out", (1,))
    single = ideal_loop_gain(frequency)

    assert loop_gain == pytest.approx(single / (1 + 2 * single), rel=1e-5)
    with pytest.raises(MeasureError, match="0 dB"):
        commonmode.margin(frequency, loop_gain)


# ---- gain and crossover figures ------------------------------------------------

def one_pole(frequency, dc_gain=1000.0, pole=1e3):
    return dc_gain / (1 + 1j * frequency / pole)


def test_gain_and_crossover_of_one_pole_loop():
    frequency = log_grid(1, 9, 50)
    loop_gain = one_pole(frequency)

    assert loop_gain_db(frequency, loop_gain, 1e3) == pytest.approx(60 - 3.0103, abs=0.01)
    assert crossover(frequency, loop_gain) == pytest.approx(1e3 * math.sqrt(1000**2 - 1), rel=2e-3)


def test_factor_of_two_moves_both_figures():
    frequency = log_grid(1, 9, 50)
    base = one_pole(frequency)
    double = one_pole(frequency, dc_gain=2000.0)

    assert loop_gain_db(frequency, double, 1e3) - loop_gain_db(frequency, base, 1e3) == pytest.approx(6.02, abs=0.01)
    assert crossover(frequency, double) / crossover(frequency, base) == pytest.approx(2.0, rel=2e-3)


def test_crossover_takes_the_lowest_of_two_falls():
    frequency = log_grid(2, 8, 200)
    # one pole crossing near 100 kHz, and a resonance at 1 MHz with Q = 20
    # that lifts the gain above 0 dB again and lets it fall a second time
    base = one_pole(frequency, dc_gain=100.0, pole=1e3)
    resonance = 1 / (1 + 1j * frequency / (1e6 * 20) - (frequency / 1e6) ** 2)
    loop_gain = base * resonance

    level = 20 * np.log10(abs(loop_gain))
    falls = np.flatnonzero((level[:-1] >= 0) & (level[1:] < 0))
    assert falls.size == 2
    assert crossover(frequency, loop_gain) == pytest.approx(1e5, rel=0.02)


def test_figures_fail_on_missing_or_garbled_data():
    frequency = log_grid(1, 9, 50)
    loop_gain = one_pole(frequency)

    with pytest.raises(MeasureError, match="0 dB"):
        crossover(frequency, loop_gain * 1e-4)
    with pytest.raises(MeasureError, match="outside the sweep"):
        loop_gain_db(frequency, loop_gain, 0.1)
    garbled = loop_gain.copy()
    garbled[10] = np.nan
    with pytest.raises(MeasureError):
        loop_gain_db(frequency, garbled, 1e3)
    with pytest.raises(MeasureError):
        crossover(frequency[:-1], loop_gain)
    with pytest.raises(MeasureError):
        crossover(frequency[::-1], loop_gain)
