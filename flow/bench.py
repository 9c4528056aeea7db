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
DEVICE_KEYS = ("vds", "vdsat", "id", "gm", "gds", "gmbs", "cgg")

VARIABLES = ("pair_w", "pair_l", "res_l", "itail", "load_w", "load_l")

# ---- modes -------------------------------------------------------------------
# Pin levels (BW50, BW200) as fractions of VDD, the share of Itail that flows
# and the segments of a degeneration half in the signal path
MODES = ("bw200", "bw50")
MODE_NAMES = {"bw200": "200 kHz", "bw50": "50 kHz"}
PINS = {"bw200": (0.0, 1.0), "bw50": (1.0, 0.0)}
TAIL_SHARE = {"bw200": 1.0, "bw50": 1.0 / cell.TAIL_UNITS}
SEGMENTS = {"bw200": cell.RES_SEGMENTS, "bw50": cell.RES_SEGMENTS + cell.ADDED_SEGMENTS}

# A pair current this far from its mode's share of Itail means that the pins
# were not driven as the mode asks.
MODE_TOLERANCE = 0.25

# Nets held at AC ground when a load network is solved
QUIET_NETS = {"VDD", "VSS", "VCMFB", "BW50", "BW200"}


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
        """Current of one load unit at 200 kHz, and of the CMFB diode unit."""
        return self.itail / (2 * cell.LOAD_UNITS)

    def vector(self):
        return np.array([getattr(self, name) for name in VARIABLES], dtype=float)

    def with_vector(self, values):
        return dataclasses.replace(self, **dict(zip(VARIABLES, map(float, values))))


# ---- netlist ---------------------------------------------------------------

def devices(design):
    """Probe path, model and role of every MOS in the bench.

    The ota's devices sit inside XOTA. XTD is the bench's tail diode, one tail
    unit as the cell's bias diode is. XLD and XLD2 are the CMFB's VCM-side
    diode, two load units at twice the unit current, as in the cell.
    """
    found = [(f"xota.{name.lower()}", model, role)
             for name, _, model, _, _, _, role in cell.devices(design)]
    found += [("xtd", cell.TAIL_MODEL, "tail diode"), ("xld", cell.LOAD_MODEL, "load diode")]
    return found


def pin_levels(mode, vdd):
    """BW50 and BW200 in volts."""
    bw50, bw200 = PINS[mode]
    return bw50 * vdd, bw200 * vdd


def netlist(design, corner, cell_path, mode=MODES[0]):
    vdd = CONDITIONS[corner]["vdd"]
    tail_unit = design.itail / design.tail_count
    bw50, bw200 = pin_levels(mode, vdd)
    return [f"VDD vdd 0 {vdd}",
            f"VBW50 bw50 0 {bw50:g}",
            f"VBW200 bw200 0 {bw200:g}",
            "VID vid 0 0 ac 1",
            f"VCM cm 0 {COMMON_MODE}",
            "EP inp 0 poly(2) vid 0 cm 0 0 0.5 1",
            "EN inn 0 poly(2) vid 0 cm 0 0 -0.5 1",
            f"VOP outp 0 {COMMON_MODE}",
            f"VON outn 0 {COMMON_MODE}",
            "HIO io 0 poly(2) VOP VON 0 0.5 -0.5",
            "RIO io 0 1e9",
            f".include {Path(cell_path).resolve()}",
            f"XOTA inp inn outp outn vcmfb vbn bw50 bw200 vdd 0 {cell.NAME}",
            cell.mos("XTD", ("vbn", "vbn", "0", "0"), cell.TAIL_MODEL,
                     design.tail_w, design.tail_l, design.tail_nf, decimals=6),
            f"ITD vdd vbn {tail_unit:.6g}",
            *[cell.mos(name, ("vcmfb", "vcmfb", "vdd", "vdd"), cell.LOAD_MODEL,
                       design.load_w, design.load_l, design.load_nf, decimals=6)
              for name in ["XLD"] + [f"XLD{unit}" for unit in range(2, cell.CMFB_DIODES + 1)]],
            f"ILD vcmfb 0 {cell.CMFB_DIODES * design.load_current:.6g}"]


def _name(path):
    return path.replace(".", "_")


def _operating_point_lines(design, mode):
    nodes = {"v_tail": "xota.tail", "v_source": "xota.sp", "v_vcmfb": "vcmfb",
             "v_vbn": "vbn", "v_bw50": "bw50", "v_bw200": "bw200"}
    lines = [f"let {key}_{mode} = v({node})" for key, node in nodes.items()]
    names = [f"{key}_{mode}" for key in nodes]
    for path, model, _ in devices(design):
        inner = f"@m.{path}.m{model}"
        for key in DEVICE_KEYS:
            lines.append(f"let {_name(path)}_{key}_{mode} = {inner}[{key}]")
            names.append(f"{_name(path)}_{key}_{mode}")
    for start in range(0, len(names), 24):
        lines.append("print " + " ".join(names[start:start + 24]))
    return lines, names


def _small_signal_lines(name, mode):
    return ["ac lin 1 10 10",
            f"let gm_ac_{mode} = real((i(VOP) - i(VON)) / 2)",
            f"print gm_ac_{mode}",
            "alter @VID[acmag]=0",
            "alter @VOP[acmag]=1",
            "ac lin 1 10 10",
            f"let go_ac_{mode} = -real(i(VOP))",
            f"print go_ac_{mode}",
            "alter @VOP[acmag]=0",
            "alter @ILD[acmag]=1",
            f"ac lin 1 {POLE_FREQUENCY:g} {POLE_FREQUENCY:g}",
            "let y_vcmfb = 1 / v(vcmfb)",
            f"let pole_ac_{mode} = {POLE_FREQUENCY:g} * real(y_vcmfb) / imag(y_vcmfb)",
            f"print pole_ac_{mode}",
            "alter @ILD[acmag]=0",
            "alter @VID[acmag]=1",
            f"dc VID {-SWEEP_PEAK} {SWEEP_PEAK} {SWEEP_STEP}",
            "let io_dc = (i(VOP) - i(VON)) / 2",
            f"wrdata {name}_{mode}_transfer.txt io_dc",
            "noise v(io) VID dec {} {:g} {:g}".format(*NOISE_SWEEP),
            "setplot previous",
            f"wrdata {name}_{mode}_noise.txt inoise_spectrum"]


def deck(design, corner, name, cell_path):
    """One deck for both modes. The netlist starts in the first mode and the
    pins are altered before the second, so the models load once."""
    conditions = CONDITIONS[corner]
    vdd = conditions["vdd"]
    lines = [f"* transconductor bench, {corner}",
             *spice.model_lines(corner),
             ".option sparse",
             f".temp {conditions['temp']}",
             *netlist(design, corner, cell_path, MODES[0]),
             ".control",
             "set num_threads=1"]
    for index, mode in enumerate(MODES):
        if index:
            bw50, bw200 = pin_levels(mode, vdd)
            lines += [f"alter @VBW50[dc]={bw50:g}", f"alter @VBW200[dc]={bw200:g}"]
        op_lines, _ = _operating_point_lines(design, mode)
        lines += ["op", *op_lines]
        if corner == "tt":
            lines += _small_signal_lines(name, mode)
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


def _switch_open(nets, model, mode):
    levels = {"BW50": PINS[mode][0], "BW200": PINS[mode][1], "VDD": 1.0, "VSS": 0.0}
    return levels[nets[1]] == (0.0 if "nfet" in model else 1.0)


def exemptions(design, mode):
    """Devices left out of the saturation margin in a mode, with the reason.

    Switches sit in triode. A device whose channel node meets only open
    switches is off. In the 50 kHz mode the unit at the supply end of each
    series stack is the source half of one long device and sits in triode,
    while the unit at the output end carries the stack's saturation.
    """
    listed = cell.devices(design)
    opened = {name for name, nets, model, *_, role in listed
              if role == "switch" and _switch_open(nets, model, mode)}
    closed = [(nets[0], nets[2]) for name, nets, _, *_, role in listed
              if role == "switch" and name not in opened]
    load_sources = {nets[2] for _, nets, *_, role in listed if role == "load"}
    found = {}
    for name, nets, *_, role in listed:
        if role == "switch":
            found[name.lower()] = "switch"
            continue
        for node in (nets[0], nets[2]):
            others = [other for other, other_nets, *_ in listed
                      if other != name and node in (other_nets[0], other_nets[2])]
            if others and all(other in opened for other in others):
                found[name.lower()] = "off"
        if role == "load":
            for ends in closed:
                if nets[0] in ends and set(ends) - {nets[0]} <= load_sources:
                    found[name.lower()] = "stack"
    return found


def check_mode(result, design, mode, name):
    """The pair and the units that the mode turns off must carry the mode's
    currents, or the pins were not driven as the mode asks."""
    expected = design.itail * TAIL_SHARE[mode] / 2
    current = result["devices"]["xm1"]["id"]
    if abs(current / expected - 1) > MODE_TOLERANCE:
        raise spice.SimulationError(
            f"{name}: pair current {current * 1e6:.3g} uA in the {MODE_NAMES[mode]} mode, "
            f"expected {expected * 1e6:.3g} uA")
    for device, entry in result["devices"].items():
        if entry["exempt"] == "off" and entry["id"] > 0.01 * design.load_current:
            raise spice.SimulationError(
                f"{name}: {device.upper()} carries {entry['id'] * 1e6:.3g} uA in the "
                f"{MODE_NAMES[mode]} mode, where it is off")


def _operating_point(design, values, corner, mode, name):
    vdd = CONDITIONS[corner]["vdd"]
    result = {"corner": corner, "mode": mode, "devices": {}}
    for key in ("v_tail", "v_source", "v_vcmfb", "v_vbn", "v_bw50", "v_bw200"):
        result[key] = values[f"{key}_{mode}"]
    result["vsg"] = vdd - result["v_vcmfb"]
    exempt = exemptions(design, mode)
    for path, _, role in devices(design):
        entry = {key: abs(values[f"{_name(path)}_{key}_{mode}"]) for key in DEVICE_KEYS}
        entry["margin"] = entry["vds"] - entry["vdsat"]
        entry["role"] = role
        entry["exempt"] = exempt.get(path.split(".")[-1])
        result["devices"][path.split(".")[-1]] = entry
    result["saturation_margin"] = min(entry["margin"] for entry in result["devices"].values()
                                      if not entry["exempt"])
    result["saturated"] = result["saturation_margin"] >= SATURATION_MARGIN
    if not result["vsg"] > 0:
        raise spice.SimulationError(f"{name}: VSG of the load diode is {result['vsg']}")
    check_mode(result, design, mode, name)
    return result


def _small_signal(result, output, folder, name, mode):
    small = spice.read_scalars(output, [f"{key}_ac_{mode}" for key in ("gm", "go", "pole")])
    result["gm"] = small[f"gm_ac_{mode}"]
    result["go"] = small[f"go_ac_{mode}"]
    result["pole"] = small[f"pole_ac_{mode}"]
    if result["gm"] <= 0:
        raise spice.SimulationError(f"{name}: Gm is {result['gm']}, not positive")

    points = int(round(2 * SWEEP_PEAK / SWEEP_STEP)) + 1
    vid, columns = spice.read_columns(folder / f"{name}_{mode}_transfer.txt", 1, points)
    g1, g3 = cubic_fit(vid, columns[:, 0])
    result["g1"], result["g3"] = g1, g3
    result["g3_g1"] = abs(g3 / g1)
    result["hd3_dbc"] = 20 * math.log10(result["g3_g1"] * SWEEP_PEAK ** 2 / 4)

    per_decade, start, stop = NOISE_SWEEP
    rows = int(round(per_decade * math.log10(stop / start))) + 1
    frequency, columns = spice.read_columns(folder / f"{name}_{mode}_noise.txt", 1, rows)
    density = columns[:, 0]
    result["noise"] = white_noise(frequency, density)
    flicker = np.isclose(frequency, FLICKER_FREQUENCY, rtol=1e-3)
    if flicker.sum() != 1:
        raise spice.SimulationError(f"{name}: no noise point at 1 kHz")
    result["noise_1k"] = float(density[flicker][0])
    result["noise_bound"] = noise_bound(result["gm"])
    result["excess"] = (result["noise"] ** 2 * result["gm"]
                        / (4 * BOLTZMANN * (CONDITIONS["tt"]["temp"] + 273.15)))
    for key in ("go", "g3_g1", "noise", "pole"):
        if not result[key] > 0:
            raise spice.SimulationError(f"{name}: {key} is {result[key]}, not positive")


def simulate(design, folder, name, corner="tt", cell_path=None):
    """Run the bench on a design in both modes, one result for each.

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
    results = {}
    for mode in MODES:
        _, names = _operating_point_lines(design, mode)
        values = spice.read_scalars(output, names)
        result = _operating_point(design, values, corner, mode, name)
        result["cell"] = str(cell_path)
        if corner == "tt":
            _small_signal(result, output, folder, name, mode)
        results[mode] = result
    return results


# ---- offset estimate -------------------------------------------------------

def load_weights(design, entries, output):
    """Current into one held output per volt of threshold shift of each device
    of its load network, from the small-signal parameters of the operating
    point.

    The network is solved as it stands, so parallel units, the series stack of
    the 50 kHz mode and the switches in either state need no case of their
    own. Every other node is at AC ground.
    """
    network = _closure(design, output)
    inner = sorted({net for _, nets in network for net in nets[:3]}
                   - QUIET_NETS - {output})
    index = {net: number for number, net in enumerate(inner)}
    size = len(inner)

    def coefficients(entry):
        """Drain current per volt at drain, gate, source and bulk."""
        gm, gds, gmbs = entry["gm"], entry["gds"], entry["gmbs"]
        return (gds, gm, -(gm + gds + gmbs), gmbs)

    conductance = np.zeros((size, size))
    for name, nets in network:
        terms = coefficients(entries[name])
        for terminal, sign in ((0, 1.0), (2, -1.0)):
            if nets[terminal] not in index:
                continue
            row = index[nets[terminal]]
            for net, term in zip(nets, terms):
                if net in index:
                    conductance[row, index[net]] += sign * term
    weights = {}
    for name, nets in network:
        drive = entries[name]["gm"]
        injection = np.zeros(size)
        for terminal, sign in ((0, 1.0), (2, -1.0)):
            if nets[terminal] in index:
                injection[index[nets[terminal]]] -= sign * drive
        try:
            voltage = np.linalg.solve(conductance, injection) if size else injection
        except np.linalg.LinAlgError:
            raise spice.SimulationError(f"load network of {output} is singular") from None
        current = 0.0
        for other, other_nets in network:
            terms = coefficients(entries[other])
            own = sum(term * voltage[index[net]] for net, term in zip(other_nets, terms)
                      if net in index)
            if other == name:
                own += drive
            if other_nets[0] == output:
                current += own
            elif other_nets[2] == output:
                current -= own
        weights[name] = abs(current)
    return weights


def _closure(design, output):
    """Load and switch devices joined to the output through their own nodes."""
    candidates = [(name.lower(), nets) for name, nets, _, _, _, _, role in cell.devices(design)
                  if role in ("load", "switch")]
    reached = {output}
    chosen = []
    grown = True
    while grown:
        grown = False
        for name, nets in candidates:
            channel = {nets[0], nets[2]}
            if name not in dict(chosen) and channel & reached:
                chosen.append((name, nets))
                reached |= channel - QUIET_NETS
                grown = True
    return chosen


def load_terms(design, entries):
    """Weight, model, w and l of every device of both load networks."""
    found = {name.lower(): (model, width, length)
             for name, _, model, width, length, _, _ in cell.devices(design)}
    terms = []
    for output in ("OUTN", "OUTP"):
        for name, weight in load_weights(design, entries, output).items():
            model, width, length = found[name]
            terms.append((weight, model.removeprefix("sky130_fd_pr__"), width, length))
    return terms


def parallel_terms(design, gm_unit):
    """Load terms of the 200 kHz mode with ideal switches."""
    model = cell.LOAD_MODEL.removeprefix("sky130_fd_pr__")
    return [(gm_unit, model, design.load_w, design.load_l)] * (2 * cell.LOAD_UNITS)


def offset_sigma(design, gm_cell, terms, res_half, coefficients, mode=MODES[0]):
    """Pelgrom estimate of the input offset sigma of one cell.

    The kit draws vth0 with sigma A / sqrt(w * l) per device and the poly sheet
    with sigma A_R / sqrt(w * l). Each load term is the current that one volt
    of threshold shift of that device sends into its output, so the loads'
    share is the root sum of the terms over 2 * Gm, because Gm is defined on
    the current of one side. Tail mismatch is common mode and is left out.
    """
    pair = math.sqrt(2) * coefficients["nfet_01v8_lvt"] / math.sqrt(design.pair_w * design.pair_l)
    spread = [weight * coefficients[model] / math.sqrt(width * length)
              for weight, model, width, length in terms]
    load = math.sqrt(sum(value ** 2 for value in spread)) / (2 * gm_cell)
    res_area = cell.RES_WIDTH * design.res_l * SEGMENTS[mode] / cell.RES_SEGMENTS
    res_step = math.sqrt(2) * coefficients["res_high_po"] / math.sqrt(res_area)
    res = design.itail * TAIL_SHARE[mode] / 2 * res_half * res_step
    return {"pair": pair, "load": load, "res": res,
            "total": math.sqrt(pair ** 2 + load ** 2 + res ** 2)}


def offset_from_run(design, result, coefficients):
    pair = result["devices"]["xm1"]
    res_half = (result["v_source"] - result["v_tail"]) / pair["id"]
    terms = load_terms(design, result["devices"])
    return offset_sigma(design, result["gm"], terms, res_half, coefficients, result["mode"])
