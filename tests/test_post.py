# -----------------------------------------------------------------------------
# test_post.py
# Bench figures from synthetic simulator output
# -----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from mellowpass import post
from mellowpass.measure import MeasureError
from mellowpass.spicedata import SpiceDataError


def write_table(path, scale, columns):
    """Writes a file as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    names, values = [scale[0]], [scale[1]]
    for name, column in columns.items():
        if np.iscomplexobj(column):
            names += [name, name]
            values += [column.real, column.imag]
        else:
            names.append(name)
            values.append(column)
    rows = np.column_stack(values)
    lines = [" ".join(f"{name:>16}" for name in names)]
    lines += [" ".join(f"{value: .9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_mode(folder, bw50=0):
    """The deck's log line that names its bandwidth mode."""
    (folder / "run.log").write_text(f"bw50 = {bw50:.6e}\n")


def butterworth(frequency, cutoff, q=1 / math.sqrt(2)):
    s = 1j * frequency / cutoff
    return 1.0 / (1.0 + s / q + s * s)


# ---- function ------------------------------------------------------------------

def tones(tmp_path, passband, stopband, scale=1.0, shape=None, bw50=0):
    """Two input tones of 100 mVpp and an output that passes each with a gain.
    shape, where given, bends the output after the gains (a latch or a clip)."""
    write_mode(tmp_path, bw50)
    time = np.arange(0, 300e-6 / scale, 5e-9 / scale)
    low, high = 10e3 * scale, 2e6 * scale
    vin = 0.05 * np.sin(2 * np.pi * low * time) + 0.05 * np.sin(2 * np.pi * high * time)
    vout = passband * 0.05 * np.sin(2 * np.pi * low * time) + stopband * 0.05 * np.sin(2 * np.pi * high * time)
    if shape is not None:
        vout = shape(vout)
    write_table(tmp_path / "function.txt", ("time", time), {
        "v(inp)": 0.9 + vin / 2, "v(inn)": 0.9 - vin / 2,
        "v(outp)": 0.9 + vout / 2, "v(outn)": 0.9 - vout / 2})


def test_function_reads_gain_and_rejection(tmp_path):
    tones(tmp_path, 0.98, 0.0098)
    figures = post.function(tmp_path)
    assert figures["passband_gain"] == pytest.approx(0.98, rel=2e-3)
    assert figures["rejection_db"] == pytest.approx(40.0, abs=0.05)
    assert figures["residual_pct"] < 0.01


def test_function_known_ratio_in_both_orders(tmp_path):
    tones(tmp_path, 0.98, 0.098)
    assert post.function(tmp_path)["rejection_db"] == pytest.approx(20.0, abs=0.05)
    tones(tmp_path, 0.098, 0.98)
    assert post.function(tmp_path)["rejection_db"] == pytest.approx(-20.0, abs=0.05)


def test_function_catches_an_inverted_output(tmp_path):
    tones(tmp_path, -0.98, 0.0098)
    assert post.function(tmp_path)["passband_gain"] == pytest.approx(-0.98, rel=2e-3)


def test_function_catches_half_gain(tmp_path):
    tones(tmp_path, 0.49, 0.0049)
    figures = post.function(tmp_path)
    assert figures["passband_gain"] == pytest.approx(0.49, rel=2e-3)
    assert figures["rejection_db"] == pytest.approx(40.0, abs=0.05)


def test_function_scores_a_latched_square_wave_as_no_rejection(tmp_path):
    # A latched filter switches between its rails at the in-band tone.
    tones(tmp_path, 0.98, 0.0, shape=lambda vout: 1.4 * np.sign(vout))
    figures = post.function(tmp_path)
    assert figures["residual_pct"] > 30
    assert figures["rejection_db"] < 10


def test_function_scores_a_clipped_sine_below_the_limit(tmp_path):
    tones(tmp_path, 0.98, 0.0098, shape=lambda vout: np.clip(vout, -0.025, 0.025))
    figures = post.function(tmp_path)
    assert figures["residual_pct"] > 5
    assert figures["rejection_db"] < 30


def test_function_counts_a_spur_as_residual_and_against_the_rejection(tmp_path):
    # a 30 kHz tone at 5% of the input tone, so 5 / 0.98 % of the output tone
    time = np.arange(0, 300e-6, 5e-9)
    spur = 0.05 * 0.05 * np.sin(2 * np.pi * 30e3 * time)
    tones(tmp_path, 0.98, 0.0098, shape=lambda vout: vout + spur)
    figures = post.function(tmp_path)
    assert figures["residual_pct"] == pytest.approx(5.10, abs=0.005)
    assert figures["rejection_db"] == pytest.approx(20 * math.log10(0.98 / 0.05), abs=0.005)


def test_function_in_the_50k_mode_reads_the_scaled_tones(tmp_path):
    tones(tmp_path, 0.98, 0.0098, scale=0.25, bw50=1)
    figures = post.function(tmp_path)
    assert figures["passband_gain"] == pytest.approx(0.98, rel=2e-3)
    assert figures["rejection_db"] == pytest.approx(40.0, abs=0.05)


def test_function_read_in_the_wrong_mode_fails(tmp_path):
    tones(tmp_path, 0.98, 0.0098, scale=0.25, bw50=0)
    with pytest.raises(MeasureError):
        post.function(tmp_path)


def test_function_without_output_fails(tmp_path):
    write_mode(tmp_path)
    with pytest.raises(SpiceDataError):
        post.function(tmp_path)


def test_function_without_the_mode_fails(tmp_path):
    tones(tmp_path, 0.98, 0.0098)
    (tmp_path / "run.log").write_text("no figures here\n")
    with pytest.raises(SpiceDataError):
        post.function(tmp_path)


# ---- codes ---------------------------------------------------------------------

def sweeps(tmp_path, cutoffs, q=1 / math.sqrt(2), scale=1.0, bw50=0):
    write_mode(tmp_path, bw50)
    frequency = np.logspace(math.log10(5e3 * scale), math.log10(2e6 * scale), 200)
    for code, cutoff in enumerate(cutoffs):
        gain = butterworth(frequency, cutoff, q)
        write_table(tmp_path / f"code_{code}", ("frequency", frequency), {
            "v(inp)": np.full(frequency.size, 0.5 + 0j), "v(inn)": np.full(frequency.size, -0.5 + 0j),
            "v(outp)": gain / 2, "v(outn)": -gain / 2})


def test_codes_reads_range_step_and_shape(tmp_path):
    cutoffs = 260e3 / (1 + 0.024 * np.arange(32))
    sweeps(tmp_path, cutoffs)
    figures = post.codes(tmp_path)
    assert figures["fc_code0_khz"] == pytest.approx(260, rel=2e-3)
    assert figures["fc_code31_khz"] == pytest.approx(cutoffs[-1] / 1e3, rel=2e-3)
    assert figures["max_step_pct"] == pytest.approx(100 * 0.024 / 1.024, abs=0.02)
    assert max(abs(value) for value in figures["shape_db"]) < 0.01


def test_codes_in_the_50k_mode(tmp_path):
    cutoffs = 65e3 / (1 + 0.024 * np.arange(32))
    sweeps(tmp_path, cutoffs, scale=0.25, bw50=1)
    figures = post.codes(tmp_path)
    assert figures["fc_code0_khz"] == pytest.approx(65, rel=2e-3)
    assert max(abs(value) for value in figures["shape_db"]) < 0.01


def test_codes_shape_catches_a_high_q(tmp_path):
    sweeps(tmp_path, 260e3 / (1 + 0.024 * np.arange(32)), q=0.84)
    assert min(post.codes(tmp_path)["shape_db"]) > 0.2


def test_codes_fits_the_q_at_both_ends(tmp_path):
    sweeps(tmp_path, 260e3 / (1 + 0.024 * np.arange(32)), q=0.84)
    figures = post.codes(tmp_path)
    assert figures["q_code0"] == pytest.approx(0.84, rel=1e-3)
    assert figures["q_code31"] == pytest.approx(0.84, rel=1e-3)


def test_codes_missing_code_fails(tmp_path):
    sweeps(tmp_path, 260e3 / (1 + 0.024 * np.arange(32)))
    (tmp_path / "code_17").unlink()
    with pytest.raises(SpiceDataError):
        post.codes(tmp_path)


# ---- noise ---------------------------------------------------------------------

def test_noise_integrates_the_band(tmp_path):
    frequency = np.logspace(math.log10(500), math.log10(2e6), 400)
    write_table(tmp_path / "noise.txt", ("frequency", frequency),
                {"onoise_spectrum": np.full(frequency.size, 100e-9)})
    assert post.noise(tmp_path)["vn_uvrms"] == pytest.approx(100e-3 * math.sqrt(999e3), rel=1e-3)


def test_noise_garbled_file_fails(tmp_path):
    (tmp_path / "noise.txt").write_text(" frequency onoise_spectrum\n 1e3 nan\n")
    with pytest.raises(SpiceDataError):
        post.noise(tmp_path)


# ---- thd -----------------------------------------------------------------------

def test_thd_reads_harmonics(tmp_path):
    time = np.arange(0, 550e-6, 20e-9)
    phase = 2 * np.pi * 10e3 * time
    vout = 0.15 * (np.sin(phase) + 0.003 * np.sin(2 * phase) + 0.004 * np.sin(3 * phase))
    write_table(tmp_path / "thd.txt", ("time", time), {"v(outp)": 0.9 + vout / 2, "v(outn)": 0.9 - vout / 2})
    assert post.thd(tmp_path)["thd_dbc"] == pytest.approx(20 * math.log10(0.005), abs=0.1)


def test_thd_ignores_a_common_mode_harmonic(tmp_path):
    time = np.arange(0, 550e-6, 20e-9)
    phase = 2 * np.pi * 10e3 * time
    vout = 0.15 * (np.sin(phase) + 0.003 * np.sin(2 * phase) + 0.004 * np.sin(3 * phase))
    common = 0.9 + 0.01 * np.sin(2 * phase)
    write_table(tmp_path / "thd.txt", ("time", time), {"v(outp)": common + vout / 2, "v(outn)": common - vout / 2})
    assert post.thd(tmp_path)["thd_dbc"] == pytest.approx(20 * math.log10(0.005), abs=0.1)


def test_thd_without_a_tone_fails(tmp_path):
    time = np.arange(0, 550e-6, 20e-9)
    write_table(tmp_path / "thd.txt", ("time", time), {"v(outp)": np.full(time.size, 0.9), "v(outn)": np.full(time.size, 0.9)})
    with pytest.raises(MeasureError):
        post.thd(tmp_path)
