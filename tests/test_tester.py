# -----------------------------------------------------------------------------
# test_tester.py
# Production trim routine without the filter
# -----------------------------------------------------------------------------

import math
import re

import numpy as np
import pytest

from mellowpass import measure, tester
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
        if name.startswith(("reference_", "target_")):
            step, stop = (float(value) for value in re.search(r"(?m)^tran (\S+) (\S+) 0 \S+$", text).groups())
            tones = [(float(amplitude), float(frequency))
                     for amplitude, frequency in re.findall(r"(?m)^VP\d* .* SIN\(\S+ (\S+) (\S+)\)$", text)]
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
def test_tone_gains_are_the_filters_at_the_modes_reference_and_target(bench, bw50, code):
    circuit = Circuit()
    folder = bench(str(bw50), circuit)
    cutoff = circuit.cutoff(code, bw50)
    scale = 1 - 0.75 * bw50
    expected = 20 * math.log10(abs(Circuit.gain(200e3 * scale, cutoff)) / abs(Circuit.gain(10e3 * scale, cutoff)))
    measured = tester.target_db(folder, code, bw50) - tester.reference_db(folder, bw50, code)
    assert measured == pytest.approx(expected, abs=0.01)


def test_50khz_tones_stretch_the_time_by_four(bench):
    circuit = Circuit()
    folder = bench("1", circuit)
    tester.target_db(folder, 16, 1)
    tester.reference_db(folder, 1)
    target, reference = circuit.decks["target_16"], circuit.decks["reference_16"]
    # 80 us of settling, then four periods of 50 kHz or one of 2.5 kHz
    assert re.search(r"(?m)^tran 2e-07 0.00016 0 2e-07$", target)
    assert re.search(r"(?m)^tran 4e-07 0.00048 0 4e-07$", reference)
    assert re.findall(r"SIN\(\S+ \S+ (\S+)\)", target) == ["50000", "50000"]
    assert re.findall(r"SIN\(\S+ \S+ (\S+)\)", reference) == ["2500", "2500"]
    # the mode is set after the fixture, which holds the 200 kHz default
    assert target.index(f".include {tester.FIXTURE}") < target.index(".param bw50=1")


@pytest.mark.parametrize("code", [0, 5, 22, 31])
def test_trim_pins_hold_the_code_from_time_zero(code):
    lines = tester.trim_pins(code).splitlines()
    levels = [float(re.fullmatch(r"alter @vt(\d)\[pwl\] = \[ 0 (\S+) 1 (\S+) \]", line).group(2))
              for line in lines]
    assert levels == [1.8 * (code >> bit & 1) for bit in range(5)]


def test_reference_is_measured_once_a_trim(bench, capsys):
    circuit = Circuit()
    bench("0", circuit)
    tester.main()
    references = [name for name in circuit.decks if name.startswith("reference_")]
    targets = [name for name in circuit.decks if name.startswith("target_")]
    assert references == [f"reference_{tester.REFERENCE_CODE}"]
    assert 5 <= len(targets) <= 6


# ---- shorter records ---------------------------------------------------------------

def butterworth_record(cutoff, frequency, periods, step):
    """Exact response of a second-order Butterworth driven from rest by a sine
    that starts at time zero, over the tester's settling and fitting time: the
    steady state plus the natural response that cancels it at time zero."""
    omega, tone = 2 * math.pi * cutoff, 2 * math.pi * frequency
    state = np.array([[0, 1], [-omega ** 2, -math.sqrt(2) * omega]])
    drive = np.array([0, omega ** 2])
    stop = tester.SETTLE + periods / frequency
    time = np.linspace(0, stop, round(stop / step) + 1)

    phasor = np.linalg.solve(1j * tone * np.eye(2) - state, drive)
    steady = np.imag(np.outer(np.exp(1j * tone * time), phasor))
    poles, vectors = np.linalg.eig(state)
    weights = np.linalg.solve(vectors, -np.imag(phasor))
    natural = np.real(np.exp(np.outer(time, poles)) * weights @ vectors.T)
    vin = tester.TONE_AMPLITUDE * np.sin(tone * time)
    vout = tester.TONE_AMPLITUDE * (steady + natural)[:, 0]
    expected = 20 * math.log10(abs(Circuit.gain(frequency, cutoff)))
    return time, vin, vout, expected


@pytest.mark.parametrize("cutoff", [110e3, 150e3, 200e3, 260e3])
def test_short_target_record_keeps_the_gain_within_2_mdb(cutoff):
    time, vin, vout, expected = butterworth_record(
        cutoff, tester.TARGET_HZ, tester.TARGET_PERIODS, tester.TARGET_STEP)
    measured = measure.gain_db(time, vin, vout, tester.TARGET_HZ, periods=tester.TARGET_PERIODS)
    assert measured == pytest.approx(expected, abs=2e-3)


@pytest.mark.parametrize("cutoff", [110e3, 260e3])
def test_short_reference_record_keeps_the_gain_within_2_mdb(cutoff):
    time, vin, vout, expected = butterworth_record(
        cutoff, tester.REFERENCE_HZ, tester.REFERENCE_PERIODS, tester.REFERENCE_STEP)
    measured = measure.gain_db(time, vin, vout, tester.REFERENCE_HZ, periods=tester.REFERENCE_PERIODS)
    assert measured == pytest.approx(expected, abs=2e-3)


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


class DroopingCircuit(Circuit):
    """The same filter behind a first-order droop at 60 kHz, which costs 0.12 dB
    at 10 kHz and 0.008 dB at 2.5 kHz."""

    @staticmethod
    def gain(frequency, cutoff):
        return Circuit.gain(frequency, cutoff) / (1 + 1j * np.asarray(frequency) / 60e3)


def test_50khz_trim_reads_the_cutoff_against_its_own_reference(bench, capsys):
    circuit = DroopingCircuit()
    bench("1", circuit)
    tester.main()
    output = capsys.readouterr().out
    found = read_figures(output, ["code", "fc_khz"])
    searched = {int(code): float(gain) for code, gain in re.findall(r"(?m)^search code +(\d+): (\S+) dB$", output)}

    def relative_db(code, reference):
        cutoff = circuit.cutoff(code, 1)
        return 20 * math.log10(abs(circuit.gain(50e3, cutoff)) / abs(circuit.gain(reference, cutoff)))

    expected_code, log = measure.bracket_search(lambda code: relative_db(code, 2.5e3))
    assert searched == pytest.approx(dict(log), abs=0.01)
    frequency = np.logspace(math.log10(1.25e3), math.log10(500e3), 2001)
    against = {reference: measure.cutoff(frequency, circuit.gain(frequency, circuit.cutoff(expected_code, 1)),
                                         reference) / 1e3
               for reference in (2.5e3, 10e3)}
    assert found["code"] == expected_code
    assert found["fc_khz"] == pytest.approx(against[2.5e3], rel=2e-3)
    assert abs(against[10e3] / against[2.5e3] - 1) > 0.01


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


@pytest.mark.parametrize("garble", ["reference_", "target_", "ac_"])
def test_garbled_output_fails(bench, garble):
    bench("1", Circuit(garble=garble))
    with pytest.raises(ValueError):
        tester.main()


def test_missing_output_fails(bench):
    bench("1", lambda folder, name, text: "")
    with pytest.raises(ValueError):
        tester.main()
