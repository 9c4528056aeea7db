# -----------------------------------------------------------------------------
# trimyield.py
# Trim yield of the model over process and mismatch draws
# -----------------------------------------------------------------------------
"""Run by the sign-off configuration as a command bench, once for each mismatch
sample at the typical corner. The sample's seed also draws a process point for
the transistors, the resistors and the MIM capacitors, anywhere between the
slow and the fast corner files of the kit, and the first eight samples sit at
the eight combinations of the ends. The blocks are simulated at that point with
the sample's mismatch in the run's bandwidth mode, the tester's search trims the
model at 1.8 V and 27 C, and the trimmed cutoff is checked against the mode's
target at both supply ends.

With --report FOLDER it prints the yield and every miss of a finished run, for
each mode that its samples ran in."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from mellowpass import blocks, model, tester
from mellowpass.spicedata import SpiceDataError, read_figures

SUPPLIES = (tester.TRIM_SUPPLY, 1.62, 1.98)
TRIM_TEMP = 27.0
LIMIT_PCT = 3.0

# ---- process families ----------------------------------------------------------
# Each family moves between the kit's two corner files, slow or high at +1 and
# fast or low at -1, with the typical corner at 0.
FAMILIES = {
    "fet": ("parameters_fet_ss.spice", "parameters_fet_ff.spice"),
    "res": ("parameters_res_high.spice", "parameters_res_low.spice"),
    "cap": ("parameters_cap_high.spice", "parameters_cap_low.spice"),
}
CORNER_SAMPLES = 2 ** len(FAMILIES)

_PARAMETER = re.compile(r"^\.param\s+(\w+)\s*=\s*\{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}")


class YieldError(RuntimeError):
    pass


def draw(seed):
    """Process position of each family for one sample."""
    if seed < 1:
        raise YieldError(f"sample seed {seed} is not a positive sample number")
    if seed <= CORNER_SAMPLES:
        return {family: 1.0 if (seed - 1) >> index & 1 else -1.0 for index, family in enumerate(FAMILIES)}
    generator = np.random.default_rng(seed)
    return {family: float(generator.uniform(-1.0, 1.0)) for family in FAMILIES}


def kit_folder(header):
    """The folder of the kit's corner parameter files, as the header includes them."""
    for line in Path(header).read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S*parameters_fet_\w+\.spice)", line, re.I)
        if match:
            return Path(match.group(1)).parent
    raise YieldError(f"{header} includes no parameters_fet file")


def corner_parameters(path):
    """Typical value and corner offset of every parameter of one corner file."""
    parameters = {}
    for line in Path(path).read_text().splitlines():
        if not line.startswith(".param"):
            continue
        match = _PARAMETER.match(line)
        if not match:
            raise YieldError(f"{path}: cannot read {line.strip()}")
        parameters[match.group(1)] = (float(match.group(2)), float(match.group(3)))
    if not parameters:
        raise YieldError(f"{path}: no parameters")
    return parameters


def process_lines(folder, position):
    """.param lines that place each family at its drawn position.

    ngspice sets a parameter written with a random function after the plain
    ones, so a plain redefinition of the kit's parameters is lost. Each line
    therefore carries a zero multiple of agauss, which draws one number from
    the sample's sequence and adds nothing."""
    lines = []
    for family, (slow, fast) in FAMILIES.items():
        where = position[family]
        if not -1.0 <= where <= 1.0:
            raise YieldError(f"{family} position {where} outside the corners")
        for name, (typical, offset) in corner_parameters(folder / (slow if where >= 0 else fast)).items():
            lines.append(f".param {name} = {{{typical + abs(where) * offset:.9g}}} + 0*agauss(0,1,1)")
    return "\n".join(lines) + "\n"


def trim_sample(folder, header, seed, bw50):
    position = draw(seed)
    filters = blocks.characterise(folder, "draw", SUPPLIES, TRIM_TEMP, bw50, full=False,
                                  process=process_lines(kit_folder(header), position))
    code, _ = model.trim(filters[tester.TRIM_SUPPLY])
    errors = {supply: (model.cutoff(filters[supply], code) / filters[supply].target_hz - 1) * 100
              for supply in SUPPLIES}
    return position, code, errors, filters[tester.TRIM_SUPPLY]


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_SEED"):
        if not os.environ.get(name):
            raise SystemExit(f"{name} is not set: the yield bench runs as a sign-off command bench")
    seed = int(os.environ["SIGNOFF_SEED"])
    bw50 = tester.bandwidth_mode()
    position, code, errors, trimmed = trim_sample(Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
                                                  seed, bw50)

    worst = max(errors.values(), key=abs)
    print(f"bw50 = {bw50}")
    for family, where in position.items():
        print(f"{family}_position = {where:.4f}")
    for number, cell in enumerate(trimmed.cells, start=1):
        print(f"gm{number}_us = {cell.gm * 1e6:.6g}")
        print(f"vos{number}_mv = {cell.offset * 1e3:.6g}")
    print(f"c1_code0_pf = {trimmed.c1[0] * 1e12:.6g}")
    print(f"code = {code}")
    for supply in SUPPLIES:
        print(f"fc_error_{blocks.tag(supply)}_pct = {errors[supply]:.6g}")
    print(f"fc_error_pct = {worst:.6g}")
    print(f"trimmed = {int(all(abs(error) <= LIMIT_PCT for error in errors.values()))}")


# ---- report ----------------------------------------------------------------------

MODE_NAMES = {0: "200 kHz", 1: "50 kHz"}


def report(folder):
    """Yield and every miss of the finished samples under folder, one
    command.log a sample, for each bandwidth mode in turn. Returns
    (trimmed, samples) keyed by bw50. A sample without its figures fails the
    report."""
    logs = sorted(Path(folder).glob("*sample_*/command.log"),
                  key=lambda path: int(re.search(r"sample_(\d+)", str(path)).group(1)))
    if not logs:
        raise YieldError(f"no yield samples under {folder}")
    drawn = [f"{family}_position" for family in FAMILIES]
    samples, misses = {}, {}
    for log in logs:
        text = log.read_text()
        try:
            found = read_figures(text, ["bw50", "trimmed"])
            bw50, trimmed = found["bw50"], found["trimmed"]
            if bw50 not in MODE_NAMES:
                raise YieldError(f"{log}: bw50 is {bw50:g}, expected 0 or 1")
            if trimmed not in (0, 1):
                raise YieldError(f"{log}: trimmed is {trimmed}, expected 0 or 1")
            samples[int(bw50)] = samples.get(int(bw50), 0) + 1
            if trimmed == 0:
                misses.setdefault(int(bw50), []).append(
                    (log.parent.name, read_figures(text, drawn + ["code", "fc_error_pct"])))
        except SpiceDataError as error:
            raise YieldError(f"{log}: {error}") from None

    result = {}
    for bw50 in sorted(samples):
        missed = misses.get(bw50, [])
        trimmed = samples[bw50] - len(missed)
        print(f"trim yield on the model, {MODE_NAMES[bw50]} mode: {trimmed} of {samples[bw50]} samples "
              f"({100 * trimmed / samples[bw50]:.1f}%)")
        for sample, figures in missed:
            where = ", ".join(f"{name.removesuffix('_position')} {figures[name]:g}" for name in drawn)
            print(f"  miss {sample}: {where}, code {figures['code']:g}, error {figures['fc_error_pct']:g} %")
        result[bw50] = (trimmed, samples[bw50])
    return result


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Trim yield of the model")
    parser.add_argument("--report", metavar="FOLDER", help="print the yield of a finished run")
    arguments = parser.parse_args()
    try:
        if arguments.report:
            report(arguments.report)
        else:
            main()
    except (YieldError, blocks.BlockError, model.ModelError, tester.TesterError, ValueError) as error:
        sys.exit(f"yield failed: {error}")
