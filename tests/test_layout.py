# -----------------------------------------------------------------------------
# test_layout.py
# Sizes and matching of the gm_cell drawing
# -----------------------------------------------------------------------------

import importlib.util
import re
from collections import Counter
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "gm_cell.py"
NETLISTS = ("ota.spice", "cmfb.spice", "gm_cell.spice")


def load():
    spec = importlib.util.spec_from_file_location("gm_cell_layout", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


gm_cell = load()


def resized(root, changes):
    """Copies of the netlists under root/cells, with each instance's w or l
    set as changes gives it: {(instance pattern, key): value}."""
    cells = root / "cells"
    cells.mkdir(parents=True, exist_ok=True)
    for name in NETLISTS:
        lines = []
        for line in (ROOT / "cells" / name).read_text().splitlines():
            for (pattern, key), value in changes.items():
                if re.match(rf"{pattern}\s", line):
                    line = re.sub(rf"\b{key}=\S+", f"{key}={value}", line)
            lines.append(line)
        (cells / name).write_text("\n".join(lines) + "\n")
    return [cells / name for name in NETLISTS]


# ---- table from the netlists -------------------------------------------------

def test_table_of_committed_netlists():
    found = gm_cell.instances(gm_cell.NETLISTS)
    table = gm_cell.DEVICES
    pair = found["XM1"]
    assert table["pair"]["fingers"] == pair["nf"]
    assert table["pair"]["w"] * table["pair"]["fingers"] == pytest.approx(pair["w"])
    for entry, name in (("supply_switch", "XU1"), ("series_switch", "XK1"), ("output_switch", "XS1"),
                        ("load", "XDC1"), ("unit", "XD"), ("sense", "XA1")):
        assert table[entry]["w"] * table[entry]["fingers"] == pytest.approx(found[name]["w"])
        assert table[entry]["l"] == pytest.approx(found[name]["l"])
    segments = table["degeneration"]
    assert segments["l"] == pytest.approx(found["XR2P"]["l"])
    assert (segments["segments"], segments["added"]) == (4, 12)


def test_new_sizes_are_followed(tmp_path):
    paths = resized(tmp_path, {("XL[1-4]", "w"): 3.42, ("XD[CX][12]", "w"): 3.42,
                               ("XL[1-4]", "l"): 7.58, ("XD[CX][12]", "l"): 7.58,
                               ("XM[12]", "w"): 440.0, ("XR[12][A-P]", "l"): 26.1})
    table = gm_cell.device_table(paths)
    assert (table["load"]["w"], table["load"]["l"]) == (3.42, 7.58)
    assert table["pair"]["w"] == 10.0
    assert table["degeneration"]["l"] == 26.1


@pytest.mark.parametrize("changes, named", [
    ({("XDX2", "w"): 3.5}, "XDX2"),
    ({("XD", "l"): 2.9}, "XD"),
    ({("XTB1", "w"): 4.0}, "XTB1"),
    ({("XR2K", "l"): 25.2}, "XR2K"),
])
def test_shared_entry_with_two_sizes_fails(tmp_path, changes, named):
    with pytest.raises(SystemExit, match=rf"\b{named}\b.*netlists give"):
        gm_cell.device_table(resized(tmp_path, changes))


def test_fold_off_the_grid_fails(tmp_path):
    with pytest.raises(SystemExit, match="XW1 .*4 fingers is off the 5 nm grid"):
        gm_cell.device_table(resized(tmp_path, {("XW[12]", "w"): 10.01}))


# ---- matching ----------------------------------------------------------------

def drains(entry):
    found = gm_cell.instances(gm_cell.NETLISTS)
    return Counter(found[name]["nets"][0] for name in gm_cell.DRAWN[entry][1])


def test_load_array_is_common_centroid():
    order = gm_cell.LOAD_ORDER
    partner = {"XL1": "XL2", "XL2": "XL1", "XL3": "XL4", "XL4": "XL3"}
    for row, names in enumerate(order):
        for column, name in enumerate(names):
            assert order[-1 - row][-1 - column] == partner.get(name, name)


def test_every_load_and_diode_unit_is_drawn():
    drawn = Counter(island[1][-1] for row in gm_cell.LOAD_ROWS for island in row[1:-1])
    assert drawn == drains("load")


def test_tail_row_mirrors_about_the_bias_diode():
    row = gm_cell.TAIL_DRAINS
    partner = {"T1": "T3", "T3": "T1", "T2": "T4", "T4": "T2"}
    assert row[len(row) // 2] == "IBIAS"
    assert [partner.get(net, net) for net in reversed(row)] == list(row)
    assert Counter(row) == drains("unit")


def test_sensing_pairs_mirror_each_other_on_their_sources():
    (gates_a, nets_a, _), (gates_b, nets_b, _) = gm_cell.SENSE_ROW[1:-1]
    assert nets_a[1] == "SA" and nets_b[1] == "SB"
    swap = {"OUTP": "OUTN", "SA": "SB"}
    assert [swap.get(net, net) for net in gates_a] == gates_b[::-1]
    assert [swap.get(net, net) for net in nets_a] == nets_b[::-1]


# ---- drawing -----------------------------------------------------------------

def test_drawing_follows_a_longer_load(tmp_path):
    """The load rows, four units long, set the cell's width."""
    widths = []
    for length in (9.0, 9.22):
        root = tmp_path / str(length)
        resized(root, {("XL[1-4]", "l"): length, ("XD[CX][12]", "l"): length})
        (root / "layout").mkdir()
        shutil.copy(SCRIPT, root / "layout")
        run = subprocess.run([sys.executable, "layout/gm_cell.py", "gm_cell.gds"], cwd=root,
                             capture_output=True, text=True, check=True)
        widths.append(float(re.search(r": ([\d.]+) x", run.stdout).group(1)))
    assert widths[1] - widths[0] == pytest.approx(4 * 0.22)
