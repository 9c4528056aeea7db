# -----------------------------------------------------------------------------
# test_model.py
# Known answers of the biquad model
# -----------------------------------------------------------------------------

import math
from dataclasses import replace

import numpy as np
import pytest

from mellowpass import measure, model
from mellowpass.model import Cell, Filter, ModelError, NoiseDensity

GM = 14e-6
C1 = 12e-12 + np.arange(model.CODES) * 0.3e-12
KT = model.BOLTZMANN * (273.15 + 27)
XI = 2.0


def butterworth(gm=GM, c1=C1, ratio=2.0, bw50=0, **cell):
    density = NoiseDensity(white=4 * KT * XI / gm)
    cells = tuple(Cell(gm=gm, noise=density, **cell) for _ in range(4))
    return Filter(cells=cells, c1=c1, c2=ratio * c1, bw50=bw50)


def textbook_cutoff(code):
    return math.sqrt(2) * GM / (2 * math.pi * C1[code])


def cutoff_error(filter_model, code):
    return model.cutoff(filter_model, code) / textbook_cutoff(code) - 1


# ---- ideal Butterworth ---------------------------------------------------------

@pytest.mark.parametrize("code", [0, 12, 31])
def test_ideal_cells_give_the_textbook_cutoff(code):
    assert abs(cutoff_error(butterworth(), code)) < 1e-4


@pytest.mark.parametrize("code", [0, 31])
def test_ideal_cells_give_a_butterworth_q(code):
    assert model.quality(butterworth(), code) == pytest.approx(1 / math.sqrt(2), rel=1e-6)


def test_ideal_response_is_unity_at_low_frequency_and_q_at_the_pole():
    ideal = butterworth()
    pole = textbook_cutoff(5)
    assert abs(model.response(ideal, 5, 10.0)[0]) == pytest.approx(1.0, rel=1e-6)
    assert abs(model.response(ideal, 5, pole)[0]) == pytest.approx(1 / math.sqrt(2), rel=1e-6)


def test_ideal_noise_is_nine_halves_xi_kt_over_c1():
    # Three cells on v1 give e_n^2 |H|^2 each, the one on v2 e_n^2 |H (1 + s / (sqrt2 w0))|^2,
    # which over all frequencies add up to (9 / 2) xi kT / C1.
    total = model.integrated_noise(butterworth(), 0, low=1e-1, high=1e11, points=4000)
    assert total ** 2 == pytest.approx(4.5 * XI * KT / C1[0], rel=2e-3)


def test_cubic_of_the_input_cell_gives_its_third_harmonic():
    amplitude, g3 = 0.05, -2e-6
    ideal = model.with_cell(butterworth(), 1, g3=g3)
    expected = 20 * math.log10(abs(g3) * amplitude ** 2 / (4 * GM))
    assert model.harmonic_distortion_db(ideal, 10, amplitude, frequency=1e3) == pytest.approx(expected, abs=0.02)


def test_distortion_needs_every_cubic_term():
    with pytest.raises(ModelError):
        model.harmonic_distortion_db(model.with_cell(butterworth(), 3, g3=None), 10, 0.15)


# ---- the model catches broken parameters -------------------------------------

@pytest.mark.parametrize("change", [{"gm": 2 * GM}, {"c1": 2 * C1}, {"gm": GM / 2}, {"c1": C1 / 2}])
def test_factor_of_two_in_gm_or_c_misses_the_textbook_cutoff(change):
    assert abs(cutoff_error(butterworth(**change), 12)) > 0.4


@pytest.mark.parametrize("cell", [2, 4])
def test_swapped_cell_sign_is_unstable(cell):
    wiring = list(model.WIRING)
    source, sign_in, node, sign_out = wiring[cell - 1]
    wiring[cell - 1] = (source, -sign_in, node, sign_out)
    swapped = Filter(cells=butterworth().cells, c1=C1, c2=2 * C1, wiring=tuple(wiring))
    assert not model.stable(swapped, 12)
    with pytest.raises(ModelError):
        model.cutoff(swapped, 12)


def test_negative_gm_is_refused():
    with pytest.raises(ModelError):
        model.with_cell(butterworth(), 3, gm=-GM)


def test_missing_trim_code_is_refused():
    with pytest.raises(ModelError):
        butterworth(c1=C1[:-1])


def test_trim_bit_short_of_a_unit_shows_a_double_step():
    # bit 3 with seven units: code 8 adds nothing and code 16 two units
    units = np.array([code - (code >> 3 & 1) for code in range(model.CODES)])
    short = 12e-12 + units * 0.3e-12
    assert measure.max_step_pct(model.cutoffs(butterworth())) < 2.5
    steps = np.diff(model.cutoffs(butterworth(c1=short)))
    assert steps[7] == pytest.approx(0.0, abs=1e-6)
    assert measure.max_step_pct(model.cutoffs(butterworth(c1=short))) > 3.5


# ---- trim ------------------------------------------------------------------------

def test_trim_picks_the_code_whose_edge_gain_is_nearest_the_threshold():
    # Scale the capacitors so that 200 kHz falls between codes 12 and 13.
    scale = textbook_cutoff(12) / 201e3
    ideal = butterworth(c1=C1 * scale)
    code, log = model.trim(ideal)
    gains = {trial: gain for trial, gain in log}
    assert code in (12, 13)
    assert {12, 13} <= set(gains)
    other = 25 - code
    assert abs(gains[code] + 3.01) <= abs(gains[other] + 3.01)
    assert abs(model.cutoff(ideal, code) / 200e3 - 1) < 0.013


def test_trim_of_a_slow_filter_ends_at_code_zero():
    code, _ = model.trim(butterworth(gm=GM / 2))
    assert code == 0


# ---- 50 kHz mode -----------------------------------------------------------------

def test_modes_scale_the_target_and_the_reference():
    assert (butterworth().target_hz, butterworth().reference_hz) == (200e3, 10e3)
    assert (butterworth(bw50=1).target_hz, butterworth(bw50=1).reference_hz) == (50e3, 2.5e3)


@pytest.mark.parametrize("bw50", [2, 0.5, -1, "1", None, True])
def test_unknown_mode_is_refused(bw50):
    with pytest.raises(ModelError):
        butterworth(bw50=bw50)


@pytest.mark.parametrize("code", [0, 17, 31])
def test_ideal_butterworth_at_50khz_gives_a_quarter_of_the_cutoff(code):
    quarter = butterworth(gm=GM / 4, bw50=1)
    assert model.cutoff(quarter, code) == pytest.approx(textbook_cutoff(code) / 4, rel=1e-4)
    # the same filter at a quarter of every frequency, reference included
    assert model.cutoff(quarter, code) == pytest.approx(model.cutoff(butterworth(), code) / 4, rel=1e-7)
    assert model.edge_gain_db(quarter, code) == pytest.approx(model.edge_gain_db(butterworth(), code), abs=1e-9)


def test_reference_follows_the_mode():
    # With go, the 50 kHz filter's gain falls 0.085 dB from 2.5 kHz to 10 kHz,
    # so a reference left at 10 kHz reads the cutoff about 1.2% high.
    lossy = butterworth(gm=GM / 4, go=0.3e-6, bw50=1)
    gain = model.response(lossy, 12, [2.5e3, 10e3])
    assert 20 * math.log10(abs(gain[1]) / abs(gain[0])) == pytest.approx(-0.085, abs=0.005)
    assert model.cutoff(lossy, 12) / model.cutoff(replace(lossy, bw50=0), 12) == pytest.approx(0.988, abs=0.001)


def test_50khz_trim_lands_within_half_a_step_of_50khz():
    # 50 kHz falls between codes 12 and 13
    scale = textbook_cutoff(12) / (4 * 50.25e3)
    quarter = butterworth(gm=GM / 4, c1=C1 * scale, bw50=1)
    code, log = model.trim(quarter)
    assert code in (12, 13)
    assert abs(model.cutoff(quarter, code) / 50e3 - 1) < 0.013
    assert abs(dict(log)[code] + 3.01) < 0.2


def test_200khz_filter_trimmed_as_a_50khz_one_misses():
    scale = textbook_cutoff(12) / 201e3
    fast = butterworth(c1=C1 * scale, bw50=1)
    code, _ = model.trim(fast)
    assert code == model.CODES - 1
    assert abs(model.cutoff(fast, code) / fast.target_hz - 1) > 0.03


@pytest.mark.parametrize("gm", [GM / 2, GM / 8])
def test_factor_of_two_in_the_50khz_filter_misses_after_trim(gm):
    scale = textbook_cutoff(12) / 201e3
    off = butterworth(gm=gm, c1=C1 * scale, bw50=1)
    code, _ = model.trim(off)
    assert abs(model.cutoff(off, code) / 50e3 - 1) > 0.03


# ---- offset and noise fit --------------------------------------------------------

def test_output_offset_follows_the_input_cell():
    lossy = butterworth(go=1e-7)
    offset = model.output_offset(model.with_cell(lossy, 1, offset=1e-3))
    assert offset == pytest.approx(1e-3, rel=0.05)


def test_noise_fit_recovers_white_and_corner():
    frequency = np.logspace(3, 6, 31)
    fitted = NoiseDensity.fit(frequency, 1e-15 * (1 + 2e3 / frequency))
    assert fitted.white == pytest.approx(1e-15, rel=1e-6)
    assert fitted.corner == pytest.approx(2e3, rel=1e-6)


@pytest.mark.parametrize("density", [np.full(31, -1e-15), np.full(31, np.nan)])
def test_noise_fit_refuses_a_broken_density(density):
    with pytest.raises(ModelError):
        NoiseDensity.fit(np.logspace(3, 6, 31), density)
