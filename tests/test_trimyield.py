# -----------------------------------------------------------------------------
# test_trimyield.py
# Process draws and the yield report, without the simulator
# -----------------------------------------------------------------------------

import itertools

import pytest

from mellowpass import modelbench, trimyield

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

def write_sample(folder, number, trimmed, error):
    sample = folder / f"tt_sample_{number}"
    sample.mkdir()
    (sample / "command.log").write_text(
        f"fet_position = 0.5\nres_position = -1.0000\ncap_position = 0.1\ncode = 7\n"
        f"fc_error_pct = {error}\ntrimmed = {trimmed}\n")


def test_report_counts_the_yield_and_lists_every_miss(tmp_path, capsys):
    write_sample(tmp_path, 1, 1, 0.4)
    write_sample(tmp_path, 2, 0, -3.4)
    write_sample(tmp_path, 10, 1, 1.2)
    write_sample(tmp_path, 11, 0, 3.1)
    assert trimyield.report(tmp_path) == (2, 4)
    printed = capsys.readouterr().out
    assert "2 of 4 samples (50.0%)" in printed
    assert "miss tt_sample_2" in printed and "error -3.4 %" in printed
    assert "miss tt_sample_11" in printed and "miss tt_sample_10" not in printed


def test_report_of_no_samples_fails(tmp_path):
    with pytest.raises(trimyield.YieldError):
        trimyield.report(tmp_path)


@pytest.mark.parametrize("line", ["", "trimmed = 0.5\n", "trimmed = yes\n"])
def test_sample_without_its_figure_fails_the_report(tmp_path, line):
    write_sample(tmp_path, 1, 1, 0.4)
    sample = tmp_path / "tt_sample_2"
    sample.mkdir()
    (sample / "command.log").write_text("code = 3\n" + line)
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
