# -----------------------------------------------------------------------------
# arrays.py
# Capacitance figures of the capacitor array benches
# -----------------------------------------------------------------------------
"""Run as `python3 -m mellowpass.arrays` in the project root after an array
bench. Reads the files the deck wrote in $SIGNOFF_DIR and prints `name = value`."""

import math
import sys

import numpy as np

from mellowpass.post import run_folder
from mellowpass.spicedata import SpiceDataError, read_figures, read_wrdata

CODES = 32
FREQUENCY_HZ = 200e3
SIDES = {"p": "i(vp)", "n": "i(vn)"}


class ArrayError(ValueError):
    pass


def node_capacitance(path):
    """Capacitance on each top plate's source, array and bench capacitor
    together, from the one AC point of a code's file."""
    data = read_wrdata(path, list(SIDES.values()))
    scale = [name for name in data if name not in SIDES.values()]
    frequency = data[scale[0]]
    if scale[0].lower() != "frequency" or len(frequency) != 1:
        raise ArrayError(f"{path}: want one AC point, found {len(frequency)} rows of {scale[0]}")
    if not math.isclose(frequency[0], FREQUENCY_HZ, rel_tol=1e-6):
        raise ArrayError(f"{path}: the point is at {frequency[0]:.6g} Hz, not {FREQUENCY_HZ:.6g}")
    found = {}
    for side, name in SIDES.items():
        current = data[name]
        if not np.iscomplexobj(current):
            raise ArrayError(f"{path}: {name} is not complex")
        # The source's current flows into its positive node, so a capacitor
        # on it draws a negative imaginary part.
        found[side] = -current[0].imag / (2 * math.pi * frequency[0])
    return found


def capacitances(folder):
    """Node capacitance of each side at every code (F), and the bench's own
    capacitor a side that the deck printed in its log (run.log)."""
    log = folder / "run.log"
    if not log.is_file():
        raise SpiceDataError(f"{log}: no such file")
    bench = read_figures(log.read_text(), ["cbench"])["cbench"]
    if not bench >= 0:
        raise ArrayError(f"{log}: cbench is {bench:g}")
    missing = [code for code in range(CODES) if not (folder / f"code_{code}").is_file()]
    if missing:
        raise ArrayError(f"{folder}: no file for code {', '.join(map(str, missing))}")
    nodes = [node_capacitance(folder / f"code_{code}") for code in range(CODES)]
    node = {side: np.array([values[side] for values in nodes]) for side in SIDES}
    for side, values in node.items():
        if np.any(values <= bench):
            code = int(np.argmax(values <= bench))
            raise ArrayError(f"{folder}: side {side} at code {code} has {values[code]:.4g} F, "
                             f"no more than the bench's {bench:.4g} F")
    return node, bench


def nonlinearity(values):
    """Largest departure of an adjacent-code step from the mean step, in
    mean steps (LSB)."""
    steps = np.diff(values)
    mean = (values[-1] - values[0]) / (len(values) - 1)
    if not mean > 0:
        raise ArrayError(f"the mean step is {mean:.4g} F, the array does not grow with the code")
    return float(np.max(np.abs(steps / mean - 1)))


def figures(folder):
    node, bench = capacitances(folder)
    array = {side: values - bench for side, values in node.items()}
    steps = [100 * np.abs(np.diff(values)) / values[:-1] for values in node.values()]
    balance = 100 * np.abs(array["p"] - array["n"]) / ((array["p"] + array["n"]) / 2)
    dnl = {side: nonlinearity(values) for side, values in array.items()}
    result = {
        "step_pct": max(float(np.max(step)) for step in steps),
        "balance_pct": float(np.max(balance)),
        "dnl_lsb": max(dnl.values()),
    }
    for side, values in array.items():
        result[f"c_code0_{side}_pf"] = values[0] * 1e12
        result[f"c_code{CODES - 1}_{side}_pf"] = values[-1] * 1e12
        result[f"mean_step_{side}_ff"] = (values[-1] - values[0]) / (CODES - 1) * 1e15
        result[f"dnl_{side}_lsb"] = dnl[side]
    for name, value in result.items():
        if not math.isfinite(value):
            raise ArrayError(f"{folder}: {name} is {value}")
    return result


def main(arguments):
    if arguments:
        raise SystemExit("usage: python3 -m mellowpass.arrays")
    for name, value in figures(run_folder()).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
