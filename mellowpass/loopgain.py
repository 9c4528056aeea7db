# -----------------------------------------------------------------------------
# loopgain.py
# Loop gain from a two-run Tian probe
# -----------------------------------------------------------------------------
"""The probe follows M. Tian, V. Visvanathan, J. Hantgan and K. Kundert,
"Striving for small-signal stability", IEEE Circuits and Devices Magazine, 2001.

The loop is broken between node x, where its signal returns, and node y, where
the signal leaves again. A voltage source in series from x to y and a current
source into x inject one at a time, each with unit magnitude. The voltage run
gives V(x), and the current run gives the current from x through the series
source toward y. With both sides of the break loaded, these give the loop gain
L (closed loop A / (1 + L)) from

    1 / (1 + L) = 1 + V(x) + I(x to y)

which equals Middlebrook's double-injection result (Tv Ti - 1) / (Tv + Ti + 2),
with Tv = -V(x) / V(y) in the voltage run and Ti the ratio of the currents into
the x side and the y side in the current run.
"""

import numpy as np

from mellowpass.measure import MeasureError


def tian(node_voltage, probe_current):
    """Loop gain from the voltage run's V(x) and the current run's current x to y.

    Both are complex arrays over the same frequencies, for unit injections.
    """
    node_voltage = _complex("node voltage", node_voltage)
    probe_current = _complex("probe current", probe_current)
    if node_voltage.shape != probe_current.shape:
        raise MeasureError(
            f"node voltage has {node_voltage.size} points, "
            f"probe current {probe_current.size}")

    # The sum is -1 only for a loop gain that is infinite.
    denominator = 1.0 + node_voltage + probe_current
    if np.any(denominator == 0):
        raise MeasureError("probe data give an infinite loop gain")
    return 1.0 / denominator - 1.0


def _complex(name, values):
    values = np.asarray(values, dtype=complex)
    if values.ndim != 1 or values.size == 0:
        raise MeasureError(f"{name} must be a non-empty one-dimensional array")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} contains NaN or infinity")
    return values

