# -----------------------------------------------------------------------------
# modelbench.py
# Model bench: trimmed model cutoff against the transistors
# -----------------------------------------------------------------------------
"""Run by the sign-off configuration as a command bench, once for each corner,
supply, temperature and bandwidth mode. The blocks are simulated in the run's
mode at 1.8 V and 27 C, where the production trim runs, and at the run's own
supply and temperature. The tester's search picks the code on the model, and
the model's cutoff at that code is compared with an AC run of the transistor
filter at the same code."""

import os
import sys
from pathlib import Path

from mellowpass import blocks, measure, model, tester

THD_AMPLITUDE = 0.15
THD_FREQUENCY = 10e3


def environment():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        if not os.environ.get(name):
            raise SystemExit(f"{name} is not set: the model bench runs as a sign-off command bench")
    return Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])


def main():
    folder, vdd, temp = environment()
    bw50 = tester.bandwidth_mode()

    trimming = blocks.characterise(folder, "trim", [tester.TRIM_SUPPLY], 27.0, bw50, full=False)
    code, log = model.trim(trimming[tester.TRIM_SUPPLY])
    for trial, gain in log:
        print(f"search code {trial:2d}: {gain:+.3f} dB")

    running = blocks.characterise(folder, "run", [vdd], temp, bw50)[vdd]
    predicted = model.cutoff(running, code)
    simulated = tester.ac_cutoff(folder, code, bw50)
    every = model.cutoffs(running)

    print(f"bw50 = {bw50}")
    print(f"code = {code}")
    print(f"fc_khz = {predicted / 1e3:.6g}")
    print(f"fc_transistor_khz = {simulated / 1e3:.6g}")
    print(f"fc_agreement_pct = {(predicted / simulated - 1) * 100:.6g}")
    print(f"q = {model.quality(running, code):.6g}")
    print(f"fc_code0_khz = {every[0] / 1e3:.6g}")
    print(f"fc_code31_khz = {every[-1] / 1e3:.6g}")
    print(f"max_step_pct = {measure.max_step_pct(every):.6g}")
    print(f"vn_uvrms = {model.integrated_noise(running, code) * 1e6:.6g}")
    print(f"thd_dbc = {model.harmonic_distortion_db(running, code, THD_AMPLITUDE, THD_FREQUENCY):.6g}")

    # ---- parameters of the run
    for number, cell in enumerate(running.cells, start=1):
        print(f"gm{number}_us = {cell.gm * 1e6:.6g}")
    first = running.cells[0]
    print(f"go1_us = {first.go * 1e6:.6g}")
    for name in ("cin", "cout", "cf", "cx"):
        print(f"{name}1_ff = {getattr(first, name) * 1e15:.6g}")
    print(f"g3_1_ua_v3 = {first.g3 * 1e6:.6g}")
    print(f"noise1_nv = {first.noise.white ** 0.5 * 1e9:.6g}")
    print(f"noise1_corner_khz = {first.noise.corner / 1e3:.6g}")
    for code in (0, model.CODES - 1):
        print(f"c1_code{code}_pf = {running.c1[code] * 1e12:.6g}")
        print(f"c2_code{code}_pf = {running.c2[code] * 1e12:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockError, model.ModelError, tester.TesterError, ValueError) as error:
        sys.exit(f"model bench failed: {error}")
