# -----------------------------------------------------------------------------
# test_operating.py
# Operating-point check after the offset bench
# -----------------------------------------------------------------------------

import subprocess
from pathlib import Path

import pytest

from mellowpass import operating

CONVERGED = """Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
vos_mv is read from the operating point
vos_mv = 2.0691418186e-01
"""

FALLBACK = """Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
vos_mv is read from the operating point
vos_mv = 3.1e+00
"""


def test_converged_operating_point_passes():
    operating.check(CONVERGED)


def test_transient_fallback_fails():
    with pytest.raises(ValueError, match="fell back to a transient"):
        operating.check(FALLBACK)


def test_deck_that_never_read_its_operating_point_fails():
    with pytest.raises(ValueError, match="did not say"):
        operating.check("vos_mv = 1.0\n")


def test_run_folder_without_a_log_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        operating.main()


def test_run_folder_with_the_fallback_fails(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text(FALLBACK)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="operating point"):
        operating.main()


def test_ngspice_fallback_on_a_circuit_without_a_dc_solution_fails(tmp_path):
    deck = Path(__file__).parent / "cases" / "operating" / "no_dc_path.cir"
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    with pytest.raises(ValueError, match="fell back to a transient"):
        operating.check(done.stdout + done.stderr)
