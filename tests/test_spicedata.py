# -----------------------------------------------------------------------------
# test_spicedata.py
# Reader tests on ngspice output
# -----------------------------------------------------------------------------

import math
import os
from pathlib import Path

import numpy as np
import pytest

from mellowpass.measure import signed_gain
from mellowpass.spicedata import SimulationError, SpiceDataError, read_figures, read_wrdata, run_deck

CASES = Path(__file__).parent / "cases" / "measure"

BOLTZMANN = 1.380649e-23
HEADER    = " frequency       v(out)          v(out)          g              \n"
ROW       = " 1.00000000e+03  9.99960523e-01 -6.28293727e-03 -1.71449205e-04 \n"
ROW_NEXT  = " 1.00000000e+04  9.96067682e-01 -6.25847783e-02 -1.71115043e-02 \n"


def write(tmp_path, text):
    path = tmp_path / "data.out"
    path.write_text(text)
    return path


# ---- files written by ngspice -----------------------------------------------

def test_ac_vectors_are_complex():
    data = read_wrdata(CASES / "wrdata_ac.out", ["v(in)", "v(out)"])
    frequency = data["frequency"]
    expected = 1.0 / (1.0 + 2j * math.pi * frequency * 1e3 * 1e-9)

    assert frequency.size == 7
    assert np.iscomplexobj(data["v(out)"])
    np.testing.assert_allclose(data["v(in)"], 1.0)
    np.testing.assert_allclose(data["v(out)"], expected, rtol=1e-6)


def test_transient_vectors_are_real_and_names_ignore_case():
    data = read_wrdata(CASES / "wrdata_tran.out", ["v(inp)", "v(inn)", "v(outp)", "vd"])

    assert not np.iscomplexobj(data["vd"])
    assert data["time"][0] == 0.0
    assert data["time"].size == 59
    np.testing.assert_allclose(data["v(inp)"] + data["v(inn)"], 1.8, atol=1e-8)
    assert np.max(data["vd"]) == pytest.approx(0.1994818, rel=1e-6)


def test_gain_of_transient_record():
    data = read_wrdata(CASES / "wrdata_tran.out", ["v(inp)", "v(inn)", "vd"])
    vin = data["v(inp)"] - data["v(inn)"]
    expected = 1.0 / math.hypot(1.0, 2 * math.pi * 10e3 * 1e3 * 1e-9)

    gain = signed_gain(data["time"], vin, data["vd"], 10e3, periods=1)
    assert gain == pytest.approx(expected, rel=1e-4)


def test_noise_density_of_two_resistors():
    data = read_wrdata(CASES / "wrdata_noise.out", ["onoise_spectrum"])
    expected = math.sqrt(2 * 4 * BOLTZMANN * 300.15 * 1e3)

    assert data["onoise_spectrum"][0] == pytest.approx(expected, rel=1e-3)


def test_figures_from_print_and_meas():
    text = (CASES / "wrdata_tran.log").read_text()
    figures = read_figures(text, ["peak", "VMAX"])

    assert figures["peak"] == pytest.approx(0.1994818)
    assert figures["VMAX"] == pytest.approx(0.1994818)


# ---- figure errors ----------------------------------------------------------

def test_figure_not_a_number_raises():
    text = (CASES / "wrdata_tran.log").read_text()
    with pytest.raises(SpiceDataError, match="not a number"):
        read_figures(text, ["broken"])


def test_absent_figure_raises():
    with pytest.raises(SpiceDataError, match="not printed"):
        read_figures("peak = 1.0\n", ["peak", "trough"])


def test_conflicting_figure_raises():
    with pytest.raises(SpiceDataError, match="different values"):
        read_figures("peak = 1.0\npeak = 2.0\n", ["peak"])


def test_infinite_figure_raises():
    with pytest.raises(SpiceDataError, match="not finite"):
        read_figures("peak = inf\n", ["peak"])


# ---- file errors ------------------------------------------------------------

def test_missing_file_raises(tmp_path):
    with pytest.raises(SpiceDataError, match="no such file"):
        read_wrdata(tmp_path / "absent.out", ["g"])


def test_empty_file_raises(tmp_path):
    with pytest.raises(SpiceDataError, match="empty"):
        read_wrdata(write(tmp_path, ""), ["g"])


def test_header_without_rows_raises(tmp_path):
    with pytest.raises(SpiceDataError, match="no data rows"):
        read_wrdata(write(tmp_path, HEADER), ["g"])


def test_missing_vector_raises(tmp_path):
    with pytest.raises(SpiceDataError, match="no vector v\\(in\\)"):
        read_wrdata(write(tmp_path, HEADER + ROW), ["g", "v(in)"])


def test_short_row_raises(tmp_path):
    short = " 1.00000000e+04  9.96067682e-01 -6.25847783e-02\n"
    with pytest.raises(SpiceDataError, match=":3: 3 fields"):
        read_wrdata(write(tmp_path, HEADER + ROW + short), ["g"])


def test_garbled_row_raises(tmp_path):
    garbled = ROW_NEXT.replace("9.96067682e-01", "9.96O67682e-01")
    with pytest.raises(SpiceDataError, match="non-numeric"):
        read_wrdata(write(tmp_path, HEADER + ROW + garbled), ["g"])


@pytest.mark.parametrize("value", ["nan", "-nan", "inf"])
def test_nan_or_inf_raises(tmp_path, value):
    bad = ROW_NEXT.replace("-1.71115043e-02", value)
    with pytest.raises(SpiceDataError, match="NaN or infinite"):
        read_wrdata(write(tmp_path, HEADER + ROW + bad), ["g"])


def test_scale_not_increasing_raises(tmp_path):
    with pytest.raises(SpiceDataError, match="not increasing"):
        read_wrdata(write(tmp_path, HEADER + ROW_NEXT + ROW), ["g"])


def test_repeated_scale_raises(tmp_path):
    text = " frequency  g  frequency  h\n 1.0  2.0  1.0  3.0\n 2.0  2.0  2.0  3.0\n"
    with pytest.raises(SpiceDataError, match="wr_singlescale"):
        read_wrdata(write(tmp_path, text), ["g"])


def test_three_columns_of_one_name_raise(tmp_path):
    text = " time  g  g  g\n 1.0  2.0  3.0  4.0\n"
    with pytest.raises(SpiceDataError, match="3 adjacent columns"):
        read_wrdata(write(tmp_path, text), ["g"])


def test_synthetic_file_reads_back(tmp_path):
    data = read_wrdata(write(tmp_path, HEADER + ROW + ROW_NEXT), ["V(OUT)", "g"])

    np.testing.assert_allclose(data["frequency"], [1e3, 1e4])
    assert data["V(OUT)"][1] == pytest.approx(9.96067682e-01 - 6.25847783e-02j)
    assert data["g"][0] == pytest.approx(-1.71449205e-04)


def test_repeated_time_keeps_later_row(tmp_path):
    text = " time  v(a)\n 0.0  1.0\n 1.0  2.0\n 1.0  3.0\n 2.0  4.0\n"
    data = read_wrdata(write(tmp_path, text), ["v(a)"])
    assert list(data["time"]) == [0.0, 1.0, 2.0]
    assert list(data["v(a)"]) == [1.0, 3.0, 4.0]


def test_time_step_back_raises(tmp_path):
    text = " time  v(a)\n 0.0  1.0\n 2.0  2.0\n 1.0  3.0\n"
    with pytest.raises(SpiceDataError, match="not increasing"):
        read_wrdata(write(tmp_path, text), ["v(a)"])


def test_repeated_frequency_raises(tmp_path):
    text = " frequency  g\n 1.0  1.0\n 1.0  2.0\n"
    with pytest.raises(SpiceDataError, match="not increasing"):
        read_wrdata(write(tmp_path, text), ["g"])


# ---- batch runs ---------------------------------------------------------------

def test_batch_run_returns_the_output_and_keeps_the_log(tmp_path):
    output = run_deck(tmp_path, "divider", "* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n"
                                            ".control\nop\nprint v(b)\n.endc\n.end\n")
    assert read_figures(output, ["v(b)"])["v(b)"] == pytest.approx(0.75)
    assert (tmp_path / "divider.log").read_text().count("v(b)") >= 1


def test_batch_run_with_an_error_fails(tmp_path):
    with pytest.raises(SimulationError):
        run_deck(tmp_path, "broken", "* broken\nXBAD a b nosuchcell\n.op\n.end\n")


def test_batch_run_with_a_failing_exit_and_no_output_fails(tmp_path, monkeypatch):
    simulator = tmp_path / "bin" / "ngspice"
    simulator.parent.mkdir()
    simulator.write_text("#!/bin/sh\nexit 3\n")
    simulator.chmod(0o755)
    monkeypatch.setenv("PATH", f"{simulator.parent}:{os.environ['PATH']}")
    with pytest.raises(SimulationError):
        run_deck(tmp_path, "silent", "* silent\n.end\n")
    assert (tmp_path / "silent.log").read_text() == ""
