# -----------------------------------------------------------------------------
# trimyield.py
# Trim yield of the model over process and mismatch draws
# -----------------------------------------------------------------------------
"""Run by the sign-off configuration as a command bench, once for each mismatch
sample at the typical corner. The first eight samples sit at the eight
combinations of the slow and fast corner files of the kit for the transistors,
the resistors and the MIM capacitors. Every later sample draws its process point
from its seed, by default from the kit's own process statistics (--process kit),
or anywhere between the corner files (--process box). The blocks are simulated
at that point with the sample's mismatch in the run's bandwidth mode, the
tester's search trims the model at 1.8 V and 27 C, and the trimmed cutoff is
checked against the mode's target at both supply ends.

With --report FOLDER it prints the yield and every miss of a finished run, for
each mode that its samples ran in."""

import argparse
import math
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
METHODS = ("kit", "box")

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

# ---- kit statistics ----------------------------------------------------------------
# The kit states its process spread in the commented statistics block of its
# global model file, one vary line a parameter. Its ngspice lines keep only a
# little of it: gauss() of a zero nominal adds nothing, the *_mc thresholds and
# oxides have no random term, and an lnorm is added as exp(). ngspice also
# puts a random .param's expression in wherever the parameter is used, so an
# agauss there gives each device and model card its own value. Each sample's
# point is therefore drawn here from its seed and written as plain values.
STATISTICS = "models_global.spice"
TYPICAL = ("parameters_fet_tt.spice", "parameters_res_nom.spice", "parameters_cap_nom.spice")

_VARY = re.compile(r"^\*\s*vary\s+(\w+)\s+dist=(gauss|lnorm)\s+std=([-+0-9.eE]+)\*process_mc_factor"
                   r"(\s+percent=yes)?\s*$")
_PLAIN = re.compile(r"^\+\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*(;.*)?$")

# ---- printed process figures ---------------------------------------------------
# A threshold or oxide figure adds the corner's parameter and the Monte Carlo's.
# The pfet_01v8_lvt model adds its own _mc share twice, so that device moves by
# twice its printed figure.
FIGURES = {
    "vth_shift_nfet_01v8_mv":     (("sw_vth0_sky130_fd_pr__nfet_01v8", "sw_vth0_sky130_fd_pr__nfet_01v8_mc"), 1e3),
    "vth_shift_nfet_01v8_lvt_mv": (("sw_vth0_sky130_fd_pr__nfet_01v8_lvt",
                                    "sw_vth0_sky130_fd_pr__nfet_01v8_lvt_mc"), 1e3),
    "vth_shift_pfet_01v8_mv":     (("sw_vth0_sky130_fd_pr__pfet_01v8", "sw_vth0_sky130_fd_pr__pfet_01v8_mc"), 1e3),
    "vth_shift_pfet_01v8_lvt_mv": (("sw_vth0_sky130_fd_pr__pfet_01v8_lvt",
                                    "sw_vth0_sky130_fd_pr__pfet_01v8_lvt_mc"), 1e3),
    "tox_lv_nm":                  (("sw_tox_lv_corner", "sw_tox_lv_mc"), 1e9),
    "polycd_nm":                  (("sw_polycd",), 1e9),
    "activecd_nm":                (("sw_activecd",), 1e9),
    "res_high_po_rs_ohm":         (("sw_sky130_fd_pr__res_high_po_rs",), 1.0),
    "mim_ca_ff_um2":              (("sw_cap_mim_ca",), 1e15),
    "mim_dw_nm":                  (("sw_cap_mim_dw",), 1e9),
}


class YieldError(RuntimeError):
    pass


# ---- box draws -----------------------------------------------------------------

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


def header_parameter(header, name):
    """A plain numeric .param that the header sets."""
    for line in Path(header).read_text().splitlines():
        match = re.match(rf"\s*\.param\s+{name}\s*=\s*([-+0-9.eE]+)\s*$", line, re.I)
        if match:
            return float(match.group(1))
    raise YieldError(f"{header} sets no {name}")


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


def box_values(folder, position):
    """Value of every parameter of the corner files with each family at its
    drawn position."""
    values = {}
    for family, (slow, fast) in FAMILIES.items():
        where = position[family]
        if not -1.0 <= where <= 1.0:
            raise YieldError(f"{family} position {where} outside the corners")
        for name, (typical, offset) in corner_parameters(folder / (slow if where >= 0 else fast)).items():
            values[name] = typical + abs(where) * offset
    return values


def parameter_lines(values):
    """.param lines that restate each parameter at its value.

    ngspice puts the expression of a parameter written with a random function
    in wherever it is used, so a plain redefinition of one of the kit's random
    parameters is lost. Each line therefore carries a zero multiple of agauss,
    which draws from the sample's sequence and adds nothing."""
    return "".join(f".param {name} = {{{value:.9g}}} + 0*agauss(0,1,1)\n" for name, value in values.items())


# ---- kit draws -------------------------------------------------------------------

def kit_statistics(folder):
    """(parameter, distribution, sigma, relative) of every vary line of the
    process block of the kit's statistics, in the file's order."""
    path = Path(folder) / STATISTICS
    statistics, inside = {}, False
    for line in path.read_text().splitlines():
        line = line.strip()
        if re.match(r"\*\s*process\s*\{", line):
            inside = True
        elif inside and re.match(r"\*\s*\}", line):
            inside = False
        elif inside and re.match(r"\*\s*vary\b", line):
            match = _VARY.match(line)
            if not match:
                raise YieldError(f"{path}: cannot read {line}")
            name, distribution = match.group(1), match.group(2)
            sigma, relative = float(match.group(3)), bool(match.group(4))
            if name in statistics:
                raise YieldError(f"{path}: {name} is varied twice")
            if distribution == "lnorm" and relative:
                raise YieldError(f"{path}: {name} is a relative lnorm")
            statistics[name] = (distribution, sigma, relative)
    if not statistics:
        raise YieldError(f"{path}: no process statistics")
    return [(name, *entry) for name, entry in statistics.items()]


def typical_values(folder):
    """Value at the typical corner of every parameter of the kit's typical
    files and of the plain numeric parameters of its global file."""
    values = {}
    for name in TYPICAL:
        for parameter, (typical, offset) in corner_parameters(Path(folder) / name).items():
            values[parameter] = typical + offset
    for line in (Path(folder) / STATISTICS).read_text().splitlines():
        match = _PLAIN.match(line.strip())
        if match:
            values.setdefault(match.group(1), float(match.group(2)))
    return values


def kit_values(folder, seed, scale):
    """Value of every parameter that the kit's statistics vary, drawn from the
    seed: a gauss is absolute, or in percent of the typical value, and an
    lnorm multiplies the typical value by exp(sigma * deviate). scale is the
    header's process_mc_factor."""
    if seed < 1:
        raise YieldError(f"sample seed {seed} is not a positive sample number")
    statistics = kit_statistics(folder)
    typical = typical_values(folder)
    deviates = np.random.default_rng(seed).standard_normal(len(statistics))
    values = {}
    for (name, distribution, sigma, relative), deviate in zip(statistics, deviates):
        if name not in typical:
            raise YieldError(f"{name} is varied by the kit's statistics but has no typical value")
        spread = sigma * scale * float(deviate)
        if distribution == "lnorm":
            values[name] = typical[name] * math.exp(spread)
        elif relative:
            values[name] = typical[name] * (1 + spread / 100)
        else:
            values[name] = typical[name] + spread
    return values


# ---- one sample --------------------------------------------------------------------

def process_point(folder, seed, method, scale):
    """How the sample's process was drawn (corner, box or kit), the position of
    each family (None for a kit draw) and every parameter that it restates."""
    if method not in METHODS:
        raise YieldError(f"process method {method!r} is none of {', '.join(METHODS)}")
    position = draw(seed)
    if seed <= CORNER_SAMPLES:
        return "corner", position, box_values(folder, position)
    if method == "box":
        return "box", position, box_values(folder, position)
    return "kit", None, kit_values(folder, seed, scale)


def process_figures(folder, values):
    """The printed figures of a process point, from the restated values and the
    typical ones."""
    typical = typical_values(folder)
    figures = {}
    for figure, (names, scale) in FIGURES.items():
        missing = [name for name in names if name not in values and name not in typical]
        if missing:
            raise YieldError(f"{figure}: the kit has no {', '.join(missing)}")
        figures[figure] = sum(values.get(name, typical.get(name)) for name in names) * scale
    return figures


def trim_sample(folder, header, seed, bw50, method):
    kit = kit_folder(header)
    kind, position, values = process_point(kit, seed, method, header_parameter(header, "process_mc_factor"))
    filters = blocks.characterise(folder, "draw", SUPPLIES, TRIM_TEMP, bw50, full=False,
                                  process=parameter_lines(values))
    code, _ = model.trim(filters[tester.TRIM_SUPPLY])
    errors = {supply: (model.cutoff(filters[supply], code) / filters[supply].target_hz - 1) * 100
              for supply in SUPPLIES}
    return kind, position, process_figures(kit, values), code, errors, filters[tester.TRIM_SUPPLY]


def main(method="kit"):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_SEED"):
        if not os.environ.get(name):
            raise SystemExit(f"{name} is not set: the yield bench runs as a sign-off command bench")
    seed = int(os.environ["SIGNOFF_SEED"])
    bw50 = tester.bandwidth_mode()
    kind, position, figures, code, errors, trimmed = trim_sample(
        Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], seed, bw50, method)

    worst = max(errors.values(), key=abs)
    print(f"bw50 = {bw50}")
    print(f"process = {kind}")
    for family, where in (position or {}).items():
        print(f"{family}_position = {where:.4f}")
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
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
DRAW_NAMES = {"kit": "process from the kit's statistics", "box": "process uniform between the corners",
              "corner": "process at the corners"}
_DRAWN = re.compile(r"^process = (\S+)\s*$", re.M)


def _draw_of(log, text):
    found = _DRAWN.findall(text)
    if len(found) != 1 or found[0] not in DRAW_NAMES:
        raise YieldError(f"{log}: process is {found or 'not printed'}, expected one of {', '.join(DRAW_NAMES)}")
    return found[0]


def report(folder):
    """Yield and every miss of the finished samples under folder, one
    command.log a sample, for each bandwidth mode in turn. Returns
    (trimmed, samples) keyed by bw50. A sample without its figures, or a mode
    whose samples were drawn by both methods, fails the report."""
    logs = sorted(Path(folder).glob("*sample_*/command.log"),
                  key=lambda path: int(re.search(r"sample_(\d+)", str(path)).group(1)))
    if not logs:
        raise YieldError(f"no yield samples under {folder}")
    positions = [f"{family}_position" for family in FAMILIES]
    samples, draws, misses = {}, {}, {}
    for log in logs:
        text = log.read_text()
        try:
            found = read_figures(text, ["bw50", "trimmed"])
            bw50, trimmed = found["bw50"], found["trimmed"]
            if bw50 not in MODE_NAMES:
                raise YieldError(f"{log}: bw50 is {bw50:g}, expected 0 or 1")
            if trimmed not in (0, 1):
                raise YieldError(f"{log}: trimmed is {trimmed}, expected 0 or 1")
            kind = _draw_of(log, text)
            drawn = list(FIGURES) if kind == "kit" else positions
            figures = read_figures(text, drawn + ["code", "fc_error_pct"])
        except SpiceDataError as error:
            raise YieldError(f"{log}: {error}") from None
        mode = int(bw50)
        samples[mode] = samples.get(mode, 0) + 1
        draws.setdefault(mode, set()).add(kind)
        if trimmed == 0:
            where = ", ".join(f"{name.removesuffix('_position')} {figures[name]:g}" for name in drawn)
            misses.setdefault(mode, []).append(
                f"  miss {log.parent.name} ({kind}): {where}, code {figures['code']:g}, "
                f"error {figures['fc_error_pct']:g} %")

    result = {}
    for bw50 in sorted(samples):
        methods = draws[bw50] - {"corner"}
        if len(methods) > 1:
            raise YieldError(f"the {MODE_NAMES[bw50]} samples under {folder} were drawn by both methods")
        missed = misses.get(bw50, [])
        trimmed = samples[bw50] - len(missed)
        print(f"trim yield on the model, {MODE_NAMES[bw50]} mode, {DRAW_NAMES[min(methods, default='corner')]}: "
              f"{trimmed} of {samples[bw50]} samples ({100 * trimmed / samples[bw50]:.1f}%)")
        for line in missed:
            print(line)
        result[bw50] = (trimmed, samples[bw50])
    return result


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Trim yield of the model")
    parser.add_argument("--process", choices=METHODS, default="kit",
                        help="draws after the corner samples: the kit's statistics or uniform between the corners")
    parser.add_argument("--report", metavar="FOLDER", help="print the yield of a finished run")
    arguments = parser.parse_args()
    try:
        if arguments.report:
            report(arguments.report)
        else:
            main(arguments.process)
    except (YieldError, blocks.BlockError, model.ModelError, tester.TesterError, ValueError) as error:
        sys.exit(f"yield failed: {error}")
