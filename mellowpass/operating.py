# -----------------------------------------------------------------------------
# operating.py
# Check that a deck's operating point converged
# -----------------------------------------------------------------------------
"""Run as `python3 -m mellowpass.operating` after a deck that reads its figures
from an operating point. ngspice falls back to a short transient when Newton,
gmin and source stepping all fail, and notes it only in the log, so the run is
failed on that note. Standard library only, because it runs after each of the
offset bench's hundreds of mismatch samples."""

import os
import re
import sys
from pathlib import Path

READ_NOTE = "is read from the operating point"
FALLBACK = re.compile(r"(?i)transient op started")


def check(log):
    """Raises ValueError unless the deck said it read the operating point and
    ngspice reached that point without its transient fallback."""
    if READ_NOTE not in log:
        raise ValueError("the deck did not say that it read its operating point")
    if FALLBACK.search(log):
        raise ValueError("the operating point did not converge, and ngspice fell back to a transient")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise SystemExit(f"{log}: no such file")
    try:
        check(log.read_text())
    except ValueError as error:
        raise SystemExit(f"operating point: {error}") from None


if __name__ == "__main__":
    main()
