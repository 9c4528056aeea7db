# -----------------------------------------------------------------------------
# test_tester.py
# Production trim routine without the filter
# -----------------------------------------------------------------------------

import pytest

from mellowpass import tester


def test_top_level_leaves_out_the_leaf_cells():
    text = tester.top_level()
    assert ".subckt mellowpass" in text
    assert ".include" not in text.lower()


def test_main_refuses_to_run_outside_sign_off(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit):
        tester.main()


def test_simulator_error_is_raised(empty_sign_off):
    tmp_path = empty_sign_off
    with pytest.raises(tester.TesterError):
        tester.simulate(tmp_path, "broken", "XBAD a b nosuchcell\n.op")


def test_probes_are_printed_in_every_deck(empty_sign_off, monkeypatch):
    tmp_path = empty_sign_off
    monkeypatch.setenv(tester.PROBE, "@m.x1[vth] v(a)")
    with pytest.raises(tester.TesterError):
        tester.simulate(tmp_path, "probed", "XBAD a b nosuchcell\n.control\nop\n.endc")
    assert "op\nprint @m.x1[vth]\nprint v(a)\n.endc" in (tmp_path / "probed.sp").read_text()


def test_probe_value_is_read():
    output = "Circuit: probe\n@m.x1[vth] = 6.101670e-01\n@m.x2[vth] = 6.2e-01\n"
    assert tester.probed(output, "@m.x1[vth]") == "6.101670e-01"
    assert tester.probed(output, "@M.X2[VTH]") == "6.2e-01"


@pytest.mark.parametrize("output", ["", "@m.x1[vth] = 1\n@m.x1[vth] = 2\n", "@m.x1[vth]\n"])
def test_probe_missing_or_repeated_fails(output):
    with pytest.raises(tester.TesterError):
        tester.probed(output, "@m.x1[vth]")
