# -----------------------------------------------------------------------------
# bench.py
# Transconductor testbench and its measurements
# -----------------------------------------------------------------------------

import dataclasses
import math
from pathlib import Path

import numpy as np

from flow import cell, spice

CONDITIONS = {"tt": {"vdd": 1.8, "temp": 27.0},
              "ss_high": {"vdd": 1.62, "temp": -20.0}}
COMMON_MODE = 0.9
SWEEP_PEAK = 0.15
SWEEP_STEP = 0.005
NOISE_SWEEP = (10, 100.0, 1e6)
WHITE_BAND = (50e3, 200e3)
FLICKER_FREQUENCY = 1e3
POLE_FREQUENCY = 1e6
BOLTZMANN = 1.380649e-23
SATURATION_MARGIN = 0.05
DEVICE_KEYS = ("vds", "vdsat", "id", "gm", "gds", "cgg")

VARIABLES = ("pair_w", "pair_l", "res_l", "itail", "load_w", "load_l")


@dataclasses.dataclass(frozen=True)
class Design:
    pair_w: float
    pair_l: float
    pair_nf: int
    res_l: float
    itail: float
    load_w: float
    load_l: float
    load_nf: int
    tail_w: float
    tail_l: float
    tail_nf: int
    tail_count: int

    @property
    def load_current(self):
        """Current of one load unit, and of the CMFB diode unit."""
        return self.itail / (2 * cell.LOAD_UNITS)

    def vector(self):
        return np.array([getattr(self, name) for name in VARIABLES], dtype=float)

    def with_vector(self, values):
        return dataclasses.replace(self, **dict(zip(VARIABLES, map(float, values))))


# ---- netlist ---------------------------------------------------------------

def devices(design):
    """Probe path, model and role of every MOS in the bench.

    The ota's devices sit inside XOTA. XTD and XLD are the bench's diodes, one
    tail unit and one load unit, as the cell's bias diode and the CMFB's
    VCM-side diode are.
    """
    found = [(f"xota.{name.lower()}", model, role)
             for name, _, model, _, _, _, role in cell.devices(design)]
    found += [("xtd", cell.TAIL_MODEL, "tail diode"), ("xld", cell.LOAD_MODEL, "load diode")]
    return found


def netlist(design, corner, cell_path):
    vdd = CONDITIONS[corner]["vdd"]
    tail_unit = design.itail / design.tail_count
    return [f"VDD vdd 0 {vdd}",
            "VID vid 0 0 ac 1",
            f"VCM cm 0 {COMMON_MODE}",
            "EP inp 0 poly(2) vid 0 cm 0 0 0.5 1",
            "EN inn 0 poly(2) vid 0 cm 0 0 -0.5 1",
            f"VOP outp 0 {COMMON_MODE}",
            f"VON outn 0 {COMMON_MODE}",
            "HIO io 0 poly(2) VOP VON 0 0.5 -0.5",
            "RIO io 0 1e9",
            f".include {Path(cell_path).resolve()}",
            f"XOTA inp inn outp outn vcmfb vbn vdd 0 {cell.NAME}",
            cell.mos("XTD", ("vbn", "vbn", "0", "0"), cell.TAIL_MODEL,
                     design.tail_w, design.tail_l, design.tail_nf, decimals=6),
            f"ITD vdd vbn {tail_unit:.6g}",
            cell.mos("XLD", ("vcmfb", "vcmfb", "vdd", "vdd"), cell.LOAD_MODEL,
                     design.load_w, design.load_l, design.load_nf, decimals=6),
            f"ILD vcmfb 0 {design.load_current:.6g}"]


def _name(path):
    return path.replace(".", "_")


def _operating_point_lines(design):
    lines = ["let v_tail = v(xota.tail)", "let v_source = v(xota.sp)",
             "let v_vcmfb = v(vcmfb)", "let v_vbn = v(vbn)"]
    names = ["v_tail", "v_source", "v_vcmfb", "v_vbn"]
    for path, model, _ in devices(design):
        inner = f"@m.{path}.m{model}"
        for key in DEVICE_KEYS:
            lines.append(f"let {_name(path)}_{key} = {inner}[{key}]")
            names.append(f"{_name(path)}_{key}")
    for start in range(0, len(names), 24):
        lines.append("print " + " ".join(names[start:start + 24]))
    return lines, names


def deck(design, corner, name, cell_path):
    conditions = CONDITIONS[corner]
    op_lines, _ = _operating_point_lines(design)
    lines = [f"* transconductor bench, {corner}",
             *spice.model_lines(corner),
             ".option sparse",
             f".temp {conditions['temp']}",
             *netlist(design, corner, cell_path),
             ".control",
             "set num_threads=1",
             "op",
             *op_lines]
    if corner == "tt":
        lines += ["ac lin 1 10 10",
                  "let gm_ac = real((i(VOP) - i(VON)) / 2)",
                  "print gm_ac",
                  "alter @VID[acmag]=0",
                  "alter @VOP[acmag]=1",
                  "ac lin 1 10 10",
                  "let go_ac = -real(i(VOP))",
                  "print go_ac",
                  "alter @VOP[acmag]=0",
                  "alter @ILD[acmag]=1",
                  f"ac lin 1 {POLE_FREQUENCY:g} {POLE_FREQUENCY:g}",
                  "let y_vcmfb = 1 / v(vcmfb)",
                  f"let pole_ac = {POLE_FREQUENCY:g} * real(y_vcmfb) / imag(y_vcmfb)",
                  "print pole_ac",
                  "alter @ILD[acmag]=0",
                  "alter @VID[acmag]=1",
                  f"dc VID {-SWEEP_PEAK} {SWEEP_PEAK} {SWEEP_STEP}",
                  "let io_dc = (i(VOP) - i(VON)) / 2",
                  f"wrdata {name}_transfer.txt io_dc",
                  "noise v(io) VID dec {} {:g} {:g}".format(*NOISE_SWEEP),
                  "setplot previous",
                  f"wrdata {name}_noise.txt inoise_spectrum"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---- measurements ----------------------------------------------------------

def cubic_fit(vid, current):
    """Least-squares io = g1 * vid + g3 * vid^3."""
    basis = np.column_stack([vid, vid ** 3])
    (g1, g3), *_ = np.linalg.lstsq(basis, current, rcond=None)
    return float(g1), float(g3)


def white_noise(frequency, density, band=WHITE_BAND):
    inside = (frequency >= band[0] * 0.999) & (frequency <= band[1] * 1.001)
    if inside.sum() < 3:
        raise spice.SimulationError("fewer than three noise points in the white band")
    return float(math.sqrt(np.mean(density[inside] ** 2)))


def noise_bound(gm, temp=27.0, excess=5.0):
    return math.sqrt(excess * 4 * BOLTZMANN * (temp + 273.15) / gm)


def simulate(design, folder, name, corner="tt", cell_path=None):
    """Run the bench on a design.

    Without a cell path the writer puts the design's ota in the run folder.
    With one, that file is simulated as it stands, after a check that it is
    exactly what the writer makes of the design.
    """
    folder = Path(folder)
    if cell_path is None:
        cell_path = cell.write(design, folder / f"{name}_ota.spice", decimals=6)
    else:
        cell_path = Path(cell_path)
        if not cell_path.is_file() or cell_path.read_text() != cell.text(design):
            raise spice.SimulationError(f"{cell_path} is not the writer's text of this design")
    output = spice.run_deck(deck(design, corner, name, cell_path), folder, name)
    _, names = _operating_point_lines(design)
    values = spice.read_scalars(output, names)
    vdd = CONDITIONS[corner]["vdd"]
    result = {"corner": corner, "cell": str(cell_path), "v_tail": values["v_tail"],
              "v_source": values["v_source"], "v_vcmfb": values["v_vcmfb"],
              "v_vbn": values["v_vbn"], "vsg": vdd - values["v_vcmfb"], "devices": {}}
    for path, _, role in devices(design):
        entry = {key: abs(values[f"{_name(path)}_{key}"]) for key in DEVICE_KEYS}
        entry["margin"] = entry["vds"] - entry["vdsat"]
        entry["role"] = role
        result["devices"][path.split(".")[-1]] = entry
    result["saturation_margin"] = min(entry["margin"] for entry in result["devices"].values())
    result["saturated"] = result["saturation_margin"] >= SATURATION_MARGIN
    if not result["vsg"] > 0:
        raise spice.SimulationError(f"{name}: VSG of the load diode is {result['vsg']}")
    if corner != "tt":
        return result

    small = spice.read_scalars(output, ["gm_ac", "go_ac", "pole_ac"])
    result["gm"] = small["gm_ac"]
    result["go"] = small["go_ac"]
    result["pole"] = small["pole_ac"]
    if result["gm"] <= 0:
        raise spice.SimulationError(f"{name}: Gm is {result['gm']}, not positive")

    points = int(round(2 * SWEEP_PEAK / SWEEP_STEP)) + 1
    vid, columns = spice.read_columns(folder / f"{name}_transfer.txt", 1, points)
    g1, g3 = cubic_fit(vid, columns[:, 0])
    result["g1"], result["g3"] = g1, g3
    result["g3_g1"] = abs(g3 / g1)
    result["hd3_dbc"] = 20 * math.log10(result["g3_g1"] * SWEEP_PEAK ** 2 / 4)

    per_decade, start, stop = NOISE_SWEEP
    rows = int(round(per_decade * math.log10(stop / start))) + 1
    frequency, columns = spice.read_columns(folder / f"{name}_noise.txt", 1, rows)
    density = columns[:, 0]
    result["noise"] = white_noise(frequency, density)
    flicker = np.isclose(frequency, FLICKER_FREQUENCY, rtol=1e-3)
    if flicker.sum() != 1:
        raise spice.SimulationError(f"{name}: no noise point at 1 kHz")
    result["noise_1k"] = float(density[flicker][0])
    result["noise_bound"] = noise_bound(result["gm"])
    result["excess"] = (result["noise"] ** 2 * result["gm"]
                        / (4 * BOLTZMANN * (CONDITIONS[corner]["temp"] + 273.15)))
    for key in ("go", "g3_g1", "noise", "pole"):
        if not result[key] > 0:
            raise spice.SimulationError(f"{name}: {key} is {result[key]}, not positive")
    return result


# ---- offset estimate -------------------------------------------------------

def offset_sigma(design, gm_cell, gm_unit, res_half, coefficients):
    """Pelgrom estimate of the input offset sigma of one cell.

    The kit draws vth0 with sigma A / sqrt(w * l) per device and the poly sheet
    with sigma A_R / sqrt(w * l). A side's load is LOAD_UNITS units with their
    own draws. A load step reaches the input as gm_load / (2 * Gm), because Gm
    is defined on the current of one side. Tail mismatch is common mode and is
    left out.
    """
    root_two = math.sqrt(2)
    units = cell.LOAD_UNITS
    pair = root_two * coefficients["nfet_01v8_lvt"] / math.sqrt(design.pair_w * design.pair_l)
    load_step = root_two * coefficients["pfet_01v8_lvt"] / math.sqrt(
        units * design.load_w * design.load_l)
    load = units * gm_unit / (2 * gm_cell) * load_step
    res_step = root_two * coefficients["res_high_po"] / math.sqrt(cell.RES_WIDTH * design.res_l)
    res = design.itail / 2 * res_half * res_step
    return {"pair": pair, "load": load, "res": res,
            "total": math.sqrt(pair ** 2 + load ** 2 + res ** 2)}


def offset_from_run(design, result, coefficients):
    pair = result["devices"]["xm1"]
    res_half = (result["v_source"] - result["v_tail"]) / pair["id"]
    loads = [entry["gm"] for entry in result["devices"].values() if entry["role"] == "load"]
    return offset_sigma(design, result["gm"], float(np.mean(loads)), res_half, coefficients)
