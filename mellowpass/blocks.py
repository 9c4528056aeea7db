# -----------------------------------------------------------------------------
# blocks.py
# Block simulations that give the model its parameters
# -----------------------------------------------------------------------------
"""The four gm_cell instances, fed by the bias block as in the filter, and the
two capacitor arrays with their switches, each simulated on its own at one
supply, temperature and bandwidth mode. Every deck includes the sign-off header
and netlist of the run, so the cells are the extracted gm_cell and the corner's
models, and a mismatch sample draws its own devices."""

import math
import os
import re
from pathlib import Path

import numpy as np

from mellowpass.model import CODES, Cell, Filter, ModelError, NoiseDensity, mode_scale
from mellowpass.spicedata import SimulationError, SpiceDataError, read_wrdata, run_deck

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "mellowpass.spice"
SURROUNDINGS = ROOT / "benches" / "surroundings.sp"

CELLS = 4
BITS = 5
# Y parameters and capacitance are read at the mode's own cutoff
FREQUENCY = 200e3
# The cubic is fitted over the full-scale peak of a 300 mVpp differential tone,
# where the fifth-order term does not yet count. A fit over twice that span
# with a fifth-order term gave a cubic 2 dB short of the cell's own third
# harmonic at full scale.
SWEEP_V = 0.15
SWEEP_STEP_V = 0.01
NOISE_LOW = 1e3
NOISE_HIGH = 1e6

# ---- capacitor cells -----------------------------------------------------------
# One instance of each node's array, both sides, as in the biquad, so each unit
# draws its own mismatch. The sides are driven in antiphase, as the filter
# drives them, so the wiring that couples one side to the other counts twice,
# as it does in the differential model.
CAPACITORS = {"C1": "cap_v1", "C2": "cap_v2"}
SIDES = ("P", "N")
DRIVE = {"P": 1, "N": -1}


class BlockError(RuntimeError):
    pass


def frequency(bw50):
    """The frequency of the AC points in one bandwidth mode (200 kHz or 50 kHz)."""
    try:
        return FREQUENCY * mode_scale(bw50)
    except ModelError as error:
        raise BlockError(str(error)) from None


# ---- deck ----------------------------------------------------------------------

def tag(vdd):
    return f"{vdd:.2f}".replace(".", "p")


def _header(temp):
    return [f".temp {temp:g}", "VDD  VDD 0 {vdd}"]


def _control(supplies, saved, body, bw50=None):
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for vdd in supplies:
        control += [f"* ---- {vdd:g} V", f"save {saved}", f"alter VDD dc = {vdd:g}"]
        if bw50 is not None:
            control.append(f"alter VBW dc = {vdd * bw50:g}")
        control += body(vdd, tag(vdd))
    return control + [".endc"]


def cell_deck(supplies, temp, full, bw50=0):
    """Four gm_cell instances fed by the bias block, inputs driven differentially
    about 0.9 V and outputs held at 0.9 V, every current read from its source.
    The BW50 pin of the bias block is driven through 1 kOhm as in the filter's
    surroundings, and its buffer makes MODE50 and MODE200 for the cells. Supply, mode pin
    and AC drives change with alter, never with reset, so the netlist is read
    once and a mismatch sample keeps its draw. Without full, the sweep gives the
    offset alone and no noise is run."""
    point = frequency(bw50)
    lines = _header(temp) + [
        "VCM  VCM 0 0.9",
        "IREF VDD IREF 10u",
        "RIREF VDD IREF 50meg",
        f"VBW  BWS 0 DC {{vdd*{bw50}}}",
        "RBW  BWS BW50 1k",
        "XBIAS IREF IB1 IB2 IB3 IB4 BW50 MODE50 MODE200 VDD 0 bias",
        "VID  VID 0 DC 0 AC 1"]
    for cell in range(1, CELLS + 1):
        lines += [
            f"EP{cell} IP{cell} VCM VID 0 0.5",
            f"EN{cell} IN{cell} VCM VID 0 -0.5",
            f"XG{cell} IP{cell} IN{cell} OP{cell} ON{cell} VCM IB{cell} CM{cell} CM{cell} MODE50 MODE200 VDD 0 gm_cell",
            f"VOP{cell} OP{cell} 0 DC 0.9 AC 0",
            f"VON{cell} ON{cell} 0 DC 0.9 AC 0 180",
            f"HP{cell} NP{cell} 0 VOP{cell} 0.5",
            f"HN{cell} NO{cell} NP{cell} VON{cell} -0.5"]
    # Newton's method does not converge on the four cells from ngspice's own
    # starting point, so every operating point fell back to gmin stepping. From
    # each CMFB line a PMOS gate-source drop below VDD and each bias line near
    # 0.70 V (benches/dc_start.sp) it converges directly, and the tolerances make
    # it go on to the operating point that gmin stepping reaches: the currents
    # agree within 2e-6 of their size at the three supplies of a yield draw.
    lines += [".nodeset " + " ".join(f"v(CM{cell})={{vdd-0.94}} v(IB{cell})=0.70"
                                     for cell in range(1, CELLS + 1)),
              ".option reltol=1e-6 vntol=1e-9 abstol=1e-14"]

    def drive(inputs):
        steps = [f"alter @VID[acmag] = {int(inputs)}"]
        for cell in range(1, CELLS + 1):
            steps += [f"alter @VOP{cell}[acmag] = {0.5 * (not inputs):g}",
                      f"alter @VON{cell}[acmag] = {0.5 * (not inputs):g}"]
        return steps

    currents = " ".join(f"i(VOP{cell}) i(VON{cell}) i(EP{cell}) i(EN{cell})" for cell in range(1, CELLS + 1))
    outputs = " ".join(f"i(VOP{cell}) i(VON{cell})" for cell in range(1, CELLS + 1))
    single = f"ac lin 1 {point:g} {point:g}"

    def body(vdd, name):
        steps = drive(True) + [single, f"wrdata in_{name} {currents}"]
        steps += drive(False) + [single, f"wrdata out_{name} {currents}"]
        steps += drive(True)
        span = SWEEP_V if full else SWEEP_STEP_V
        steps += [f"dc VID {-span:g} {span:g} {SWEEP_STEP_V:g}", f"wrdata dc_{name} {outputs}"]
        if full:
            # ngspice writes no noise vectors while a save list is set
            steps.append("save all")
            for cell in range(1, CELLS + 1):
                steps += [f"noise v(NO{cell}) VID dec 10 {NOISE_LOW:g} {NOISE_HIGH:g}",
                          "setplot previous",
                          f"wrdata noise_{name}_{cell} inoise_spectrum"]
        return steps

    probes = " ".join(f"v(NO{cell})" for cell in range(1, CELLS + 1))
    return "\n".join(lines + _control(supplies, f"{currents} {probes}", body, bw50))


def capacitor_deck(supplies, temp, bw50=0):
    """The two capacitor arrays, each top plate driven from its own source and
    the trim pins through 1 kOhm, as the filter's surroundings drive them."""
    point = frequency(bw50)
    lines = _header(temp)
    for bit in range(BITS):
        lines += [f"VT{bit} TS{bit} 0 0", f"RT{bit} TS{bit} TRIM{bit} 1k"]
    trims = " ".join(f"TRIM{bit}" for bit in range(BITS))
    for name, cell in CAPACITORS.items():
        lines += [f"VC{name}{side} C{name}{side} 0 DC 0.9 AC {DRIVE[side]}" for side in SIDES]
        lines.append(f"X{name} C{name}P C{name}N {trims} 0 {cell}")
    plates = " ".join(f"i(VC{name}{side})" for name in CAPACITORS for side in SIDES)

    def body(vdd, name):
        steps = []
        for code in range(CODES):
            steps += [f"alter VT{bit} dc = {vdd * (code >> bit & 1):g}" for bit in range(BITS)]
            steps += [f"ac lin 1 {point:g} {point:g}", f"wrdata caps_{name}_{code} {plates}"]
        return steps

    return "\n".join(lines + _control(supplies, plates, body))


def simulate(folder, name, body):
    """Runs one deck in the run folder with the sign-off header and netlist, and
    fails on any ngspice error."""
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(variable):
            raise BlockError(f"{variable} is not set: block runs need the sign-off header and netlist")
    header, netlist = (Path(os.environ[variable]).resolve() for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    try:
        run_deck(folder, name, f"* {name}\n.include {header}\n.include {netlist}\n{body}\n.end\n")
    except SimulationError as error:
        raise BlockError(str(error)) from None


# ---- readers -------------------------------------------------------------------

def _single_point(path, names, at):
    """One AC point of each vector, which must have been taken at the given
    frequency, so a file of the other mode is refused."""
    try:
        data = read_wrdata(path, names)
    except SpiceDataError as error:
        raise BlockError(str(error)) from None
    scale = np.atleast_1d(data.get("frequency", np.array([])))
    if scale.size != 1 or not math.isclose(scale[0], at, rel_tol=1e-6):
        raise BlockError(f"{path}: taken at {scale} Hz, expected one point at {at:g} Hz")
    values = {}
    for name in names:
        column = np.atleast_1d(data[name])
        if column.size != 1:
            raise BlockError(f"{path}: {name} has {column.size} points, expected one")
        values[name] = complex(column[0])
    return values


def read_cells(folder, supply, full, bw50=0):
    """Cell parameters from the files of the cell deck.

    Currents are ngspice branch currents, which flow from a source's positive
    node through it, so the current into the cell's OUTP pin is -i(VOP) and into
    its INP pin -i(EP). Per side, in differential mode:
      Y11 = i(INP) / v(INP)    Y12 = i(INP) / v(OUTP)
      Y21 = i(OUTP) / v(INP)   Y22 = i(OUTP) / v(OUTP)
    and gm is the current out of OUTP (and into OUTN) per volt of differential
    input, which is -Y21 / 2 because v(INP) is half the differential input."""
    folder = Path(folder)
    point = frequency(bw50)
    omega = 2 * math.pi * point
    cells = []
    name = tag(supply)
    sweep = _sweep(folder / f"dc_{name}", full)
    names = [f"i({source}{cell})" for cell in range(1, CELLS + 1) for source in ("VOP", "VON", "EP", "EN")]
    drive_in = _single_point(folder / f"in_{name}", names, point)
    drive_out = _single_point(folder / f"out_{name}", names, point)
    for cell in range(1, CELLS + 1):
        vop, von, eip, ein = (f"i({source}{cell})" for source in ("VOP", "VON", "EP", "EN"))
        into_outp = (-drive_in[vop] + drive_in[von]) / 2
        into_inp = (-drive_in[eip] + drive_in[ein]) / 2
        y21 = into_outp / 0.5
        y11 = into_inp / 0.5
        y22 = (-drive_out[vop] + drive_out[von]) / 2 / 0.5
        y12 = (-drive_out[eip] + drive_out[ein]) / 2 / 0.5
        gm = -y21.real / 2
        if not gm > 0:
            raise BlockError(f"cell {cell}: gm is {gm:.4g} S, expected positive")
        g3, offset = _cubic(sweep, cell, gm)
        density = _noise(folder / f"noise_{name}_{cell}") if full else None
        cells.append(Cell(gm=gm, go=y22.real, cin=y11.imag / omega, cout=y22.imag / omega,
                          cf=y12.imag / omega, cx=y21.imag / omega, g3=g3, offset=offset,
                          noise=density))
    return cells


def _sweep(path, full):
    names = [f"i(VOP{cell})" for cell in range(1, CELLS + 1)] + \
            [f"i(VON{cell})" for cell in range(1, CELLS + 1)]
    try:
        data = read_wrdata(path, names)
    except SpiceDataError as error:
        raise BlockError(str(error)) from None
    scale = next(values for name, values in data.items() if name not in names)
    expected = round(2 * SWEEP_V / SWEEP_STEP_V) + 1 if full else 3
    if scale.size != expected:
        raise BlockError(f"{path}: {scale.size} sweep points, expected {expected}")
    return scale, data


def _cubic(sweep, cell, gm):
    """Output current against differential input, fitted with a linear and a
    cubic term. Returns the cubic coefficient (A/V^3), or None from the short
    sweep, and the input offset (V), the current at zero input over gm."""
    vid, data = sweep
    current = (data[f"i(VOP{cell})"] - data[f"i(VON{cell})"]) / 2
    at_zero = float(np.interp(0.0, vid, current))
    offset = at_zero / gm
    if vid.size < 7:
        return None, offset
    odd = current - at_zero
    basis = np.column_stack([vid, vid ** 3])
    coefficients, *_ = np.linalg.lstsq(basis, odd, rcond=None)
    return float(coefficients[1]), offset


def _noise(path):
    try:
        data = read_wrdata(path, ["inoise_spectrum"])
    except SpiceDataError as error:
        raise BlockError(str(error)) from None
    return NoiseDensity.fit(data["frequency"], data["inoise_spectrum"] ** 2)


def read_capacitors(folder, supply, bw50=0):
    """Capacitance of every node, per side, at every code: Im(Y) / w of each
    array's two top plates in differential drive, the p and n sides
    averaged."""
    folder = Path(folder)
    point = frequency(bw50)
    omega = 2 * math.pi * point
    names = [f"i(VC{name}{side})" for name in CAPACITORS for side in SIDES]
    nodes = {name: [] for name in CAPACITORS}
    for code in range(CODES):
        values = _single_point(folder / f"caps_{tag(supply)}_{code}", names, point)
        for name in CAPACITORS:
            # current into the top plate is -i(VC)
            sides = [(-values[f"i(VC{name}{side})"] / DRIVE[side]).imag / omega for side in SIDES]
            nodes[name].append(sum(sides) / len(sides))
    return np.array(nodes["C1"]), np.array(nodes["C2"])


def _per_side(path, element, positive, negative, ground, unit, scale):
    """Mean capacitance per side (F) of the capacitors named element* that load
    the two nets of a pair in a netlist."""
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(rf"\s*{element}\w*\s+({positive}|{negative})\s+{ground}\s+([\d.]+){unit}\s*$", line, re.I)
        if match:
            found[match.group(1).upper()] = float(match.group(2)) * scale
    if set(found) != {positive, negative}:
        raise BlockError(f"{path.name}: {element} capacitors found on {sorted(found)}, expected {positive} and {negative}")
    return (found[positive] + found[negative]) / 2


def wire_loads():
    """The wire capacitance that the biquad's netlist gives each integrating
    node, per side (F)."""
    return (_per_side(TOP, "CW", "V1P", "V1N", "VSS", "f", 1e-15),
            _per_side(TOP, "CW", "OUTP", "OUTN", "VSS", "f", 1e-15))


def converter_load():
    """The converter's input capacitance on each output, per side (F), as the
    benches' surroundings give it."""
    return _per_side(SURROUNDINGS, "CL", "OUTP", "OUTN", "0", "p", 1e-12)


# ---- one temperature -----------------------------------------------------------

def characterise(folder, name, supplies, temp, bw50, full=True, process=""):
    """Simulates every block at one temperature, in one bandwidth mode and at
    each supply, and returns the filter's parameters there, keyed by supply.
    process holds .param lines that follow the sign-off header, for a drawn
    process point."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    simulate(folder, "cells", process + cell_deck(supplies, temp, full, bw50))
    simulate(folder, "capacitors", process + capacitor_deck(supplies, temp, bw50))
    wire1, wire2 = wire_loads()
    load = converter_load()
    filters = {}
    for supply in supplies:
        c1, c2 = read_capacitors(folder, supply, bw50)
        filters[supply] = Filter(cells=tuple(read_cells(folder, supply, full, bw50)),
                                 c1=c1 + wire1, c2=c2 + wire2 + load, bw50=bw50)
    return filters
