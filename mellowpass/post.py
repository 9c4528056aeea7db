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

import numpy as np

from mellowpass import commonmode, measure
from mellowpass.spicedata import mode_scale, read_wrdata

CODES = 32
PINS = ["v(inp)", "v(inn)", "v(outp)", "v(outn)"]
REFERENCE_HZ = measure.REFERENCE_HZ
PASSBAND_HZ = 10e3
STOPBAND_HZ = 2e6
INPUT_RESIDUAL = 0.01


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
    scale = mode_scale(folder)
    passband_hz, stopband_hz = PASSBAND_HZ * scale, STOPBAND_HZ * scale
    time, vin, vout = pins(folder / "function.txt")

    # The last whole period of the in-band tone holds whole periods of both.
    span = 1 / passband_hz
    if measure.tone_residual(time, vin, (passband_hz, stopband_hz), span) > INPUT_RESIDUAL * np.std(vin):
        raise measure.MeasureError(
            f"the input is not two tones at {passband_hz:.6g} and {stopband_hz:.6g} Hz")
    passband = measure.signed_gain(time, vin, vout, passband_hz, periods=1)
    stopband = measure.signed_gain(time, vin, vout, stopband_hz, periods=round(stopband_hz * span))
    if stopband == 0:
        raise measure.MeasureError(f"no {stopband_hz:.6g} Hz tone at the output")

    # Whatever the two tones do not explain counts against the rejection as
    # one more unwanted tone of the same power, referred to the input tone. A
    # latched output's square wave would otherwise score as a filtered tone.
    amplitude = abs(measure.tone(time, vin, passband_hz, periods=1))
    residual = measure.tone_residual(time, vout, (passband_hz, stopband_hz), span)
    unwanted = max(abs(stopband), math.sqrt(2) * residual / amplitude)
    return {
        "passband_gain": passband,
        "residual_pct": 100 * residual / (abs(passband) * amplitude / math.sqrt(2)),
        "rejection_db": 20 * math.log10(abs(passband) / unwanted),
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
    "mode":     commonmode.mode,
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
