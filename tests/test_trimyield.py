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

# ---- a kit-like library -----------------------------------------------------------
# name: (typical, slow or high offset, fast or low offset), by family
PARAMETERS = {
    "fet": {
        "sw_tox_lv_corner": (4.148e-9, 1.52e-10, -1.48e-10),
        "sw_polycd": (0.0, 5.5e-9, -5.5e-9),
        "sw_activecd": (0.0, 2.25e-8, -2.25e-8),
        "sw_vth0_sky130_fd_pr__nfet_01v8": (0.0, 0.015, -0.015),
        "sw_vth0_sky130_fd_pr__nfet_01v8_lvt": (0.0, 0.019, -0.019),
        "sw_vth0_sky130_fd_pr__pfet_01v8": (0.0, -0.01, 0.01),
        "sw_vth0_sky130_fd_pr__pfet_01v8_lvt": (0.0, -0.09, 0.09),
        "sw_u0_sky130_fd_pr__nfet_01v8": (1.0, -0.02, 0.03),
    },
    "res": {
        "sw_sky130_fd_pr__res_high_po_rs": (325.0, 45.0, -48.0),
    },
    "cap": {
        "sw_li_cap": (1.0, 1.55, -0.5),
        "sw_cap_mim_ca": (2e-15, 2.3e-16, -2.2e-16),
        "sw_cap_mim_dw": (1.5e-7, 9.5e-8, -9.5e-8),
    },
}
FILES = {
    "fet": ("parameters_fet_tt.spice", "parameters_fet_ss.spice", "parameters_fet_ff.spice"),
    "res": ("parameters_res_nom.spice", "parameters_res_high.spice", "parameters_res_low.spice"),
    "cap": ("parameters_cap_nom.spice", "parameters_cap_high.spice", "parameters_cap_low.spice"),
}
# a random term as the kit writes it, which the readers must pass over
KIT_TERM = " + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.035,1)"

GLOBAL = """* global parameters
.param
+ sw_tox_lv_nom = 4.148E-09
+ sw_tox_lv = {sw_tox_lv_corner+sw_tox_lv_mc}
.param
+ sw_tox_lv_mc = 0
+ sw_vth0_sky130_fd_pr__nfet_01v8_mc = 0
+ sw_vth0_sky130_fd_pr__nfet_01v8_lvt_mc = 0
+ sw_vth0_sky130_fd_pr__pfet_01v8_mc = 0
+ sw_vth0_sky130_fd_pr__pfet_01v8_lvt_mc = 0 ;  lvt
+ sw_pw_rs_mc = 1
*    statistics{
*       mismatch{
*          vary mm_z1 dist=gauss std=mismatch_factor
*       }
*    }
*    statistics{
*       process{
*          vary sw_tox_lv_mc             dist=gauss   std=0.375e-10*process_mc_factor
*          vary sw_polycd                dist=gauss   std=1.5e-9*process_mc_factor
*          vary sw_li_cap                dist=lnorm   std=0.1*process_mc_factor
*          vary sw_pw_rs_mc              dist=gauss   std=6.6*process_mc_factor       percent=yes
*          vary sw_vth0_sky130_fd_pr__nfet_01v8_lvt_mc      dist=gauss   std=0.006*process_mc_factor
*          vary sw_vth0_sky130_fd_pr__pfet_01v8_lvt_mc      dist=gauss   std=0.023*process_mc_factor
*          vary sw_cap_mim_ca            dist=gauss   std=2.7*process_mc_factor       percent=yes
*          vary sw_sky130_fd_pr__res_high_po_rs           dist=gauss   std=3.5*process_mc_factor       percent=yes
*       }
*    }
"""
VARIED = ["sw_tox_lv_mc", "sw_polycd", "sw_li_cap", "sw_pw_rs_mc", "sw_vth0_sky130_fd_pr__nfet_01v8_lvt_mc",
          "sw_vth0_sky130_fd_pr__pfet_01v8_lvt_mc", "sw_cap_mim_ca", "sw_sky130_fd_pr__res_high_po_rs"]


def write_kit(folder):
    for family, parameters in PARAMETERS.items():
        for column, name in enumerate(FILES[family]):
            lines = [f"* {name}"]
            for parameter, values in parameters.items():
                offset = values[column] if column else 0.0
                lines.append(f".param {parameter} = {{{values[0]!r}+corner_factor*{offset!r}}}"
                             + (KIT_TERM if parameter.endswith("_rs") else ""))
            (folder / name).write_text("\n".join(lines) + "\n")
    (folder / trimyield.STATISTICS).write_text(GLOBAL)
    return folder


@pytest.fixture
def kit(tmp_path):
    return write_kit(tmp_path)


def values(lines):
    found = {}
    for line in lines.splitlines():
        name, value = line.removeprefix(".param ").split(" = ")
        assert value.endswith(" + 0*agauss(0,1,1)")
        found[name] = float(value.split("}")[0].strip("{"))
    return found


# ---- box draws -------------------------------------------------------------------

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


# ---- box lines -------------------------------------------------------------------

def test_slow_end_takes_the_slow_files_offsets(kit):
    lines = values(trimyield.parameter_lines(trimyield.box_values(kit, {"fet": 1.0, "res": 1.0, "cap": 1.0})))
    assert len(lines) == 12
    assert lines["sw_vth0_sky130_fd_pr__nfet_01v8"] == pytest.approx(0.015)
    assert lines["sw_u0_sky130_fd_pr__nfet_01v8"] == pytest.approx(0.98)
    assert lines["sw_sky130_fd_pr__res_high_po_rs"] == pytest.approx(370.0)
    assert lines["sw_cap_mim_ca"] == pytest.approx(2.23e-15)


def test_fast_side_scales_the_fast_files_offsets(kit):
    lines = values(trimyield.parameter_lines(trimyield.box_values(kit, {"fet": -0.5, "res": -0.25, "cap": 0.0})))
    assert lines["sw_vth0_sky130_fd_pr__pfet_01v8_lvt"] == pytest.approx(0.045)
    assert lines["sw_u0_sky130_fd_pr__nfet_01v8"] == pytest.approx(1.015)
    assert lines["sw_sky130_fd_pr__res_high_po_rs"] == pytest.approx(313.0)
    assert lines["sw_cap_mim_ca"] == pytest.approx(2e-15)


def test_position_beyond_a_corner_is_refused(kit):
    with pytest.raises(trimyield.YieldError):
        trimyield.box_values(kit, {"fet": 1.2, "res": 0.0, "cap": 0.0})


def test_unread_parameter_line_is_refused(kit):
    (kit / "parameters_res_high.spice").write_text(".param sw_rs_demo = 370\n")
    with pytest.raises(trimyield.YieldError):
        trimyield.box_values(kit, {"fet": 0.0, "res": 0.5, "cap": 0.0})


def test_kit_folder_is_taken_from_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param corner_factor=1\n.include /kit/continuous/parameters_fet_tt.spice\n")
    assert str(trimyield.kit_folder(header)) == "/kit/continuous"
    header.write_text(".param corner_factor=1\n")
    with pytest.raises(trimyield.YieldError):
        trimyield.kit_folder(header)


def test_header_parameter_is_read_or_refused(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_PR_SWITCH=0\n.param process_mc_factor=1.5\n")
    assert trimyield.header_parameter(header, "process_mc_factor") == 1.5
    header.write_text(".param MC_PR_SWITCH=0\n")
    with pytest.raises(trimyield.YieldError):
        trimyield.header_parameter(header, "process_mc_factor")


# ---- kit statistics ----------------------------------------------------------------

def test_statistics_are_read_from_the_process_block_alone(kit):
    statistics = trimyield.kit_statistics(kit)
    assert [entry[0] for entry in statistics] == VARIED
    assert statistics[0] == ("sw_tox_lv_mc", "gauss", 0.375e-10, False)
    assert statistics[2] == ("sw_li_cap", "lnorm", 0.1, False)
    assert statistics[7] == ("sw_sky130_fd_pr__res_high_po_rs", "gauss", 3.5, True)


def test_typical_values_come_from_the_typical_and_global_files(kit):
    typical = trimyield.typical_values(kit)
    assert typical["sw_sky130_fd_pr__res_high_po_rs"] == 325.0
    assert typical["sw_vth0_sky130_fd_pr__pfet_01v8_lvt_mc"] == 0.0
    assert typical["sw_pw_rs_mc"] == 1.0
    assert "sw_tox_lv" not in typical


def test_kit_draw_applies_each_distribution_to_the_seeds_deviates(kit):
    typical = trimyield.typical_values(kit)
    for seed in (9, 10, 200):
        drawn = trimyield.kit_values(kit, seed, 1.0)
        assert list(drawn) == VARIED
        deviates = {
            "sw_tox_lv_mc": drawn["sw_tox_lv_mc"] / 0.375e-10,
            "sw_polycd": drawn["sw_polycd"] / 1.5e-9,
            "sw_li_cap": math.log(drawn["sw_li_cap"]) / 0.1,
            "sw_pw_rs_mc": (drawn["sw_pw_rs_mc"] - 1) / 0.066,
            "sw_vth0_sky130_fd_pr__nfet_01v8_lvt_mc": drawn["sw_vth0_sky130_fd_pr__nfet_01v8_lvt_mc"] / 0.006,
            "sw_vth0_sky130_fd_pr__pfet_01v8_lvt_mc": drawn["sw_vth0_sky130_fd_pr__pfet_01v8_lvt_mc"] / 0.023,
            "sw_cap_mim_ca": (drawn["sw_cap_mim_ca"] / typical["sw_cap_mim_ca"] - 1) / 0.027,
            "sw_sky130_fd_pr__res_high_po_rs": (drawn["sw_sky130_fd_pr__res_high_po_rs"] / 325 - 1) / 0.035,
        }
        expected = np.random.default_rng(seed).standard_normal(len(VARIED))
        assert [deviates[name] for name in VARIED] == pytest.approx(list(expected), rel=1e-9, abs=1e-12)


def test_kit_draw_repeats_with_its_seed_and_differs_between_seeds(kit):
    assert trimyield.kit_values(kit, 9, 1.0) == trimyield.kit_values(kit, 9, 1.0)
    assert trimyield.kit_values(kit, 9, 1.0) != trimyield.kit_values(kit, 10, 1.0)
    with pytest.raises(trimyield.YieldError):
        trimyield.kit_values(kit, 0, 1.0)


def test_kit_draw_scales_with_the_headers_factor(kit):
    single, double = trimyield.kit_values(kit, 11, 1.0), trimyield.kit_values(kit, 11, 2.0)
    assert double["sw_polycd"] == pytest.approx(2 * single["sw_polycd"])
    sheet = "sw_sky130_fd_pr__res_high_po_rs"
    assert double[sheet] - 325 == pytest.approx(2 * (single[sheet] - 325))
    assert math.log(double["sw_li_cap"]) == pytest.approx(2 * math.log(single["sw_li_cap"]))


def test_kit_draws_spread_as_stated(kit):
    drawn = [trimyield.kit_values(kit, seed, 1.0) for seed in range(9, 2009)]
    sheet = np.array([values["sw_sky130_fd_pr__res_high_po_rs"] for values in drawn])
    threshold = np.array([values["sw_vth0_sky130_fd_pr__pfet_01v8_lvt_mc"] for values in drawn])
    assert sheet.mean() == pytest.approx(325, rel=0.005)
    assert sheet.std() == pytest.approx(0.035 * 325, rel=0.05)
    assert abs(threshold.mean()) < 0.002
    assert threshold.std() == pytest.approx(0.023, rel=0.05)


@pytest.mark.parametrize("old, new", [
    ("std=1.5e-9*process_mc_factor", "std=1.5e-9"),
    ("dist=lnorm   std=0.1*process_mc_factor", "dist=unif   std=0.1*process_mc_factor"),
    ("dist=lnorm   std=0.1*process_mc_factor", "dist=lnorm   std=0.1*process_mc_factor percent=yes"),
    ("vary sw_tox_lv_mc", "vary sw_polycd"),
    ("vary sw_pw_rs_mc", "vary sw_nowhere_mc"),
    ("process{", "corner{"),
])
def test_unreadable_statistics_are_refused(kit, old, new):
    path = kit / trimyield.STATISTICS
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(trimyield.YieldError):
        trimyield.kit_values(kit, 9, 1.0)


def test_kit_lines_restate_only_the_varied_parameters(kit):
    lines = values(trimyield.parameter_lines(trimyield.kit_values(kit, 12, 1.0)))
    assert list(lines) == VARIED
    assert lines == pytest.approx(trimyield.kit_values(kit, 12, 1.0), rel=1e-8)


# ---- process points and their figures ---------------------------------------------

def test_corner_samples_ignore_the_method(kit):
    for method in trimyield.METHODS:
        kind, position, placed = trimyield.process_point(kit, 8, method, 1.0)
        assert kind == "corner" and position == {"fet": 1.0, "res": 1.0, "cap": 1.0}
        assert placed == trimyield.box_values(kit, position)


def test_later_samples_follow_the_method(kit):
    kind, position, placed = trimyield.process_point(kit, 9, "box", 1.0)
    assert kind == "box" and position == trimyield.draw(9)
    assert placed == trimyield.box_values(kit, position)
    kind, position, placed = trimyield.process_point(kit, 9, "kit", 1.0)
    assert kind == "kit" and position is None
    assert placed == trimyield.kit_values(kit, 9, 1.0)
    with pytest.raises(trimyield.YieldError):
        trimyield.process_point(kit, 9, "uniform", 1.0)


def test_figures_of_the_slow_high_corner(kit):
    figures = trimyield.process_figures(kit, trimyield.box_values(kit, trimyield.draw(8)))
    assert figures == pytest.approx({
        "vth_shift_nfet_01v8_mv": 15.0, "vth_shift_nfet_01v8_lvt_mv": 19.0, "vth_shift_pfet_01v8_mv": -10.0,
        "vth_shift_pfet_01v8_lvt_mv": -90.0, "tox_lv_nm": 4.3, "polycd_nm": 5.5, "activecd_nm": 22.5,
        "res_high_po_rs_ohm": 370.0, "mim_ca_ff_um2": 2.23, "mim_dw_nm": 245.0})


def test_figures_of_a_kit_draw_add_the_monte_carlo_share(kit):
    drawn = trimyield.kit_values(kit, 13, 1.0)
    figures = trimyield.process_figures(kit, drawn)
    assert figures["vth_shift_nfet_01v8_lvt_mv"] == pytest.approx(1e3 * drawn["sw_vth0_sky130_fd_pr__nfet_01v8_lvt_mc"])
    assert figures["vth_shift_nfet_01v8_mv"] == 0.0
    assert figures["tox_lv_nm"] == pytest.approx(4.148 + 1e9 * drawn["sw_tox_lv_mc"])
    assert figures["res_high_po_rs_ohm"] == pytest.approx(drawn["sw_sky130_fd_pr__res_high_po_rs"])
    assert figures["mim_dw_nm"] == pytest.approx(150.0)


def test_figure_of_a_parameter_the_kit_lacks_is_refused(kit):
    path = kit / "parameters_cap_nom.spice"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if "mim_dw" not in line) + "\n")
    with pytest.raises(trimyield.YieldError):
        trimyield.process_figures(kit, trimyield.kit_values(kit, 9, 1.0))


# ---- report ------------------------------------------------------------------------

KIT_FIGURES = "".join(f"{figure} = 1.5\n" for figure in trimyield.FIGURES)


def write_sample(folder, number, trimmed, error, bw50=0, prefix="tt", kind=None):
    kind = kind or ("corner" if number <= 8 else "box")
    drawn = KIT_FIGURES if kind == "kit" else "fet_position = 0.5\nres_position = -1.0000\ncap_position = 0.1\n"
    sample = folder / f"{prefix}_sample_{number}"
    sample.mkdir()
    (sample / "command.log").write_text(
        f"bw50 = {bw50}\nprocess = {kind}\n{drawn}code = 7\nfc_error_pct = {error}\ntrimmed = {trimmed}\n")


def test_report_counts_the_yield_and_lists_every_miss(tmp_path, capsys):
    write_sample(tmp_path, 1, 1, 0.4)
    write_sample(tmp_path, 2, 0, -3.4)
    write_sample(tmp_path, 10, 1, 1.2)
    write_sample(tmp_path, 11, 0, 3.1)
    assert trimyield.report(tmp_path) == {0: (2, 4)}
    printed = capsys.readouterr().out
    assert "200 kHz mode, process uniform between the corners: 2 of 4 samples (50.0%)" in printed
    assert "50 kHz" not in printed
    assert "miss tt_sample_2 (corner): fet 0.5, res -1, cap 0.1, code 7, error -3.4 %" in printed
    assert "miss tt_sample_11 (box)" in printed and "miss tt_sample_10" not in printed


def test_report_gives_each_mode_its_own_yield(tmp_path, capsys):
    write_sample(tmp_path, 1, 1, 0.4)
    write_sample(tmp_path, 2, 1, -1.4)
    write_sample(tmp_path, 1, 0, 3.6, bw50=1, prefix="tt_bw50_1.0")
    write_sample(tmp_path, 2, 1, 0.2, bw50=1, prefix="tt_bw50_1.0")
    write_sample(tmp_path, 9, 1, 0.9, bw50=1, prefix="tt_bw50_1.0", kind="kit")
    assert trimyield.report(tmp_path) == {0: (2, 2), 1: (2, 3)}
    printed = capsys.readouterr().out.splitlines()
    assert printed[0].endswith("200 kHz mode, process at the corners: 2 of 2 samples (100.0%)")
    assert printed[1].endswith("50 kHz mode, process from the kit's statistics: 2 of 3 samples (66.7%)")
    assert printed[2].startswith("  miss tt_bw50_1.0_sample_1 (corner):") and printed[2].endswith("error 3.6 %")
    assert len(printed) == 3


def test_report_of_a_kit_run_lists_each_misses_figures(tmp_path, capsys):
    write_sample(tmp_path, 1, 1, 0.4)
    write_sample(tmp_path, 9, 1, 0.4, kind="kit")
    write_sample(tmp_path, 10, 0, -3.2, kind="kit")
    assert trimyield.report(tmp_path) == {0: (2, 3)}
    printed = capsys.readouterr().out.splitlines()
    assert printed[0].endswith("200 kHz mode, process from the kit's statistics: 2 of 3 samples (66.7%)")
    assert printed[1].startswith("  miss tt_sample_10 (kit): vth_shift_nfet_01v8_mv 1.5,")
    assert all(f"{figure} 1.5" in printed[1] for figure in trimyield.FIGURES)
    assert printed[1].endswith("code 7, error -3.2 %")


def test_report_refuses_a_mode_drawn_by_both_methods(tmp_path):
    write_sample(tmp_path, 9, 1, 0.4, kind="box")
    write_sample(tmp_path, 10, 1, 0.4, kind="kit")
    with pytest.raises(trimyield.YieldError):
        trimyield.report(tmp_path)


@pytest.mark.parametrize("line", ["", "process = uniform\n", "process = kit\nprocess = kit\n"])
def test_sample_without_its_method_fails_the_report(tmp_path, line):
    write_sample(tmp_path, 1, 1, 0.4)
    sample = tmp_path / "tt_sample_9"
    sample.mkdir()
    (sample / "command.log").write_text(f"bw50 = 0\n{line}{KIT_FIGURES}code = 3\nfc_error_pct = 0.1\ntrimmed = 1\n")
    with pytest.raises(trimyield.YieldError):
        trimyield.report(tmp_path)


def test_kit_sample_without_its_figures_fails_the_report(tmp_path):
    sample = tmp_path / "tt_sample_9"
    sample.mkdir()
    (sample / "command.log").write_text(
        "bw50 = 0\nprocess = kit\nfet_position = 0.5\nres_position = 0.5\ncap_position = 0.5\n"
        "code = 3\nfc_error_pct = 3.4\ntrimmed = 0\n")
    with pytest.raises(trimyield.YieldError):
        trimyield.report(tmp_path)


@pytest.mark.parametrize("line", ["", "bw50 = 2\n", "bw50 = 0.5\n", "bw50 = fifty\n"])
def test_sample_without_its_mode_fails_the_report(tmp_path, line):
    write_sample(tmp_path, 1, 1, 0.4)
    sample = tmp_path / "tt_sample_2"
    sample.mkdir()
    (sample / "command.log").write_text(line + "process = corner\ncode = 3\nfc_error_pct = 0.1\ntrimmed = 1\n")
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
    (sample / "command.log").write_text("bw50 = 0\nprocess = corner\ncode = 3\n" + line)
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
    Every call of the block runs is logged with its mode, and the process
    lines that each was given are kept in start.processes."""
    header = tmp_path / "header.spice"
    header.write_text(f".param process_mc_factor=1\n.include {kit}/parameters_fet_tt.spice\n")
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
            start.processes.append(process)
            return {supply: butterworth(bw50, **circuit) for supply in supplies}

        def ac_cutoff(folder, code, bw50):
            calls.append(("ac", bw50))
            return model.cutoff(butterworth(bw50, **circuit), code) * 1.01

        monkeypatch.setattr(blocks, "characterise", characterise)
        monkeypatch.setattr(tester, "ac_cutoff", ac_cutoff)
        return calls

    start.processes = []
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


@pytest.mark.parametrize("seed, method, kind", [(3, "kit", "corner"), (3, "box", "corner"), (12, "box", "box")])
def test_yield_sample_at_a_box_point_prints_its_positions(runs, monkeypatch, capsys, kit, seed, method, kind):
    runs("0")
    monkeypatch.setenv("SIGNOFF_SEED", str(seed))
    trimyield.main(method)
    printed = capsys.readouterr().out
    position = trimyield.draw(seed)
    found = read_figures(printed, [f"{family}_position" for family in trimyield.FAMILIES] + list(trimyield.FIGURES))
    assert f"process = {kind}\n" in printed
    printed_position = [found[f"{family}_position"] for family in trimyield.FAMILIES]
    assert printed_position == pytest.approx(list(position.values()), abs=1e-4)
    expected = trimyield.process_figures(kit, trimyield.box_values(kit, position))
    assert [found[figure] for figure in trimyield.FIGURES] == pytest.approx(list(expected.values()), rel=1e-5)
    assert runs.processes == [trimyield.parameter_lines(trimyield.box_values(kit, position))]


def test_yield_sample_drawn_from_the_kit_prints_its_figures(runs, monkeypatch, capsys, kit):
    runs("0")
    monkeypatch.setenv("SIGNOFF_SEED", "12")
    trimyield.main("kit")
    printed = capsys.readouterr().out
    drawn = trimyield.kit_values(kit, 12, 1.0)
    found = read_figures(printed, list(trimyield.FIGURES))
    assert "process = kit\n" in printed and "_position" not in printed
    expected = trimyield.process_figures(kit, drawn)
    assert [found[figure] for figure in trimyield.FIGURES] == pytest.approx(list(expected.values()), rel=1e-5)
    assert runs.processes == [trimyield.parameter_lines(drawn)]


def test_report_reads_what_the_samples_print(runs, monkeypatch, capsys, tmp_path):
    runs("1", scale_50k=1.0)
    samples = tmp_path / "yield"
    for seed in (3, 12):
        monkeypatch.setenv("SIGNOFF_SEED", str(seed))
        trimyield.main("kit")
        (samples / f"tt_sample_{seed}").mkdir(parents=True)
        (samples / f"tt_sample_{seed}" / "command.log").write_text(capsys.readouterr().out)
    assert trimyield.report(samples) == {1: (0, 2)}
    printed = capsys.readouterr().out.splitlines()
    assert printed[0].endswith("50 kHz mode, process from the kit's statistics: 0 of 2 samples (0.0%)")
    assert printed[1].startswith("  miss tt_sample_3 (corner): fet ")
    assert printed[2].startswith("  miss tt_sample_12 (kit): vth_shift_nfet_01v8_mv ")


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
