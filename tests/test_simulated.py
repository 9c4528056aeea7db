# -----------------------------------------------------------------------------
# test_simulated.py
# Shorted dummies left out of an extracted netlist
# -----------------------------------------------------------------------------

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "simulated.py"

spec = importlib.util.spec_from_file_location("simulated", SCRIPT)
simulated = importlib.util.module_from_spec(spec)
spec.loader.exec_module(simulated)

EXTRACTED = """* cell, extracted by Magic
.subckt cell A B VDD VSS
X0 A B VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X2 VDD VDD VDD
+ VDD sky130_fd_pr__pfet_01v8_lvt w=4.53 l=9
X3 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=11.75 w=11.75
X4 A VSS sky130_fd_pr__cap_mim_m3_1 l=11.75 w=11.75
X5 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 l=25.15
X6 VSS VSS VSS B sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 A B 1.5e-15
C1 A VSS 2e-15
.ends
"""


def names(text):
    return [line.split()[0] for line in text.splitlines() if line[:1] in "XC"]


def test_every_device_on_one_net_is_left_out():
    text, dropped = simulated.strip(EXTRACTED)
    assert dropped == 4
    assert names(text) == ["X0", "X4", "X6", "C0", "C1"]


def test_continuation_lines_are_joined_before_judging():
    text, _ = simulated.strip(".subckt cell A VSS\nX0 A\n+ VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    assert "X0 A VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15" in text


def test_device_with_one_terminal_elsewhere_stays():
    assert not simulated.shorted("X6 VSS VSS VSS B sky130_fd_pr__nfet_01v8 w=1 l=0.15")
    assert simulated.shorted("X1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15")


def test_wiring_capacitors_stay():
    assert not simulated.shorted("C9 VSS VSS 1e-15")
    text, _ = simulated.strip(EXTRACTED)
    assert "C0 A B 1.5e-15" in text and "C1 A VSS 2e-15" in text


def test_netlist_without_subcircuit_fails(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text("* empty\n")
    done = subprocess.run([sys.executable, str(SCRIPT), str(source), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "no .subckt" in done.stderr


def test_missing_netlist_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)
    assert done.returncode != 0


@pytest.mark.parametrize("dropped", [0, 4])
def test_output_names_its_source(tmp_path, dropped):
    source = tmp_path / "cell.spice"
    source.write_text(EXTRACTED if dropped else EXTRACTED.replace(" VSS VSS VSS VSS ", " A B VSS VSS ")
                      .replace("X2 VDD VDD VDD", "X2 A VDD VDD").replace("X3 VSS VSS", "X3 A VSS")
                      .replace("X5 VSS VSS VSS", "X5 A B VSS"))
    target = tmp_path / "out" / "cell.spice"
    done = subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)], capture_output=True, text=True)
    assert done.returncode == 0
    assert f"{dropped} shorted dummies left out" in done.stdout
    assert target.read_text().startswith(f"* cell.spice: written by layout/simulated.py from {source}\n")
