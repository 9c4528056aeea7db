# -----------------------------------------------------------------------------
# firstorder.py
# First-order transconductor design from the gm/ID tables
# -----------------------------------------------------------------------------

import dataclasses
import math

import numpy as np

from flow import bench, cell
from flow.experiment import SPAN

LVT = "nfet_01v8_lvt"
LOAD = "pfet_01v8_lvt"
LOAD_SLOW = "pfet_01v8_lvt_ss"
NMOS = "nfet_01v8"

# Model bin edges of the kit in um. Bins are chosen on the total width.
WIDTH_EDGES = {LVT: (0.42, 1, 3, 5, 7, 1010),
               LOAD: (0.42, 0.55, 1, 3, 5, 7, 1010),
               NMOS: (0.42, 0.55, 1, 3, 5, 7, 1010)}
LENGTH_EDGES = (0.15, 0.18, 0.25, 0.5, 1, 2, 4, 8, 20.2)
LOAD_LENGTH_EDGES = (0.35, 0.5, 1, 1.5, 2, 4, 8, 20.2)


class DesignError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Targets:
    gm: float = 14e-6
    gm_band: float = 0.01
    gm_50: float = 3.55e-6
    gm_50_band: float = 0.02
    mode_scale: float = 0.25
    go: float = 0.05e-6
    hd3_dbc: float = -50.0
    peak: float = 0.15
    excess: float = 5.0
    offset: float = 1.5e-3
    itail_budget: float = 8e-6
    tail_margin: float = 0.15
    vcmfb_min: float = 0.55
    pole_share: float = 1.0

    @property
    def g3_g1(self):
        return 4 * 10 ** (self.hd3_dbc / 20) / self.peak ** 2

    @property
    def vsg_max(self):
        """Load VSG at ss, -20 C and 1.62 V that leaves VCMFB at its floor.

        The floor keeps the CMFB's VCM-side sensing devices, whose drains are
        VCMFB, about 50 mV out of triode there.
        """
        return bench.CONDITIONS["ss_high"]["vdd"] - self.vcmfb_min


@dataclasses.dataclass(frozen=True)
class Choices:
    pair_gm_id: float = 28.0
    pair_area: float = 100.0
    load_steps: int = 2000
    tail_gm_id: float = 15.0
    tail_l: float = 2.83
    tail_count: int = 4
    finger_max: float = 10.0


# ---- model bins ------------------------------------------------------------

def bin_of(value, edges):
    return int(np.searchsorted(edges, value, side="right"))


def box_in_bin(value, edges, span=SPAN):
    low, high = value * (1 - span), value * (1 + span)
    for left, right in zip(edges[:-1], edges[1:]):
        if left <= value < right:
            return low >= left and high < right
    return False


def fit_in_bin(value, edges, span=SPAN):
    """Nearest value whose +-span box lies inside one model bin."""
    if box_in_bin(value, edges, span):
        return value
    options = []
    for edge in edges:
        for candidate in (edge / (1 - span) * 1.005, edge / (1 + span) * 0.995):
            if box_in_bin(candidate, edges, span):
                options.append(candidate)
    if not options:
        raise DesignError(f"no value near {value} keeps its box inside one bin")
    return min(options, key=lambda option: abs(math.log(option / value)))


def even_fingers(width, finger_max):
    return 2 * max(1, math.ceil(width / (2 * finger_max)))


# ---- input pair ------------------------------------------------------------

def pair_transfer(tables, length, width, res_half, itail, eta, peak):
    """g1 and g3 of io(vid) for a degenerated pair built from the table's ID(VGS).

    The table holds one source-bulk voltage, so the body effect of the moving
    sources enters as a factor (1 + gmb/gm) on the degeneration.
    """
    vgs, density = tables.id_curve(LVT, length)
    log_density = np.log(density)
    share = np.linspace(0.001, 0.999, 4001)
    first = share * itail
    second = itail - first
    vid = (np.interp(np.log(first / width), log_density, vgs)
           - np.interp(np.log(second / width), log_density, vgs)
           + (1 + eta) * (first - second) * res_half)
    if vid.min() > -peak or vid.max() < peak:
        raise DesignError("pair model does not reach the sweep peak")
    sweep = np.linspace(-peak, peak, int(round(2 * peak / bench.SWEEP_STEP)) + 1)
    current = np.interp(sweep, vid, (first - second) / 2)
    return bench.cubic_fit(sweep, current)


def size_pair(tables, length, itail, targets, choices):
    point = tables.at_gm_id(LVT, length, choices.pair_gm_id)
    current = itail / 2
    width = current / point["id_w"]
    gm = choices.pair_gm_id * current
    eta = point["gmb_gm"]
    r_total = (1 / targets.gm - 2 / gm) / (1 + eta)
    if r_total <= 0:
        raise DesignError(f"2/gm = {2 / gm:.4g} Ohm leaves no room for degeneration")
    res_half = r_total / 2
    g1, g3 = pair_transfer(tables, length, width, res_half, itail, eta, targets.peak)
    gds = point["gds_id"] * current
    return {"length": length, "width": width, "itail": itail, "area": 2 * width * length,
            "gm": gm, "eta": eta, "two_over_gm": 2 / gm, "r_total": r_total,
            "res_half": res_half, "res_l": tables.resistor_length(res_half, cell.RES_SEGMENTS),
            "g1": g1, "g3_g1": abs(g3 / g1),
            "go_pair": gds / (2 + gm * (1 + eta) * r_total),
            "vgs": point["vgs"], "vdsat": point["vdsat"],
            "v_tail": bench.COMMON_MODE - point["vgs"] - current * res_half}


def least_current(tables, length, targets, choices):
    """Smallest tail current (from the budget up) whose pair meets the HD3 bound."""
    def excess(itail):
        return size_pair(tables, length, itail, targets, choices)["g3_g1"] - targets.g3_g1

    low = targets.itail_budget
    if excess(low) <= 0:
        return low
    high = low
    while excess(high) > 0:
        low = high
        high *= 1.25
        if high > 5 * targets.itail_budget:
            raise DesignError(f"no tail current up to {high:.3g} A meets the HD3 bound")
    for _ in range(50):
        middle = math.sqrt(low * high)
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    return high


# ---- whole cell ------------------------------------------------------------

# ---- loads -----------------------------------------------------------------

def load_row(tables, base, length, pair, targets, coefficients, reference, steps):
    """Load unit of least offset at one length that keeps the pole and headroom.

    The pole figure is the unit's gm / cgg against that of the reference unit,
    since the VCMFB node carries only load and diode units at one current.
    """
    current = base.load_current
    table_bin = bin_of(tables.width(LOAD), WIDTH_EDGES[LOAD])
    low, high = tables.gm_id_range(LOAD, length)
    best = None
    tried = 0
    for gm_id in np.linspace(low, high, steps)[1:-1]:
        point = tables.at_gm_id(LOAD, length, gm_id)
        width = current / point["id_w"]
        if not box_in_bin(width, WIDTH_EDGES[LOAD]) or \
                bin_of(width, WIDTH_EDGES[LOAD]) != table_bin:
            continue
        tried += 1
        slow = tables.at_density(LOAD_SLOW, length, point["id_w"])
        gm = gm_id * current
        pole = gm / (point["cgg_w"] * width) / reference
        candidate = dataclasses.replace(base, load_w=width, load_l=length, load_nf=1)
        offset = bench.offset_sigma(candidate, targets.gm, bench.parallel_terms(candidate, gm),
                                     pair["res_half"], coefficients)
        if slow["vgs"] > targets.vsg_max or pole < targets.pole_share:
            continue
        row = {"length": length, "width": width, "gm_id": gm_id, "area": width * length,
               "gds": point["gds_id"] * current, "vsg": point["vgs"],
               "vsg_slow": slow["vgs"], "pole": pole, "offset": offset,
               "design": candidate, "meets": offset["total"] <= targets.offset}
        if best is None or offset["total"] < best["offset"]["total"]:
            best = row
    if best is None:
        return {"length": length, "tried": tried, "design": None, "meets": False}
    best["tried"] = tried
    return best


@dataclasses.dataclass
class FirstOrder:
    design: bench.Design
    pair: dict
    pair_rows: list
    load: dict
    load_rows: list
    tail: dict
    offset: dict
    table_gm_id: float
    reference: float


def design(tables, coefficients, reference, targets=Targets(), choices=Choices()):
    """First-order point. reference is gm / cgg of the reference load unit in rad/s."""
    pair_rows = []
    for length in tables.lengths(LVT):
        if not box_in_bin(length, LENGTH_EDGES):
            continue
        itail = least_current(tables, length, targets, choices)
        pair_rows.append(size_pair(tables, length, itail, targets, choices))
    if not pair_rows:
        raise DesignError("no pair length keeps its box inside one bin")
    pair = min(pair_rows, key=lambda row: abs(math.log(row["area"] / choices.pair_area)))
    itail = pair["itail"]
    pair_width = fit_in_bin(pair["width"], WIDTH_EDGES[LVT])

    # Tail units
    unit = itail / choices.tail_count
    tail_point = tables.at_gm_id(NMOS, choices.tail_l, choices.tail_gm_id)
    tail_width = fit_in_bin(unit / tail_point["id_w"], WIDTH_EDGES[NMOS], span=0.02)
    tail = {"unit_current": unit, "width": tail_width, "vdsat": tail_point["vdsat"],
            "margin": pair["v_tail"] - tail_point["vdsat"]}

    base = bench.Design(pair_w=pair_width, pair_l=pair["length"],
                        pair_nf=even_fingers(pair_width, choices.finger_max),
                        res_l=pair["res_l"], itail=itail,
                        load_w=1.0, load_l=1.0, load_nf=1,
                        tail_w=tail_width, tail_l=choices.tail_l,
                        tail_nf=max(1, math.ceil(tail_width / choices.finger_max)),
                        tail_count=choices.tail_count)

    # Loads: least offset with the pole and headroom held, then least gds
    load_rows = [load_row(tables, base, length, pair, targets, coefficients, reference,
                          choices.load_steps)
                 for length in tables.lengths(LOAD) if box_in_bin(length, LOAD_LENGTH_EDGES)]
    feasible = [row for row in load_rows if row["design"] is not None]
    if not feasible:
        raise DesignError("no load length keeps both the VCMFB pole and the headroom")
    meeting = [row for row in feasible if row["meets"]]
    if meeting:
        load = min(meeting, key=lambda row: row["gds"])
    else:
        load = min(feasible, key=lambda row: row["offset"]["total"])

    chosen = load["design"]
    table_gm_id = tables.at_current_density(LVT, chosen.pair_l,
                                            chosen.itail / 2 / chosen.pair_w)
    return FirstOrder(chosen, pair, pair_rows, load, load_rows, tail, load["offset"],
                      table_gm_id, reference)
