# -----------------------------------------------------------------------------
# post.py
# Figures from the benches' simulator output
# -----------------------------------------------------------------------------
"""Run as `python3 -m mellowpass.post BENCH` in the project root after a bench
deck. Reads the files the deck wrote in $SIGNOFF_DIR and prints `name = value`."""

import math
import os
import sys
from pathlib import Path

from mellowpass import commonmode, measure
from mellowpass.spicedata import mode_scale, read_wrdata

CODES = 32
PINS = ["v(inp)", "v(inn)", "v(outp)", "v(outn)"]
REFERENCE_HZ = measure.REFERENCE_HZ


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    return Path(folder)


def differential(data, positive, negative):
    return data[positive] - data[negative]


def pins(path):
    """Scale, differential input and differential output of a file of the four pins."""
    data = read_wrdata(path, PINS)
    scale = next(values for name, values in data.items() if name not in PINS)
    return scale, differential(data, "v(inp)", "v(inn)"), differential(data, "v(outp)", "v(outn)")


# ---- benches -------------------------------------------------------------------

def function(folder):
    time, vin, vout = pins(folder / "function.txt")

    # The last 100 us hold whole periods of both tones.
    passband = measure.signed_gain(time, vin, vout, 10e3, periods=1)
    stopband = measure.signed_gain(time, vin, vout, 2e6, periods=200)
    if stopband == 0:
        raise measure.MeasureError("no 2 MHz tone at the output")
    return {
        "gain_10k": passband,
        "rejection_db": 20 * math.log10(abs(passband) / abs(stopband)),
    }


def response(path):
    frequency, vin, vout = pins(path)
    return frequency, vout / vin


def codes(folder):
    reference = REFERENCE_HZ * mode_scale(folder)
    cutoffs, shapes, qualities = [], [], {}
    for code in range(CODES):
        frequency, gain = response(folder / f"code_{code}")
        cutoffs.append(measure.cutoff(frequency, gain, reference))
        shapes.append(measure.shape_error_db(frequency, gain, reference))
        if code in (0, CODES - 1):
            qualities[f"q_code{code}"], _ = measure.quality_factor(frequency, gain, 2 * cutoffs[-1])
    return qualities | {
        "fc_code0_khz": cutoffs[0] / 1e3,
        "fc_code31_khz": cutoffs[-1] / 1e3,
        "max_step_pct": measure.max_step_pct(cutoffs),
        "shape_db": shapes,
    }


def noise(folder):
    data = read_wrdata(folder / "noise.txt", ["onoise_spectrum"])
    total = measure.integrated_noise(data["frequency"], data["onoise_spectrum"], 1e3, 1e6)
    return {"vn_uvrms": total * 1e6}


def thd(folder):
    data = read_wrdata(folder / "thd.txt", ["v(outp)", "v(outn)"])
    vout = differential(data, "v(outp)", "v(outn)")
    return {"thd_dbc": measure.thd(data["time"], vout, 10e3, periods=4)}


BENCHES = {
    "function": function,
    "codes":    codes,
    "noise":    noise,
    "thd":      thd,
    "cmfb":     commonmode.cmfb,
    "startup":  commonmode.startup,
    "cell_cmfb": commonmode.cell_cmfb,
}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        raise SystemExit(f"usage: python3 -m mellowpass.post {{{','.join(BENCHES)}}}")
    figures = BENCHES[arguments[0]](run_folder())
    for name, value in figures.items():
        for one in value if isinstance(value, (list, tuple)) else [value]:
            print(f"{name} = {one:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
