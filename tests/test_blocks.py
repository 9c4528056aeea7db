# -----------------------------------------------------------------------------
# test_blocks.py
# Block decks and their readers, without the simulator
# -----------------------------------------------------------------------------

import math
import re

import numpy as np
import pytest

from mellowpass import blocks

MODE_HZ = {0: 200e3, 1: 50e3}


def ports(cell):
    """The ports of a subcircuit as its netlist declares them."""
    text = (blocks.ROOT / "cells" / f"{cell}.spice").read_text()
    return re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", text).group(1).split()


# ---- synthetic simulator output --------------------------------------------------

def write_complex(path, values, frequency=200e3):
    """A one-point wrdata file of complex vectors, as ngspice writes an AC run."""
    header = ["frequency"] + [name for name in values for _ in range(2)]
    row = [f"{frequency:.8e}"]
    for value in values.values():
        row += [f"{value.real:.8e}", f"{value.imag:.8e}"]
    path.write_text(" ".join(header) + "\n" + " ".join(row) + "\n")


def write_sweep(path, points, gm, g3, offset):
    span = blocks.SWEEP_V if points > 3 else blocks.SWEEP_STEP_V
    vid = np.linspace(-span, span, points)
    names = [f"i(VOP{cell})" for cell in range(1, 5)] + [f"i(VON{cell})" for cell in range(1, 5)]
    current = gm * (vid + offset) + g3 * vid ** 3
    columns = [current if name.startswith("i(VOP") else -current for name in names]
    lines = [" ".join(["v-sweep"] + names)]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in zip(vid, *columns)]
    path.write_text("\n".join(lines) + "\n")


def write_cells(folder, supply, gm=14e-6, go=0.5e-6, cin=0.4e-12, cout=0.3e-12, g3=-6e-6, points=3,
                frequency=200e3):
    name = blocks.tag(supply)
    omega = 2 * math.pi * frequency
    # inputs driven: i(OUTP) = Y21 v(INP) with v(INP) = 0.5, i(INP) = Y11 v(INP)
    # and ngspice's branch current is minus the current into the pin
    drive_in, drive_out = {}, {}
    for cell in range(1, 5):
        y21, y11 = -2 * gm, 1j * omega * cin
        y22, y12 = go + 1j * omega * cout, 0j
        drive_in |= {f"i(VOP{cell})": -y21 * 0.5, f"i(VON{cell})": y21 * 0.5,
                     f"i(EP{cell})": -y11 * 0.5, f"i(EN{cell})": y11 * 0.5}
        drive_out |= {f"i(VOP{cell})": -y22 * 0.5, f"i(VON{cell})": y22 * 0.5,
                      f"i(EP{cell})": -y12 * 0.5, f"i(EN{cell})": y12 * 0.5}
    write_complex(folder / f"in_{name}", drive_in, frequency)
    write_complex(folder / f"out_{name}", drive_out, frequency)
    write_sweep(folder / f"dc_{name}", points, gm, g3, 1e-3)


# ---- decks -----------------------------------------------------------------------

def test_cell_deck_drives_four_cells_from_the_bias_block():
    deck = blocks.cell_deck([1.8, 1.62], 27, full=True)
    assert len(re.findall(r"(?m)^XG\d .* gm_cell$", deck)) == 4
    assert re.search(r"(?m)^XBIAS IREF IB1 IB2 IB3 IB4 BW50 MODE50 MODE200 VDD 0 bias$", deck)
    assert deck.count("alter VDD dc = ") == 2
    assert deck.count("noise v(NO") == 8
    assert "reset" not in deck


def test_cell_deck_instances_match_the_cells_ports():
    deck = blocks.cell_deck([1.8], 27, full=False)
    for cell in ("gm_cell", "bias"):
        instances = re.findall(rf"(?m)^X\w+ (.*) {cell}$", deck)
        assert instances
        for nodes in instances:
            named = dict(zip(ports(cell), nodes.split()))
            assert len(nodes.split()) == len(ports(cell))
            assert named["VDD"] == "VDD"
            if cell == "gm_cell":
                assert (named["BW50"], named["BW200"]) == ("MODE50", "MODE200")
            else:
                assert (named["BW50"], named["MODE50"], named["MODE200"]) == ("BW50", "MODE50", "MODE200")


@pytest.mark.parametrize("bw50", [0, 1])
def test_cell_deck_sets_the_mode_pin_and_its_frequency(bw50):
    deck = blocks.cell_deck([1.8, 1.62], 27, full=True, bw50=bw50)
    assert re.search(r"(?m)^RBW\s+BWS BW50 1k$", deck)
    assert f"alter VBW dc = {1.8 * bw50:g}\n" in deck
    assert f"alter VBW dc = {1.62 * bw50:g}\n" in deck
    points = set(re.findall(r"ac lin 1 (\S+) (\S+)", deck))
    assert points == {(f"{MODE_HZ[bw50]:g}", f"{MODE_HZ[bw50]:g}")}
    # the noise band is the specification's in both modes
    assert deck.count("dec 10 1000 1e+06") == 8


def test_capacitor_deck_follows_the_mode():
    deck = blocks.capacitor_deck([1.8], 27, bw50=1)
    assert deck.count("ac lin 1 50000 50000") == blocks.CODES


@pytest.mark.parametrize("bw50", [2, 0.5, -1, "1", None])
def test_unknown_mode_is_refused(bw50):
    with pytest.raises(blocks.BlockError):
        blocks.cell_deck([1.8], 27, full=False, bw50=bw50)


def test_short_cell_deck_runs_no_noise():
    deck = blocks.cell_deck([1.8], 27, full=False)
    assert "noise" not in deck
    assert f"dc VID {-blocks.SWEEP_STEP_V:g} {blocks.SWEEP_STEP_V:g}" in deck


def test_capacitor_deck_holds_every_capacitor_cell_of_the_biquad():
    top = blocks.TOP.read_text()
    instances = {name: cell for name, cell in re.findall(r"(?m)^X(C\d)\s.*\s(\w+)\s*$", top)}
    assert instances == blocks.CAPACITORS
    deck = blocks.capacitor_deck([1.8], 27)
    assert deck.count("ac lin 1") == blocks.CODES
    assert "alter VT4 dc = 1.8" in deck


def test_capacitor_sides_are_driven_in_antiphase():
    deck = blocks.capacitor_deck([1.8], 27)
    for name in blocks.CAPACITORS:
        assert f"VC{name}P C{name}P 0 DC 0.9 AC 1\n" in deck
        assert f"VC{name}N C{name}N 0 DC 0.9 AC -1\n" in deck


def test_coupling_between_the_sides_counts_twice(tmp_path):
    # 5 pF a side to ground and 0.1 pF from side to side
    omega = 2 * math.pi * 200e3
    for code in range(blocks.CODES):
        values = {}
        for name in blocks.CAPACITORS:
            for side in blocks.SIDES:
                drive = blocks.DRIVE[side]
                values[f"i(VC{name}{side})"] = -1j * omega * (5e-12 * drive + 0.1e-12 * (drive - (-drive)))
        write_complex(tmp_path / f"caps_{blocks.tag(1.8)}_{code}", values, 200e3)
    c1, _ = blocks.read_capacitors(tmp_path, 1.8)
    assert c1[0] == pytest.approx(5.2e-12, rel=1e-9)


def test_wire_loads_and_converter_load_come_from_the_netlists():
    assert blocks.wire_loads() == pytest.approx((50e-15, 50e-15))
    assert blocks.converter_load() == pytest.approx(1e-12)


# ---- readers ---------------------------------------------------------------------

def test_cell_parameters_are_read_back(tmp_path):
    write_cells(tmp_path, 1.8)
    cells = blocks.read_cells(tmp_path, 1.8, full=False)
    assert len(cells) == 4
    cell = cells[2]
    assert cell.gm == pytest.approx(14e-6, rel=1e-6)
    assert cell.go == pytest.approx(0.5e-6, rel=1e-6)
    assert cell.cin == pytest.approx(0.4e-12, rel=1e-6)
    assert cell.cout == pytest.approx(0.3e-12, rel=1e-6)
    assert cell.g3 is None
    assert cell.offset == pytest.approx(1e-3, rel=1e-6)


def test_cubic_term_is_fitted_from_the_full_sweep(tmp_path):
    write_cells(tmp_path, 1.62, points=round(2 * blocks.SWEEP_V / blocks.SWEEP_STEP_V) + 1)
    sweep = blocks._sweep(tmp_path / "dc_1p62", full=True)
    g3, offset = blocks._cubic(sweep, 1, 14e-6)
    # the offset enters the sweep as gm * offset, a constant the fit takes out
    assert g3 == pytest.approx(-6e-6, rel=1e-4)
    assert offset == pytest.approx(1e-3, rel=1e-6)


def test_cell_parameters_are_read_at_the_50khz_point(tmp_path):
    write_cells(tmp_path, 1.8, gm=3.5e-6, frequency=50e3)
    cell = blocks.read_cells(tmp_path, 1.8, full=False, bw50=1)[0]
    assert cell.gm == pytest.approx(3.5e-6, rel=1e-6)
    assert cell.cin == pytest.approx(0.4e-12, rel=1e-6)
    assert cell.cout == pytest.approx(0.3e-12, rel=1e-6)


@pytest.mark.parametrize("frequency, bw50", [(200e3, 1), (50e3, 0), (100e3, 1), (100e3, 0)])
def test_file_of_another_frequency_is_refused(tmp_path, frequency, bw50):
    # read at the wrong point, every capacitance would be off by the ratio
    write_cells(tmp_path, 1.8, frequency=frequency)
    with pytest.raises(blocks.BlockError):
        blocks.read_cells(tmp_path, 1.8, full=False, bw50=bw50)


def test_swapped_output_sign_is_refused(tmp_path):
    write_cells(tmp_path, 1.8, gm=-14e-6)
    with pytest.raises(blocks.BlockError):
        blocks.read_cells(tmp_path, 1.8, full=False)


def test_missing_cell_file_is_refused(tmp_path):
    write_cells(tmp_path, 1.8)
    (tmp_path / "out_1p80").unlink()
    with pytest.raises(blocks.BlockError):
        blocks.read_cells(tmp_path, 1.8, full=False)


def test_garbled_cell_file_is_refused(tmp_path):
    write_cells(tmp_path, 1.8)
    path = tmp_path / "in_1p80"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(blocks.BlockError):
        blocks.read_cells(tmp_path, 1.8, full=False)


def test_short_sweep_is_refused_where_the_full_one_is_expected(tmp_path):
    write_cells(tmp_path, 1.8)
    with pytest.raises(blocks.BlockError):
        blocks.read_cells(tmp_path, 1.8, full=True)


def test_two_points_where_one_is_expected_are_refused(tmp_path):
    write_cells(tmp_path, 1.8)
    path = tmp_path / "in_1p80"
    lines = path.read_text().splitlines()
    row = lines[1].split()
    row[0] = f"{2 * 200e3:.8e}"
    path.write_text("\n".join(lines + [" ".join(row)]) + "\n")
    with pytest.raises(blocks.BlockError):
        blocks.read_cells(tmp_path, 1.8, full=False)


def write_capacitors(folder, supply, skip=None, frequency=200e3):
    # each side of C1 holds 5 pF and a 0.25 pF trim step, of C2 twice the step
    omega = 2 * math.pi * frequency
    for code in range(blocks.CODES):
        if code == skip:
            continue
        values = {}
        for name in blocks.CAPACITORS:
            step = 0.25e-12 if name == "C1" else 0.5e-12
            for side in blocks.SIDES:
                values[f"i(VC{name}{side})"] = -1j * omega * blocks.DRIVE[side] * (5e-12 + step * (1 + code))
        write_complex(folder / f"caps_{blocks.tag(supply)}_{code}", values, frequency)


@pytest.mark.parametrize("bw50", [0, 1])
def test_node_capacitance_is_summed_per_side(tmp_path, bw50):
    write_capacitors(tmp_path, 1.98, frequency=MODE_HZ[bw50])
    c1, c2 = blocks.read_capacitors(tmp_path, 1.98, bw50)
    assert c1[0] == pytest.approx(5.25e-12, rel=1e-6)
    assert c2[31] == pytest.approx(5e-12 + 2 * 8e-12, rel=1e-6)


def test_capacitors_of_the_other_mode_are_refused(tmp_path):
    write_capacitors(tmp_path, 1.98, frequency=200e3)
    with pytest.raises(blocks.BlockError):
        blocks.read_capacitors(tmp_path, 1.98, bw50=1)


def test_skipped_code_file_is_refused(tmp_path):
    write_capacitors(tmp_path, 1.98, skip=17)
    with pytest.raises(blocks.BlockError):
        blocks.read_capacitors(tmp_path, 1.98)


def test_block_runs_need_the_sign_off_header(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(blocks.BlockError):
        blocks.simulate(tmp_path, "cells", "")


def test_simulator_error_is_raised(empty_sign_off):
    with pytest.raises(blocks.BlockError):
        blocks.simulate(empty_sign_off, "broken", "XBAD a b nosuchcell\n.op")
