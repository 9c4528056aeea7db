# -----------------------------------------------------------------------------
# plots.py
# Datasheet curves from the sign-off bench runs
# -----------------------------------------------------------------------------
"""Reads the run folders that `signoff sim` leaves under build/signoff and
writes the datasheet's PNG curves into doc/. `make plots` runs the two
benches at tt, 1.8 V and 27 C first."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mellowpass import measure
from mellowpass.post import response
from mellowpass.spicedata import read_wrdata

RUNS = ROOT / "build" / "signoff"
OUT = ROOT / "doc"
SOURCE = "extracted gm_cell, signoff sim at tt (1.8 V, 27 C)"


def run_folder(bench):
    folder = RUNS / f"mellowpass.sim.{bench}" / "spec" / bench / "tt_temp_27.0_vdd_1.8"
    if not folder.is_dir():
        raise SystemExit(f"{folder} is missing: run make plots")
    return folder


def figure():
    plot, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    axes.grid(True, which="both", alpha=0.3)
    return plot, axes


def save(plot, name):
    plot.tight_layout()
    plot.savefig(OUT / name)
    plt.close(plot)


# ---- response over the codes ---------------------------------------------------

def codes():
    folder = run_folder("codes")
    plot, axes = figure()
    cutoffs = []
    for code in range(32):
        frequency, gain = response(folder / f"code_{code}")
        cutoffs.append(measure.cutoff(frequency, gain))
        if code % 4 == 0 or code == 31:
            axes.semilogx(frequency, 20 * np.log10(np.abs(gain)), linewidth=0.8, label=f"code {code}")
    axes.set(xlabel="frequency (Hz)", ylabel="gain (dB)", ylim=(-50, 3), title=f"Response, {SOURCE}")
    axes.title.set_fontsize(8)
    axes.legend(fontsize=6, ncol=2)
    save(plot, "response.png")

    plot, axes = figure()
    axes.plot(range(32), np.array(cutoffs) / 1e3, "o-", markersize=3)
    axes.axhline(200, color="k", linewidth=0.6)
    axes.set(xlabel="trim code", ylabel="cutoff (kHz)", title=f"Cutoff against code, {SOURCE}")
    axes.title.set_fontsize(8)
    save(plot, "cutoff_code.png")


# ---- noise ---------------------------------------------------------------------

def noise():
    folder = run_folder("noise")
    data = read_wrdata(folder / "noise.txt", ["onoise_spectrum"])
    plot, axes = figure()
    axes.loglog(data["frequency"], data["onoise_spectrum"] * 1e9)
    axes.set(xlabel="frequency (Hz)", ylabel="output noise (nV/rtHz)",
             title=f"Differential output noise, {SOURCE}")
    axes.title.set_fontsize(8)
    save(plot, "noise.png")


if __name__ == "__main__":
    codes()
    noise()
