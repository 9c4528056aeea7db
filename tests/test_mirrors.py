# -----------------------------------------------------------------------------
# test_mirrors.py
# Bias block figures from synthetic simulator output
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from mellowpass import mirrors
from mellowpass.spicedata import SpiceDataError

CURRENTS = ["i(vm1)", "i(vm2)", "i(vm3)", "i(vm4)"]


def write_record(folder, columns, scale="time", points=201, stop=20e-6):
    """Writes bias.txt as the deck's wrdata does, each column a constant or
    a function of the scale."""
    axis = np.linspace(0, stop, points)
    names = [scale] + list(columns)
    values = [axis] + [column(axis) if callable(column) else np.full(points, column)
                       for column in columns.values()]
    lines = [" ".join(f"{name:>16}" for name in names)]
    lines += [" ".join(f"{value: .9e}" for value in row) for row in np.column_stack(values)]
    (folder / "bias.txt").write_text("\n".join(lines) + "\n")


def settled_record(folder, currents=(2.5e-6, 2.45e-6, 2.55e-6, 2.5e-6), levels=(1.8, 1e-7)):
    write_record(folder, dict(zip(CURRENTS, currents)) | dict(zip(mirrors.LEVELS, levels)))


# ---- figures -----------------------------------------------------------------

def test_currents_and_worst_error(tmp_path):
    settled_record(tmp_path, currents=(2.5e-6, 2.45e-6, 2.56e-6, 2.5e-6))
    found = mirrors.figures(tmp_path)
    assert [found[f"ib{k}_ua"] for k in range(1, 5)] == pytest.approx([2.5, 2.45, 2.56, 2.5])
    assert found["current_error_pct"] == pytest.approx(2.4)


def test_error_counts_both_signs(tmp_path):
    settled_record(tmp_path, currents=(2.4e-6, 2.5e-6, 2.5e-6, 2.6e-6))
    assert mirrors.figures(tmp_path)["current_error_pct"] == pytest.approx(4.0)


def test_mode_levels(tmp_path):
    settled_record(tmp_path, levels=(1.62, 2e-6))
    found = mirrors.figures(tmp_path)
    assert found["mode200_v"] == pytest.approx(1.62)
    assert found["mode50_v"] == pytest.approx(2e-6)


def test_final_value_after_a_settled_start(tmp_path):
    columns = dict(zip(CURRENTS, [2.5e-6] * 4)) | dict(zip(mirrors.LEVELS, (1.8, 0.0)))
    columns["i(vm2)"] = lambda time: 2.48e-6 + 0.1e-6 * np.exp(-time / 1e-7)
    write_record(tmp_path, columns)
    assert mirrors.figures(tmp_path)["ib2_ua"] == pytest.approx(2.48, rel=1e-6)


# ---- missing or doubtful data ------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(SpiceDataError, match="no such file"):
        mirrors.figures(tmp_path)


def test_missing_output_fails(tmp_path):
    write_record(tmp_path, dict(zip(CURRENTS[:3], [2.5e-6] * 3)) | dict(zip(mirrors.LEVELS, (1.8, 0.0))))
    with pytest.raises(SpiceDataError, match=r"i\(vm4\)"):
        mirrors.figures(tmp_path)


def test_record_without_time_fails(tmp_path):
    write_record(tmp_path, dict(zip(CURRENTS, [2.5e-6] * 4)) | dict(zip(mirrors.LEVELS, (1.8, 0.0))),
                 scale="frequency")
    with pytest.raises(SpiceDataError, match="no transient"):
        mirrors.figures(tmp_path)


def test_drifting_current_fails(tmp_path):
    columns = dict(zip(CURRENTS, [2.5e-6] * 4)) | dict(zip(mirrors.LEVELS, (1.8, 0.0)))
    columns["i(vm3)"] = lambda time: 2.5e-6 * (1 + time / 20e-6 * 1e-3)
    write_record(tmp_path, columns)
    with pytest.raises(SpiceDataError, match="still moves"):
        mirrors.figures(tmp_path)


def test_drifting_level_fails(tmp_path):
    columns = dict(zip(CURRENTS, [2.5e-6] * 4)) | dict(zip(mirrors.LEVELS, (1.8, 0.0)))
    columns["v(mode50)"] = lambda time: time / 20e-6 * 0.1
    write_record(tmp_path, columns)
    with pytest.raises(SpiceDataError, match="still moves"):
        mirrors.figures(tmp_path)


def test_reversed_current_fails(tmp_path):
    settled_record(tmp_path, currents=(2.5e-6, -2.5e-6, 2.5e-6, 2.5e-6))
    with pytest.raises(SpiceDataError, match="IB2"):
        mirrors.figures(tmp_path)


def test_too_short_a_record_fails(tmp_path):
    write_record(tmp_path, dict(zip(CURRENTS, [2.5e-6] * 4)) | dict(zip(mirrors.LEVELS, (1.8, 0.0))), points=3)
    with pytest.raises(SpiceDataError, match="too few"):
        mirrors.figures(tmp_path)


# ---- command -----------------------------------------------------------------

def test_main_prints_every_figure(tmp_path, monkeypatch, capsys):
    settled_record(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    mirrors.main()
    lines = capsys.readouterr().out.splitlines()
    names = [line.split(" = ")[0] for line in lines]
    assert names == ["ib1_ua", "ib2_ua", "ib3_ua", "ib4_ua", "current_error_pct", "mode200_v", "mode50_v"]
    assert "current_error_pct = 2" in lines


def test_main_without_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR"):
        mirrors.main()
