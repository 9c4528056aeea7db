# -----------------------------------------------------------------------------
# test_tester.py
# Production trim routine without the filter
# -----------------------------------------------------------------------------

import math
import re

import numpy as np
import pytest

from mellowpass import tester
from mellowpass.spicedata import read_figures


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


# ---- bandwidth mode ----------------------------------------------------------------

@pytest.mark.parametrize("value, bw50", [(None, 0), ("0", 0), ("1", 1), ("1.0", 1), ("0.0", 0)])
def test_mode_is_read_from_the_environment(monkeypatch, value, bw50):
    if value is None:
        monkeypatch.delenv("SIGNOFF_BW50", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_BW50", value)
    assert tester.bandwidth_mode() == bw50


@pytest.mark.parametrize("value", ["", "2", "0.5", "-1", "yes", "nan", "1 0"])
def test_unknown_mode_fails(monkeypatch, value):
    monkeypatch.setenv("SIGNOFF_BW50", value)
    with pytest.raises(tester.TesterError):
        tester.bandwidth_mode()


# ---- a filter in place of the simulator ---------------------------------------------

class Circuit:
    """Writes what ngspice would for an ideal Butterworth whose cutoff falls
    1.2% a code from 1.25 times 200 kHz at code 0. With .param bw50=1 the
    cutoff is scaled by scale_50k, and 1 stands for a BW50 pin that does
    nothing."""

    def __init__(self, scale_50k=0.25, garble=None):
        self.scale_50k = scale_50k
        self.garble = garble
        self.decks = {}

    def cutoff(self, code, bw50):
        return 200e3 * (self.scale_50k if bw50 else 1.0) * 1.25 * 0.988 ** code

    @staticmethod
    def gain(frequency, cutoff):
        ratio = np.asarray(frequency) / cutoff
        return 1 / (1 - ratio ** 2 + 1j * math.sqrt(2) * ratio)

    def __call__(self, folder, name, text):
        self.decks[name] = text
        parameters = dict(re.findall(r"(?m)^\.param (\w+)=(\S+)$", text))
        code, bw50 = int(parameters["code"]), int(parameters.get("bw50", 0))
        cutoff = self.cutoff(code, bw50)
        if name.startswith("tones_"):
            step, stop = (float(value) for value in re.search(r"(?m)^tran (\S+) (\S+) 0 \S+$", text).groups())
            tones = [(float(amplitude), float(frequency))
                     for amplitude, frequency in re.findall(r"(?m)^VP\d .* SIN\(\S+ (\S+) (\S+)\)$", text)]
            scale = np.linspace(0, stop, round(stop / step) + 1)
            vin = sum(amplitude * np.sin(2 * np.pi * frequency * scale) for amplitude, frequency in tones)
            vout = sum(amplitude * abs(self.gain(frequency, cutoff))
                       * np.sin(2 * np.pi * frequency * scale + np.angle(self.gain(frequency, cutoff)))
                       for amplitude, frequency in tones)
            header = "time"
        else:
            start, stop = (float(value) for value in re.search(r"(?m)^ac dec 50 (\S+) (\S+)$", text).groups())
            scale = np.logspace(math.log10(start), math.log10(stop), 50 * round(math.log10(stop / start)) + 1)
            vin, vout = 0.5 * np.ones(scale.size), 0.5 * self.gain(scale, cutoff)
            header = "frequency"
        columns = [0.9 + vin, 0.9 - vin, 0.9 + vout, 0.9 - vout]
        if header == "frequency":
            names = " ".join(f"{pin} {pin}" for pin in ("v(inp)", "v(inn)", "v(outp)", "v(outn)"))
            rows = [[point] + [part for column in columns for part in (column[index].real, column[index].imag)]
                    for index, point in enumerate(scale)]
        else:
            names = "v(inp) v(inn) v(outp) v(outn)"
            rows = [[point] + [column[index] for column in columns] for index, point in enumerate(scale)]
        lines = [f"{header} {names}"] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
        if self.garble and name.startswith(self.garble):
            lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
        (folder / f"{name}.txt").write_text("\n".join(lines) + "\n")
        return ""


@pytest.fixture
def bench(empty_sign_off, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(empty_sign_off))
    monkeypatch.delenv(tester.PROBE, raising=False)

    def run(bw50, circuit):
        if bw50 is None:
            monkeypatch.delenv("SIGNOFF_BW50", raising=False)
        else:
            monkeypatch.setenv("SIGNOFF_BW50", bw50)
        monkeypatch.setattr(tester, "run_deck", circuit)
        return empty_sign_off

    return run


def figures(capsys):
    return read_figures(capsys.readouterr().out, ["bw50", "code", "fc_khz", "fc_error_pct"])


@pytest.mark.parametrize("bw50, code", [(0, 9), (1, 23), (1, 31)])
def test_tone_gain_is_the_filters_at_the_modes_target(bench, bw50, code):
    circuit = Circuit()
    folder = bench(str(bw50), circuit)
    cutoff = circuit.cutoff(code, bw50)
    scale = 1 - 0.75 * bw50
    expected = 20 * math.log10(abs(Circuit.gain(200e3 * scale, cutoff)) / abs(Circuit.gain(10e3 * scale, cutoff)))
    assert tester.tone_gain_db(folder, code, bw50) == pytest.approx(expected, abs=0.01)


def test_50khz_tones_stretch_the_time_by_four(bench):
    circuit = Circuit()
    folder = bench("1", circuit)
    tester.tone_gain_db(folder, 16, 1)
    deck = circuit.decks["tones_16"]
    assert re.search(r"(?m)^tran 2e-07 0.00064 0 2e-07$", deck)
    assert re.findall(r"SIN\(\S+ \S+ (\S+)\)", deck) == ["2500", "50000", "2500", "50000"]
    # the mode is set after the fixture, which holds the 200 kHz default
    assert deck.index(f".include {tester.FIXTURE}") < deck.index(".param bw50=1")


def test_50khz_ac_sweep_and_reference_scale_by_a_quarter(bench):
    circuit = Circuit()
    folder = bench("1", circuit)
    cutoff = tester.ac_cutoff(folder, 20, 1)
    assert re.search(r"(?m)^ac dec 50 1250 500000$", circuit.decks["ac_20"])
    assert cutoff == pytest.approx(circuit.cutoff(20, 1), rel=2e-3)


@pytest.mark.parametrize("bw50, target", [(None, 200), ("0", 200), ("1", 50), ("1.0", 50)])
def test_trim_lands_within_a_step_of_the_modes_target(bench, capsys, bw50, target):
    bench(bw50, Circuit())
    tester.main()
    found = figures(capsys)
    # 1.25 * 0.988 ** code crosses 1 between codes 18 and 19
    assert found["code"] in (18, 19)
    assert found["bw50"] == (1 if target == 50 else 0)
    assert found["fc_khz"] == pytest.approx(target, rel=0.007)
    assert abs(found["fc_error_pct"]) < 0.7


@pytest.mark.parametrize("scale_50k", [1.0, 0.5, 0.125])
def test_filter_off_the_50khz_mode_does_not_trim(bench, capsys, scale_50k):
    # 1.0 is a 200 kHz filter searched as a 50 kHz one
    bench("1", Circuit(scale_50k=scale_50k))
    tester.main()
    assert abs(figures(capsys)["fc_error_pct"]) > 3


def test_bad_mode_fails_before_any_simulation(bench):
    circuit = Circuit()
    bench("2", circuit)
    with pytest.raises(tester.TesterError):
        tester.main()
    assert not circuit.decks


@pytest.mark.parametrize("garble", ["tones_", "ac_"])
def test_garbled_output_fails(bench, garble):
    bench("1", Circuit(garble=garble))
    with pytest.raises(ValueError):
        tester.main()


def test_missing_output_fails(bench):
    bench("1", lambda folder, name, text: "")
    with pytest.raises(ValueError):
        tester.main()
