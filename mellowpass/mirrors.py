# -----------------------------------------------------------------------------
# mirrors.py
# Output currents of the bias block's mirrors
# -----------------------------------------------------------------------------
"""Run as `python3 -m mellowpass.mirrors` in the project root after the bias
deck. Reads bias.txt in $SIGNOFF_DIR and prints `name = value`."""

import math
from pathlib import Path

import numpy as np

from mellowpass.post import run_folder
from mellowpass.spicedata import SpiceDataError, read_wrdata

OUTPUTS = 4
TARGET_A = 2.5e-6
LEVELS = ["v(mode200)", "v(mode50)"]
# Share of the record that must hold still, and how far it may drift, as a
# share of the final value or of the floor for values near zero
TAIL = 0.25
DRIFT = 1e-5
CURRENT_FLOOR_A = 1e-9
LEVEL_FLOOR_V = 1e-3


def settled(time, values, name, floor):
    """Last value of a transient, after a check that its last quarter is flat."""
    if len(time) < 8:
        raise SpiceDataError(f"{name}: {len(time)} points, too few to judge settling")
    tail = values[time >= time[-1] * (1 - TAIL)]
    spread = np.max(tail) - np.min(tail)
    if spread > DRIFT * max(abs(values[-1]), floor):
        raise SpiceDataError(f"{name} still moves by {spread:.3g} over the last quarter of the record")
    return float(values[-1])


def figures(folder):
    currents = [f"i(vm{k})" for k in range(1, OUTPUTS + 1)]
    data = read_wrdata(Path(folder) / "bias.txt", currents + LEVELS)
    time = data.get("time")
    if time is None:
        raise SpiceDataError("bias.txt holds no transient")
    found = {}
    errors = []
    for k, name in enumerate(currents, start=1):
        current = settled(time, data[name], name, CURRENT_FLOOR_A)
        if current <= 0:
            raise SpiceDataError(f"IB{k} carries {current:.3g} A, no current into its diode")
        found[f"ib{k}_ua"] = current * 1e6
        errors.append(abs(current / TARGET_A - 1))
    found["current_error_pct"] = 100 * max(errors)
    for name in LEVELS:
        found[f"{name[2:-1]}_v"] = settled(time, data[name], name, LEVEL_FLOOR_V)
    return found


def main():
    for name, value in figures(run_folder()).items():
        if not math.isfinite(value):
            raise SpiceDataError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
