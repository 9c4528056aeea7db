# -----------------------------------------------------------------------------
# spicedata.py
# Readers for ngspice wrdata files and printed figures
# -----------------------------------------------------------------------------

import math
import re
import subprocess
from pathlib import Path

import numpy as np


class SpiceDataError(ValueError):
    pass


class SimulationError(RuntimeError):
    pass


# ---- batch runs -------------------------------------------------------------

_FAILED = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small")


def run_deck(folder, name, text):
    """Writes NAME.sp in folder, runs ngspice on it in batch mode there and keeps
    its output in NAME.log. Any ngspice error fails the run. Returns stdout."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or _FAILED.search(done.stdout + done.stderr):
        raise SimulationError(f"ngspice failed in {name}; see {log}")
    return done.stdout


# ---- wrdata files -----------------------------------------------------------

def read_wrdata(path, names):
    """Read a file written by ngspice wrdata with wr_singlescale and wr_vecnames.

    The header holds the scale name followed by one name per column. A complex
    vector is written as two adjacent columns under the same name (real, then
    imaginary), so a name repeated twice is read as one complex vector. Names are
    matched without regard to case because ngspice keeps the case of the deck.

    Returns a dict keyed by each requested name, plus the scale under its own
    header name (for example "frequency" or "time").
    """
    path = Path(path)
    if not path.is_file():
        raise SpiceDataError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise SpiceDataError(f"{path}: empty file")

    header = lines[0].split()
    columns = _group_columns(path, header)
    scale_name = header[0]
    if columns[0][2] != 1:
        raise SpiceDataError(f"{path}: scale {scale_name} written as complex")
    if any(name.lower() == scale_name.lower() for name, _, _ in columns[1:]):
        raise SpiceDataError(f"{path}: scale repeated, written without wr_singlescale")

    rows = lines[1:]
    if not rows:
        raise SpiceDataError(f"{path}: header but no data rows")
    table = np.empty((len(rows), len(header)))
    for number, line in enumerate(rows, start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise SpiceDataError(
                f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            table[number - 2] = [float(field) for field in fields]
        except ValueError:
            raise SpiceDataError(f"{path}:{number}: non-numeric field") from None
    if not np.all(np.isfinite(table)):
        row = int(np.argwhere(~np.isfinite(table))[0][0]) + 2
        raise SpiceDataError(f"{path}:{row}: NaN or infinite value")

    # A transient run writes the point at a breakpoint twice, so a repeated
    # time keeps its later row. Any step back is still an error.
    steps = np.diff(table[:, 0])
    if np.any(steps < 0) or scale_name.lower() != "time" and np.any(steps == 0):
        raise SpiceDataError(f"{path}: scale {scale_name} is not increasing")
    table = table[np.append(steps > 0, True)]
    scale = table[:, 0]

    by_name = {}
    for name, first, width in columns:
        key = name.lower()
        if key in by_name:
            raise SpiceDataError(f"{path}: vector {name} written more than once")
        if width == 1:
            by_name[key] = table[:, first].copy()
        else:
            by_name[key] = table[:, first] + 1j * table[:, first + 1]

    result = {scale_name: scale.copy()}
    for name in names:
        key = name.lower()
        if key not in by_name:
            raise SpiceDataError(f"{path}: no vector {name}")
        result[name] = by_name[key]
    return result


def _group_columns(path, header):
    # Consecutive equal names form one vector: one column real, two complex.
    groups = []
    index = 0
    while index < len(header):
        name = header[index]
        width = 1
        while index + width < len(header) and header[index + width] == name:
            width += 1
        if width > 2:
            raise SpiceDataError(f"{path}: {width} adjacent columns named {name}")
        groups.append((name, index, width))
        index += width
    return groups


# ---- printed figures --------------------------------------------------------

_FIGURE = re.compile(r"^\s*([^\s=]+)\s*=\s*(\S+)")


def read_figures(text, names):
    """Read figures from ngspice output lines of the form `name = number`.

    Lines from print (`gain = 1.0e+00`) and from meas (`gain = 1.0e+00 at= ...`)
    are both accepted, the first token after the equals sign being the value.
    A name printed twice must carry the same value both times.
    """
    found = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if match:
            found.setdefault(match.group(1).lower(), []).append(match.group(2))

    figures = {}
    for name in names:
        tokens = found.get(name.lower())
        if not tokens:
            raise SpiceDataError(f"figure {name} not printed")
        values = []
        for token in tokens:
            try:
                value = float(token)
            except ValueError:
                raise SpiceDataError(f"figure {name} is not a number: {token}") from None
            if not math.isfinite(value):
                raise SpiceDataError(f"figure {name} is not finite: {token}")
            values.append(value)
        if any(not math.isclose(value, values[0], rel_tol=1e-6, abs_tol=0.0)
               for value in values):
            raise SpiceDataError(f"figure {name} printed with different values")
        figures[name] = values[0]
    return figures


# ---- bandwidth mode -----------------------------------------------------------

def mode_scale(folder):
    """Frequency scale of a deck run's bandwidth mode, 1 at 200 kHz and 1/4 at
    50 kHz, from the bw50 that the deck printed in its log (run.log)."""
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise SpiceDataError(f"{log}: no such file")
    bw50 = read_figures(log.read_text(), ["bw50"])["bw50"]
    if bw50 not in (0, 1):
        raise SpiceDataError(f"{log}: bw50 is {bw50:g}, expected 0 or 1")
    return 1 - 0.75 * bw50
