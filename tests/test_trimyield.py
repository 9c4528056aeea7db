# -----------------------------------------------------------------------------
# test_trimyield.py
# Process draws and the yield report, without the simulator
# -----------------------------------------------------------------------------

import itertools
import math

import numpy as np
import pytest

from mellowpass import blocks, model, modelbench, tester, trimyield
from mellowpass.model import Cell, Filter, NoiseDensity
from mellowpass.spicedata import read_figures

CORNER_FILES = {
    "parameters_fet_ss.spice": ".param sw_vth0_demo = {0.0+corner_factor*0.02}\n"
                               ".param sw_u0_demo = {1.0+corner_factor*-0.03} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,0.007,1)\n",
    "parameters_fet_ff.spice": ".param sw_vth0_demo = {0.0+corner_factor*-0.02}\n"
                               ".param sw_u0_demo = {1.0+corner_factor*0.04}\n",
    "parameters_res_high.spice": "* sheet resistance\n.param sw_rs_demo = {325.0+corner_factor*45.0}\n",
    "parameters_res_low.spice": ".param sw_rs_demo = {325.0+corner_factor*-48.0}\n",
    "parameters_cap_high.spice": ".param sw_ca_demo = {2e-15+corner_factor*2.3e-16}\n",
    "parameters_cap_low.spice": ".param sw_ca_demo = {2e-15+corner_factor*-2.2e-16}\n",
}


@pytest.fixture
def kit(tmp_path):
    for name, text in CORNER_FILES.items():
        (tmp_path / name).write_text(text)
    return tmp_path


def values(lines):
    found = {}
    for line in lines.splitlines():
        name, value = line.removeprefix(".param ").split(" = ")
        assert value.endswith(" + 0*agauss(0,1,1)")
        found[name] = float(value.split("}")[0].strip("{"))
    return found


# ---- draws -----------------------------------------------------------------------

def test_first_samples_sit_at_every_combination_of_the_corners():
    drawn = {tuple(trimyield.draw(seed).values()) for seed in range(1, 9)}
    assert drawn == set(itertools.product((-1.0, 1.0), repeat=3))


def test_later_samples_lie_between_the_corners_and_repeat_with_their_seed():
    for seed in range(9, 60):
        position = trimyield.draw(seed)
        assert all(-1.0 <= where <= 1.0 for where in position.values())
        assert position == trimyield.draw(seed)
    assert trimyield.draw(9) != trimyield.draw(10)


def test_seed_zero_is_refused():
    with pytest.raises(trimyield.YieldError):
        trimyield.draw(0)


# ---- process lines ---------------------------------------------------------------

def test_slow_end_takes_the_slow_files_offsets(kit):
    lines = values(trimyield.process_lines(kit, {"fet": 1.0, "res": 1.0, "cap": 1.0}))
    assert lines == pytest.approx({"sw_vth0_demo": 0.02, "sw_u0_demo": 0.97, "sw_rs_demo": 370.0,
                                   "sw_ca_demo": 2.23e-15})


def test_fast_side_scales_the_fast_files_offsets(kit):
    lines = values(trimyield.process_lines(kit, {"fet": -0.5, "res": -0.25, "cap": 0.0}))
    assert lines == pytest.approx({"sw_vth0_demo": -0.01, "sw_u0_demo": 1.02, "sw_rs_demo": 313.0,
                                   "sw_ca_demo": 2e-15})


def test_position_beyond_a_corner_is_refused(kit):
    with pytest.raises(trimyield.YieldError):
        trimyield.process_lines(kit, {"fet": 1.2, "res": 0.0, "cap": 0.0})


def test_unread_parameter_line_is_refused(kit):
    (kit / "parameters_res_high.spice").write_text(".param sw_rs_demo = 370\n")
    with pytest.raises(trimyield.YieldError):
        trimyield.process_lines(kit, {"fet": 0.0, "res": 0.5, "cap": 0.0})


def test_kit_folder_is_taken_from_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param corner_factor=1\n.include /kit/continuous/parameters_fet_tt.spice\n")
    assert str(trimyield.kit_folder(header)) == "/kit/continuous"
    header.write_text(".param corner_factor=1\n")
    with pytest.raises(trimyield.YieldError):
        trimyield.kit_folder(header)


# ---- report ------------------------------------------------------------------------

def write_sample(folder, number, trimmed, error, bw50=0, prefix="tt"):
    sample = folder / f"{prefix}_sample_{number}"
    sample.mkdir()
    (sample / "command.log").write_text(
        f"bw50 = {bw50}\nfet_position = 0.5\nres_position = -1.0000\ncap_position = 0.1\ncode = 7\n"
        f"fc_error_pct = {error}\ntrimmed = {trimmed}\n")


def test_report_counts_the_yield_and_lists_every_miss(tmp_path, capsys):
    write_sample(tmp_path, 1, 1, 0.4)
    write_sample(tmp_path, 2, 0, -3.4)
    write_sample(tmp_path, 10, 1, 1.2)
    write_sample(tmp_path, 11, 0, 3.1)
    assert trimyield.report(tmp_path) == {0: (2, 4)}
    printed = capsys.readouterr().out
    assert "200 kHz mode: 2 of 4 samples (50.0%)" in printed
    assert "50 kHz" not in printed
    assert "miss tt_sample_2" in printed and "error -3.4 %" in printed
    assert "miss tt_sample_11" in printed and "miss tt_sample_10" not in printed


def test_report_gives_each_mode_its_own_yield(tmp_path, capsys):
    write_sample(tmp_path, 1, 1, 0.4)
    write_sample(tmp_path, 2, 1, -1.4)
    write_sample(tmp_path, 1, 0, 3.6, bw50=1, prefix="tt_bw50_1.0")
    write_sample(tmp_path, 2, 1, 0.2, bw50=1, prefix="tt_bw50_1.0")
    write_sample(tmp_path, 3, 1, 0.9, bw50=1, prefix="tt_bw50_1.0")
    assert trimyield.report(tmp_path) == {0: (2, 2), 1: (2, 3)}
    printed = capsys.readouterr().out.splitlines()
    assert printed[0].endswith("200 kHz mode: 2 of 2 samples (100.0%)")
    assert printed[1].endswith("50 kHz mode: 2 of 3 samples (66.7%)")
    assert printed[2].startswith("  miss tt_bw50_1.0_sample_1:") and printed[2].endswith("error 3.6 %")
    assert len(printed) == 3


@pytest.mark.parametrize("line", ["", "bw50 = 2\n", "bw50 = 0.5\n", "bw50 = fifty\n"])
def test_sample_without_its_mode_fails_the_report(tmp_path, line):
    write_sample(tmp_path, 1, 1, 0.4)
    sample = tmp_path / "tt_sample_2"
    sample.mkdir()
    (sample / "command.log").write_text(line + "code = 3\nfc_error_pct = 0.1\ntrimmed = 1\n")
    with pytest.raises(trimyield.YieldError):
        trimyield.report(tmp_path)


def test_report_of_no_samples_fails(tmp_path):
    with pytest.raises(trimyield.YieldError):
        trimyield.report(tmp_path)


@pytest.mark.parametrize("line", ["", "trimmed = 0.5\n", "trimmed = yes\n"])
def test_sample_without_its_figure_fails_the_report(tmp_path, line):
    write_sample(tmp_path, 1, 1, 0.4)
    sample = tmp_path / "tt_sample_2"
    sample.mkdir()
    (sample / "command.log").write_text("bw50 = 0\ncode = 3\n" + line)
    with pytest.raises(trimyield.YieldError):
        trimyield.report(tmp_path)


# ---- command benches outside sign-off -------------------------------------------

def test_yield_bench_refuses_to_run_outside_sign_off(monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    with pytest.raises(SystemExit):
        trimyield.main()


def test_model_bench_refuses_to_run_outside_sign_off(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        modelbench.main()


# ---- both benches on model filters in place of the block runs -------------------

GM = 14e-6
C1 = 12e-12 + np.arange(model.CODES) * 0.3e-12
# places the 200 kHz cutoff between codes 12 and 13
SCALE = math.sqrt(2) * GM / (2 * math.pi * C1[12]) / 201e3


def butterworth(bw50, scale_50k=0.25, gm_change=1.0):
    gm = GM * gm_change * (scale_50k if bw50 else 1.0)
    noise = NoiseDensity(white=1e-15, corner=2e3)
    cells = tuple(Cell(gm=gm, go=gm / 280, g3=-6e-6, noise=noise, offset=1e-3) for _ in range(4))
    return Filter(cells=cells, c1=C1 * SCALE, c2=2 * C1 * SCALE, bw50=bw50)


@pytest.fixture
def runs(tmp_path, monkeypatch, kit):
    """Sign-off environment of one run whose block runs return ideal filters.
    Every call of the block runs is logged with its mode."""
    header = tmp_path / "header.spice"
    header.write_text(f".include {kit}/parameters_fet_tt.spice\n")
    for name, value in (("DIR", tmp_path), ("HEADER", header), ("NETLIST", tmp_path / "cells.spice"),
                        ("SEED", "3"), ("VDD", "1.8"), ("TEMP", "27")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    calls = []

    def start(bw50, **circuit):
        if bw50 is None:
            monkeypatch.delenv("SIGNOFF_BW50", raising=False)
        else:
            monkeypatch.setenv("SIGNOFF_BW50", bw50)

        def characterise(folder, name, supplies, temp, bw50, full=True, process=""):
            calls.append(("blocks", bw50))
            return {supply: butterworth(bw50, **circuit) for supply in supplies}

        def ac_cutoff(folder, code, bw50):
            calls.append(("ac", bw50))
            return model.cutoff(butterworth(bw50, **circuit), code) * 1.01

        monkeypatch.setattr(blocks, "characterise", characterise)
        monkeypatch.setattr(tester, "ac_cutoff", ac_cutoff)
        return calls

    return start


@pytest.mark.parametrize("bw50, target", [(None, 200e3), ("0", 200e3), ("1", 50e3), ("1.0", 50e3)])
def test_yield_sample_trims_to_the_modes_target(runs, capsys, bw50, target):
    calls = runs(bw50)
    trimyield.main()
    found = read_figures(capsys.readouterr().out, ["bw50", "code", "fc_error_pct", "trimmed"])
    mode = int(target == 50e3)
    assert calls == [("blocks", mode)]
    assert found["bw50"] == mode
    assert found["code"] in (12, 13)
    assert abs(found["fc_error_pct"]) < 1.3
    assert found["trimmed"] == 1


@pytest.mark.parametrize("circuit", [{"scale_50k": 1.0}, {"gm_change": 2.0}, {"gm_change": 0.5}])
def test_yield_sample_off_the_50khz_mode_misses(runs, capsys, circuit):
    # scale_50k 1 is a 200 kHz filter trimmed as a 50 kHz one
    runs("1", **circuit)
    trimyield.main()
    found = read_figures(capsys.readouterr().out, ["fc_error_pct", "trimmed"])
    assert abs(found["fc_error_pct"]) > 3
    assert found["trimmed"] == 0


def test_yield_sample_takes_the_worst_supply(runs, monkeypatch, capsys):
    runs("0")

    # only the low supply runs 5% fast
    def characterise(folder, name, supplies, temp, bw50, full=True, process=""):
        return {supply: butterworth(bw50, gm_change=1.05 if supply == 1.62 else 1.0) for supply in supplies}

    monkeypatch.setattr(blocks, "characterise", characterise)
    trimyield.main()
    found = read_figures(capsys.readouterr().out,
                         ["fc_error_1p62_pct", "fc_error_1p80_pct", "fc_error_pct", "trimmed"])
    assert found["fc_error_1p62_pct"] == pytest.approx(105 * (1 + found["fc_error_1p80_pct"] / 100) - 100, abs=1e-3)
    assert found["fc_error_pct"] == found["fc_error_1p62_pct"]
    assert found["fc_error_pct"] > 3
    assert found["trimmed"] == 0


@pytest.mark.parametrize("bench", [trimyield.main, modelbench.main])
def test_bad_mode_fails_both_benches_before_any_block_run(runs, bench):
    calls = runs("2")
    with pytest.raises(tester.TesterError):
        bench()
    assert calls == []


@pytest.mark.parametrize("bw50, target", [(None, 200e3), ("1", 50e3)])
def test_model_bench_compares_in_the_runs_mode(runs, capsys, bw50, target):
    calls = runs(bw50)
    modelbench.main()
    found = read_figures(capsys.readouterr().out,
                         ["bw50", "code", "fc_khz", "fc_transistor_khz", "fc_agreement_pct", "max_step_pct"])
    mode = int(target == 50e3)
    assert calls == [("blocks", mode), ("blocks", mode), ("ac", mode)]
    assert found["bw50"] == mode
    assert found["code"] in (12, 13)
    assert found["fc_khz"] * 1e3 == pytest.approx(target, rel=0.013)
    # the stand-in transistors read 1% above the model
    assert found["fc_agreement_pct"] == pytest.approx(100 / 1.01 - 100, abs=1e-3)
    assert 2.0 < found["max_step_pct"] < 2.5
