# -----------------------------------------------------------------------------
# test_arrays.py
# Capacitor array figures from synthetic simulator output
# -----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from mellowpass import arrays
from mellowpass.arrays import ArrayError
from mellowpass.spicedata import SpiceDataError

BENCH = 2.3e-12
UNIT = 0.28e-12


def write_code(path, node, frequency=arrays.FREQUENCY_HZ):
    """One AC point of both source currents, as wrdata writes it with
    wr_singlescale and wr_vecnames, for node capacitances {side: F}."""
    omega = 2 * math.pi * frequency
    values = [frequency]
    for side in ("p", "n"):
        current = -1j * omega * node[side]
        values += [current.real, current.imag]
    names = ["frequency", "i(vp)", "i(vp)", "i(vn)", "i(vn)"]
    path.write_text(" ".join(f"{name:>16}" for name in names) + "\n"
                    + " ".join(f"{value: .12e}" for value in values) + "\n")


def write_run(folder, array_p, array_n, bench=BENCH):
    """A bench run's files: the log line of the bench capacitor and a file a
    code, from the array's own capacitance of each side at every code."""
    (folder / "run.log").write_text(f"cbench = {bench:.6e}\n")
    for code, (p, n) in enumerate(zip(array_p, array_n)):
        write_code(folder / f"code_{code}", {"p": p + bench, "n": n + bench})


def binary(fixed=42, unit=UNIT):
    return np.array([(fixed + code) * unit for code in range(arrays.CODES)])


# ---- figures -------------------------------------------------------------------

def test_even_steps(tmp_path):
    array = binary()
    write_run(tmp_path, array, array)
    figures = arrays.figures(tmp_path)
    assert figures["step_pct"] == pytest.approx(100 * UNIT / (42 * UNIT + BENCH), rel=1e-6)
    assert figures["balance_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["c_code0_p_pf"] == pytest.approx(42 * 0.28, rel=1e-6)
    assert figures["c_code31_n_pf"] == pytest.approx(73 * 0.28, rel=1e-6)
    assert figures["mean_step_p_ff"] == pytest.approx(280, rel=1e-6)


def test_largest_step_of_either_side_against_its_lower_code(tmp_path):
    array_p, array_n = binary(), binary()
    array_n[16:] += 0.1e-12
    write_run(tmp_path, array_p, array_n)
    figures = arrays.figures(tmp_path)
    assert figures["step_pct"] == pytest.approx(100 * (UNIT + 0.1e-12) / (array_n[15] + BENCH), rel=1e-6)
    assert figures["balance_pct"] == pytest.approx(100 * 0.1e-12 / (array_n[16] - 0.05e-12), rel=1e-6)


def test_falling_step_counts_by_size(tmp_path):
    array = binary()
    array[8:] -= 0.9e-12
    write_run(tmp_path, array, array)
    assert arrays.figures(tmp_path)["step_pct"] == pytest.approx(
        100 * (0.9e-12 - UNIT) / (array[7] + BENCH), rel=1e-6)


def test_nonlinearity_of_even_steps_is_zero(tmp_path):
    write_run(tmp_path, binary(), binary())
    figures = arrays.figures(tmp_path)
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-6)
    assert figures["dnl_p_lsb"] == pytest.approx(0, abs=1e-6)


def test_nonlinearity_of_a_wide_major_step(tmp_path):
    array_p, array_n = binary(), binary()
    array_n[16:] += 0.1 * UNIT
    write_run(tmp_path, array_p, array_n)
    figures = arrays.figures(tmp_path)
    mean = (31 * UNIT + 0.1 * UNIT) / 31
    assert figures["dnl_n_lsb"] == pytest.approx((UNIT + 0.1 * UNIT) / mean - 1, rel=1e-6)
    assert figures["dnl_p_lsb"] == pytest.approx(0, abs=1e-6)
    assert figures["dnl_lsb"] == figures["dnl_n_lsb"]


def test_nonlinearity_counts_a_short_step(tmp_path):
    array = binary()
    array[8:] -= 0.3 * UNIT
    write_run(tmp_path, array, array)
    mean = (31 * UNIT - 0.3 * UNIT) / 31
    assert arrays.figures(tmp_path)["dnl_lsb"] == pytest.approx(1 - 0.7 * UNIT / mean, rel=1e-6)


def test_array_that_does_not_grow(tmp_path):
    array = binary()[::-1].copy()
    write_run(tmp_path, array, binary())
    with pytest.raises(ArrayError, match="mean step"):
        arrays.figures(tmp_path)


def test_unbalanced_sides(tmp_path):
    write_run(tmp_path, binary(), binary() * 1.01)
    assert arrays.figures(tmp_path)["balance_pct"] == pytest.approx(100 * 0.01 / 1.005, rel=1e-6)


def test_main_prints_every_figure(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, binary(), binary())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    arrays.main([])
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names == ["step_pct", "balance_pct", "dnl_lsb", "c_code0_p_pf", "c_code31_p_pf", "mean_step_p_ff",
                     "dnl_p_lsb", "c_code0_n_pf", "c_code31_n_pf", "mean_step_n_ff", "dnl_n_lsb"]


# ---- missing or unusable data --------------------------------------------------

def test_missing_code(tmp_path):
    write_run(tmp_path, binary(), binary())
    (tmp_path / "code_17").unlink()
    with pytest.raises(ArrayError, match="code 17"):
        arrays.figures(tmp_path)


def test_unparsed_file(tmp_path):
    write_run(tmp_path, binary(), binary())
    (tmp_path / "code_3").write_text("frequency i(vp) i(vp) i(vn) i(vn)\n2e5 nan-ish 0 0 0\n")
    with pytest.raises(SpiceDataError):
        arrays.figures(tmp_path)


def test_missing_current(tmp_path):
    write_run(tmp_path, binary(), binary())
    (tmp_path / "code_0").write_text("frequency i(vp) i(vp)\n2e5 0 -1e-6\n")
    with pytest.raises(SpiceDataError, match="i\\(vn\\)"):
        arrays.figures(tmp_path)


def test_wrong_frequency(tmp_path):
    write_run(tmp_path, binary(), binary())
    write_code(tmp_path / "code_5", {"p": 13e-12, "n": 13e-12}, frequency=100e3)
    with pytest.raises(ArrayError, match="not 200000"):
        arrays.figures(tmp_path)


def test_real_current(tmp_path):
    write_run(tmp_path, binary(), binary())
    (tmp_path / "code_9").write_text("frequency i(vp) i(vn)\n2e5 -1e-6 -1e-6\n")
    with pytest.raises(ArrayError, match="not complex"):
        arrays.figures(tmp_path)


def test_no_bench_capacitor_in_log(tmp_path):
    write_run(tmp_path, binary(), binary())
    (tmp_path / "run.log").write_text("No. of Data Rows : 1\n")
    with pytest.raises(SpiceDataError, match="cbench"):
        arrays.figures(tmp_path)


def test_no_log(tmp_path):
    write_run(tmp_path, binary(), binary())
    (tmp_path / "run.log").unlink()
    with pytest.raises(SpiceDataError, match="run.log"):
        arrays.figures(tmp_path)


def test_array_below_bench_capacitor(tmp_path):
    array = binary()
    array[4] = -0.1e-12
    write_run(tmp_path, array, binary())
    with pytest.raises(ArrayError, match="side p at code 4"):
        arrays.figures(tmp_path)
